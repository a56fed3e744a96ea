# Servo result cases

Both files here are written by hand as test cases of `servo::read_result`. Their first line is the
header that the reader asks for, so that the reader gets past it to the fault each file holds:
`garbled_result.tcl` is cut inside a brace, and `no_attempts.tcl` holds no attempts.

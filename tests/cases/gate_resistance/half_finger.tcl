# M0 with a fractional finger count
set m0_wf 2.25
set m0_l 0.15
set m0_nf 47.5

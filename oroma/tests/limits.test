# Corners of the specification

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root oroma lib limits.tcl]
set cases [file join $root tests cases limits]

test corners-read {corners are read, other tables and comments are passed over} -body {
    limits::corners [file join $cases two_corners.toml]
} -result {{name tt process tt vdd 1.8 temp 27} {name hot process ss vdd 1.62 temp 125}}

test conditions-add-typical {typical is added at every corner temperature} -body {
    limits::conditions [limits::corners [file join $cases two_corners.toml]]
} -result {{tt 27} {ss 125} {tt 125}}

test conditions-locked {the locked limits give five conditions} -body {
    limits::conditions [limits::corners [file join $root signoff lna.limits.toml]]
} -result {{tt 27} {ss 85} {ff -40} {tt 85} {tt -40}}

test corners-missing-file {a missing limits file fails} -body {
    limits::corners [file join $cases nofile.toml]
} -returnCodes error -match glob -result {limits file missing*}

test corners-garbled {a garbled corner value fails} -body {
    limits::corners [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*unparsed value of temp: twenty}

test corners-no-temp {a corner without a temperature fails} -body {
    limits::corners [file join $cases no_temp.toml]
} -returnCodes error -match glob -result {*a corner has no temp}

test corners-none {a file without corners fails} -body {
    limits::corners [file join $cases no_corner.toml]
} -returnCodes error -match glob -result {*no corners}

cleanupTests

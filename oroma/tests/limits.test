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

# Read the spec rows

test rows-read {spec rows are read by name with their bars and inline tables} -body {
    set rows [limits::rows [file join $cases two_rows.toml]]
    list [dict keys $rows] [dict get $rows nf_dect max] [dict get $rows idd_bt at] [dict get $rows idd_bt stretch]
} -result {{nf_dect idd_bt} 4 {{vdd = 1.8}} false}

test rows-locked {the locked limits give the DECT noise bar of 4 dB and the Bluetooth current bar of 2 mA} -body {
    set rows [limits::rows [file join $root signoff lna.limits.toml]]
    list [limits::bar $rows nf_dect max] [limits::bar $rows idd_bt max] [limits::bar $rows p1db_dect min]
} -result {4 2 -20}

test rows-garbled {a garbled bar fails} -body {
    limits::rows [file join $cases row_garbled.toml]
} -returnCodes error -match glob -result {*unparsed value of max: four}

test rows-twice {a row given twice fails} -body {
    limits::rows [file join $cases row_twice.toml]
} -returnCodes error -match glob -result {*spec row nf_dect given twice}

test rows-missing {a missing limits file fails} -body {
    limits::rows [file join $cases nofile.toml]
} -returnCodes error -match glob -result {limits file missing*}

test bar-missing-side {asking for a bar a row lacks fails} -body {
    limits::bar [limits::rows [file join $cases two_rows.toml]] nf_dect min
} -returnCodes error -result {spec row nf_dect has no min}

test bar-missing-row {asking for a row the file lacks fails} -body {
    limits::bar [limits::rows [file join $cases two_rows.toml]] gain_dect min
} -returnCodes error -result {no spec row gain_dect}

cleanupTests

# ngspice runs and raw files

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root oroma lib spice.tcl]
set cases [file join $root tests cases spice]
file mkdir [file join $root build tests spice]
configure -tmpdir [file join $root build tests spice]

test raw-good {an AC raw file gives its names and complex points} -body {
    set raw [spice::read_raw [file join $cases good.raw]]
    list [dict get $raw plot] [dict get $raw names] [spice::column $raw i(vg0)]
} -result {{AC Analysis} {frequency i(vd0) i(vg0)} {{-3.8e-12 -1.8e-08} {-3.6e-12 -3.6e-08}}}

test raw-attributes {a variable line with a grid attribute reads} -body {
    dict get [spice::read_raw [file join $cases attributes.raw]] names
} -result {frequency i(vg)}

test raw-missing-file {a missing raw file fails} -body {
    spice::read_raw [file join $cases nofile.raw]
} -returnCodes error -match glob -result {raw file missing*}

test raw-truncated {a raw file cut inside its values fails} -body {
    spice::read_raw [file join $cases truncated.raw]
} -returnCodes error -match glob -result {*value fields for 2 points of 3 variables}

test raw-garbled {a garbled value fails} -body {
    spice::read_raw [file join $cases garbled.raw]
} -returnCodes error -match glob -result {*unparsed value '-1.2e-04,-7.5e-0x'}

test raw-real-flag {complex values under a real flag fail} -body {
    spice::read_raw [file join $cases real_flag.raw]
} -returnCodes error -match glob -result {*unparsed value*}

test raw-no-values {a raw file without its values section fails} -body {
    spice::read_raw [file join $cases no_values.raw]
} -returnCodes error -match glob -result {*no variables or values section}

test raw-out-of-order {a point index out of order fails} -body {
    spice::read_raw [file join $cases out_of_order.raw]
} -returnCodes error -match glob -result {*point 1 is out of order}

test raw-unknown-variable {asking for a variable the plot lacks fails} -body {
    spice::column [spice::read_raw [file join $cases good.raw]] i(vx)
} -returnCodes error -match glob -result {variable i(vx) missing*}

test run-error-in-log {an ngspice error voids the run even when ngspice exits 0} -body {
    set folder [makeDirectory bad_model]
    spice::prepare $folder
    spice::run $folder "* unknown model\nV1 a 0 1\nX1 a a 0 0 nokit_nfet l=0.15 w=1\n.control\nop\n.endc\n.end"
} -returnCodes error -match glob -result {ngspice*}

test run-good {a plain divider runs and its raw file reads} -body {
    set folder [makeDirectory divider]
    spice::prepare $folder
    spice::run $folder "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nset filetype=ascii\nop\nwrite op.raw\n.endc\n.end"
    set raw [spice::read_raw [file join $folder op.raw]]
    format %.4f [lindex [spice::column $raw v(b)] 0]
} -result 0.7500

# Give the model lines of a corner

test corner-models-slow {the slow corner of the limits file takes the high resistor and capacitor files} -body {
    set lines [spice::corner_models {name ss process ss vdd 1.62 temp 85 res high cap high}]
    list [llength $lines] [file tail [lindex $lines 5]] [file tail [lindex $lines end]]
} -result {18 parameters_fet_ss.spice res_high__cap_high__lin.spice}

test corner-models-typical {a corner without res and cap takes the typical files} -body {
    file tail [lindex [spice::corner_models {name tt process tt temp 27}] end-1]
} -result res_typical__cap_typical.spice

test corner-models-unknown-process {an unknown process corner fails} -body {
    spice::corner_models {name x process nokit temp 27}
} -returnCodes error -result {unknown process corner nokit}

test corner-models-mixed {a nominal resistor corner with a high capacitor corner fails} -body {
    spice::corner_models {name x process tt temp 27 res nom cap high}
} -returnCodes error -match glob -result {resistor and capacitor corners must both*}

test corner-models-garbled {a garbled capacitor corner fails} -body {
    spice::corner_models {name x process tt temp 27 res high cap hihg}
} -returnCodes error -result {unknown cap corner hihg}

cleanupTests

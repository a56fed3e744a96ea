# Passive device figures

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {spice limits passives} {
    source [file join $root oroma lib $library.tcl]
}
file mkdir [file join $root build tests passives]
configure -tmpdir [file join $root build tests passives]

puts "passives.test: reading the corners of signoff/lna.limits.toml"
set corners [limits::corners [file join $root signoff lna.limits.toml]]
set typical {}
foreach corner $corners {
    if {[dict get $corner name] eq "tt"} {
        set typical $corner
    }
}
if {$typical eq ""} {
    error "signoff/lna.limits.toml has no tt corner"
}
set garbled [dict replace $typical process nokit]

# Give a kit parameter of the form {nominal+corner_factor*shift} at corner_factor 1
proc kit_parameter {file name} {
    set path [file join [spice::kit_tech] combined continuous $file]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set number {[-+0-9.eE]+}
    if {![regexp "\\.param $name = \\{($number)\\+corner_factor\\*($number)\\}" $text -> nominal shift]} {
        error "$name not found in $path"
    }
    return [expr {$nominal + $shift}]
}

# Give the ratio of two figures as a distance from one
proc off_by {value reference} {
    return [expr {abs($value / double($reference) - 1)}]
}

# Fits

test fit-plate-exact {points on a plate model give back its area and perimeter} -body {
    set points {}
    foreach size {{4 4} {8 8} {6 16}} {
        lassign $size w l
        lappend points [list $w $l [expr {2e-15 * $w * $l + 1.5e-16 * 2 * ($w + $l)}]]
    }
    set fit [passives::fit_plate $points]
    list [format %.6g [dict get $fit area]] [format %.6g [dict get $fit perimeter]] \
        [expr {[dict get $fit residual] < 1e-9}]
} -result {2e-15 1.5e-16 1}

test fit-plate-residual-order {the largest error of the fit is found whichever point carries it} -body {
    set points {{4 4 35e-15} {8 8 133e-15} {12 12 295e-15} {6 16 199e-15}}
    set first [passives::fit_plate $points]
    set last [passives::fit_plate [lreverse $points]]

    # Take the largest relative error by hand from the returned coefficients
    set largest 0
    foreach point $points {
        lassign $point w l c
        set fit [expr {[dict get $first area] * $w * $l + [dict get $first perimeter] * 2 * ($w + $l)}]
        set largest [expr {max($largest, abs($fit - $c) / $c)}]
    }
    list [expr {abs([dict get $first residual] - $largest) < 1e-12}] \
        [expr {abs([dict get $last residual] - $largest) < 1e-12}] [expr {$largest > 1e-3}]
} -result {1 1 1}

test fit-plate-one-shape {squares of one size cannot separate area from perimeter} -body {
    passives::fit_plate {{4 4 34e-15} {4 4 34e-15}}
} -returnCodes error -match glob -result {*do not separate area from perimeter*}

test fit-line-exact {points on R = 300 L / W + 100 give back the sheet and the ends} -body {
    set fit [passives::fit_line {{10 3100} {20 6100} {40 12100}}]
    list [format %.6g [dict get $fit slope]] [format %.6g [dict get $fit offset]]
} -result {300 100}

test fit-line-garbled {a garbled resistance fails} -body {
    passives::fit_line {{10 3100} {20 6l00}}
} -returnCodes error -match glob -result {line point r must be a number above zero*}

# MiM capacitor

test mim-kit-coefficients {the fit equals the kit's ca and ca dw / 2 of parameters_cap_nom.spice within 5 %} -body {
    puts "passives.test: fitting cap_mim_m3_1 at tt"
    set fit [passives::mim [makeDirectory mim] $typical 2.4e9]
    set area [kit_parameter parameters_cap_nom.spice sw_cap_mim_ca]
    set shrink [expr {[kit_parameter parameters_cap_nom.spice sw_cap_mim_dw] * 1e6}]
    set perimeter [expr {$area * $shrink / 2}]
    puts [format "  area %.4f fF/um^2 (kit %.4f), perimeter %.4f fF/um (kit %.4f), residual %.2e, shunt %g F" \
        [expr {[dict get $fit area] * 1e15}] [expr {$area * 1e15}] \
        [expr {[dict get $fit perimeter] * 1e15}] [expr {$perimeter * 1e15}] \
        [dict get $fit residual] [dict get $fit bottom_shunt]]
    list [expr {[off_by [dict get $fit area] $area] < 0.05}] \
        [expr {[off_by [dict get $fit perimeter] $perimeter] < 0.05}] \
        [expr {[dict get $fit residual] < 0.01}] [llength [dict get $fit points]]
} -result {1 1 1 5}

test mim-other-size {a 15 x 9 um MiM, outside the fit, reads the fitted capacitance within 2 %} -body {
    set fit [passives::mim [makeDirectory mim_fit] $typical 1.9e9]
    set plain [lindex [passives::mim_capacitance [makeDirectory mim_other] $typical 1.9e9 {{15 9}}] 0]
    set expected [expr {[dict get $fit area] * 15 * 9 + [dict get $fit perimeter] * 2 * (15 + 9)}]
    puts [format "  15 x 9 um: %.2f fF simulated, %.2f fF from the fit" [expr {$plain * 1e15}] [expr {$expected * 1e15}]]
    expr {[off_by $expected $plain] < 0.02}
} -result 1

test mim-no-shunt {the kit's two-pin MiM has no bottom-plate shunt} -body {
    set fit [passives::mim [makeDirectory mim_shunt] $typical 2.4e9]
    expr {abs([dict get $fit bottom_shunt]) < 1e-3 * 2e-15 * 144}
} -result 1

test mim-garbled-corner {a corner of an unknown process fails} -body {
    passives::mim [makeDirectory mim_nokit] $garbled 2.4e9
} -returnCodes error -result {unknown process corner nokit}

test mim-no-frequency {a frequency of zero fails} -body {
    passives::mim [makeDirectory mim_zero] $typical 0
} -returnCodes error -match glob -result {frequency must be a number above zero*}

# MiM side

set plate {area 2e-15 perimeter 1.5e-16}
set least [expr {2e-15 * 1.0 + 1.5e-16 * 4 * 1.0}]

test mim-side-hand {100 fF at 2 fF/um^2 and 0.15 fF/um gives 6.9227 um, rounded up to 6.93 um} -body {
    passives::mim_side $plate 100e-15
} -result 6.93

test mim-side-above-least {a capacitance just above that of the 1 um MiM passes} -body {
    passives::mim_side $plate [expr {$least * 1.001}]
} -result 1.01

test mim-side-below-least {a capacitance just below that of the 1 um MiM fails} -body {
    passives::mim_side $plate [expr {$least * 0.999}]
} -returnCodes error -match glob -result {*below the least width 1.00 um (capm.1)}

test mim-side-zero {a capacitance of zero fails} -body {
    passives::mim_side $plate 0
} -returnCodes error -match glob -result {MiM capacitance must be a number above zero*}

test mim-side-missing-area {a fit without its area fails} -body {
    passives::mim_side {perimeter 1.5e-16} 100e-15
} -returnCodes error -result {MiM fit has no area}

test mim-side-garbled-fit {a garbled fit fails} -body {
    passives::mim_side {area 2e-l5 perimeter 1.5e-16} 100e-15
} -returnCodes error -match glob -result {MiM fit area is not a usable number*}

# Poly resistor

test resistor-other-length {res_high_po of 2.85 x 13 um, outside the fit, reads the fitted resistance within 1 %} -body {
    puts "passives.test: fitting res_high_po at tt"
    set fit [passives::poly_resistor [makeDirectory resistor] $typical 2.85]
    set plain [lindex [passives::poly_resistance [makeDirectory resistor_other] $typical 2.85 13] 0]
    set expected [expr {[dict get $fit sheet] * 13 / 2.85 + [dict get $fit ends]}]
    puts [format "  sheet %.1f ohm/sq, ends %.1f ohm, 13 um: %.1f ohm simulated, %.1f ohm from the fit" \
        [dict get $fit sheet] [dict get $fit ends] $plain $expected]
    expr {[off_by $expected $plain] < 0.01}
} -result 1

# The kit documents 300 ohm/sq for res_high_po in libs.tech/magic/sky130A.tech, line 75
test resistor-documented-sheet {the sheet at the least width 0.35 um lies within a factor 1.3 of 300 ohm/sq} -body {
    set fit [passives::poly_resistor [makeDirectory resistor_narrow] $typical 0.35]
    puts [format "  0.35 um: sheet %.1f ohm/sq, ends %.1f ohm" [dict get $fit sheet] [dict get $fit ends]]
    set ratio [expr {[dict get $fit sheet] / 300.0}]
    expr {$ratio < 1.3 && $ratio > 1 / 1.3}
} -result 1

test resistor-below-least-width {a width just below 0.35 um fails} -body {
    passives::poly_resistor [makeDirectory resistor_thin] $typical 0.345
} -returnCodes error -match glob -result {*below the least width 0.35 um (poly.1a)}

test resistor-garbled-corner {a corner of an unknown process fails} -body {
    passives::poly_resistor [makeDirectory resistor_nokit] $garbled 2.85
} -returnCodes error -result {unknown process corner nokit}

# Switch geometry

# Sums of the 24 MSW fingers in build/extracted/lna_band_switch.spice, as Magic extracted them
test switch-geometry-extracted {72 um in 24 fingers gives Magic's extracted diffusion within 10 %} -body {
    set geometry [passives::switch_geometry 72 24 0.15]
    set close {}
    foreach {key magic} {ad 11.88 pd 79.92 as 12.75 ps 86.5} {
        lappend close [expr {[off_by [dict get $geometry $key] $magic] < 0.1}]
    }
    list $close [dict get $geometry ad] [dict get $geometry as]
} -result {{1 1 1 1} 11.88 12.75}

test switch-geometry-odd {three fingers put one outer column on each side} -body {
    set geometry [passives::switch_geometry 9 3 0.15]
    list [dict get $geometry ad] [dict get $geometry pd] [dict get $geometry as] [dict get $geometry ps]
} -result {1.92 13.28 1.92 13.28}

test switch-geometry-long {at L 0.5 um the columns shrink to the contact rules, 0.29 um} -body {
    set geometry [passives::switch_geometry 6 2 0.5]
    list [dict get $geometry end] [dict get $geometry inner] [dict get $geometry ad] [dict get $geometry as]
} -result {0.29 0.29 0.87 1.74}

test switch-split-off-grid {72.06 um does not split into 24 fingers on the 5 nm grid} -body {
    passives::switch_geometry 72.06 24 0.15
} -returnCodes error -match glob -result {switch width 72.06 um does not split into 24 whole fingers*}

test switch-split-fraction {a fractional finger count fails} -body {
    passives::switch_geometry 72 2.5 0.15
} -returnCodes error -match glob -result {switch fingers must be a whole number*}

test switch-least-finger {fingers of 0.42 um pass and fingers of 0.415 um fail} -body {
    set narrow [catch {passives::switch_geometry 9.96 24 0.15} message]
    list [dict get [passives::switch_geometry 10.08 24 0.15] finger] $narrow $message
} -result {0.42 1 {switch finger width 0.415 um is below the least width 0.42 um}}

test switch-least-length {L 0.15 um passes and L 0.145 um fails} -body {
    set short [catch {passives::switch_geometry 72 24 0.145} message]
    list [dict get [passives::switch_geometry 72 24 0.15] end] $short $message
} -result {0.31 1 {switch length 0.145 um is below the least length 0.15 um}}

# Switch

# The model's gds leaves out the diffusion resistance rsh nrd and rsh nrs of the kit subcircuit,
# so the case reads the terminal conductance ID / VDS of the operating point at 1 mV instead.
test switch-ron-operating-point {ron from the .ac equals VDS / ID of an .op at VDS 1 mV within 5 %} -body {
    puts "passives.test: measuring the switch at tt"
    set result [passives::switch [makeDirectory switch] $typical 72 24 0.15 1.9e9]
    set folder [makeDirectory switch_op]
    spice::prepare $folder
    set geometry [passives::switch_geometry 72 24 0.15]
    set lines [passives::corner_lines $typical "switch operating point"]
    lappend lines "Vd d 0 dc 1e-3" "Vs s 0 dc 0" "Vg g 0 dc [dict get $typical vdd]" "Vb b 0 dc 0" \
        "X1 d g s b sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=24 ad=[dict get $geometry ad] \
        as=[dict get $geometry as] pd=[dict get $geometry pd] ps=[dict get $geometry ps]" \
        ".control" "set filetype=ascii" "op" "write op.raw" ".endc" ".end"
    spice::run $folder [join $lines \n] op
    set current [expr {-[lindex [spice::column [spice::read_raw [file join $folder op.raw]] i(vd)] 0]}]
    set operating [expr {1e-3 / $current}]
    puts [format "  ron %.3f ohm from the .ac, %.3f ohm from the .op" [dict get $result ron] $operating]
    expr {[off_by [dict get $result ron] $operating] < 0.05}
} -result 1

test switch-junctions {the off capacitance to ground rises by at least 20 % when ad, as, pd and ps are given} -body {
    set with [passives::switch [makeDirectory switch_with] $typical 72 24 0.15 2.4e9]
    set without [passives::switch [makeDirectory switch_without] $typical 72 24 0.15 2.4e9 junctions 0]
    puts [format "  off to ground %.2f fF with the diffusion, %.2f fF without" \
        [expr {[dict get $with c_drain_ground] * 1e15}] [expr {[dict get $without c_drain_ground] * 1e15}]]
    list [expr {[dict get $with c_drain_ground] > 1.2 * [dict get $without c_drain_ground]}] \
        [dict get $without ad] [dict get $with ad]
} -result {1 0 11.88}

test switch-swap {with drain and source pins swapped the off total stays within 10 %} -body {
    set straight [passives::switch [makeDirectory switch_straight] $typical 72 24 0.15 2.4e9]
    set swapped [passives::switch [makeDirectory switch_swapped] $typical 72 24 0.15 2.4e9 swap 1]
    set totals {}
    foreach result [list $straight $swapped] {
        lappend totals [expr {[dict get $result c_drain_source] + [dict get $result c_drain_ground]}]
    }
    puts [format "  off total %.2f fF straight, %.2f fF swapped" \
        [expr {[lindex $totals 0] * 1e15}] [expr {[lindex $totals 1] * 1e15}]]
    expr {[off_by {*}$totals] < 0.1}
} -result 1

test switch-garbled-corner {a corner of an unknown process fails} -body {
    passives::switch [makeDirectory switch_nokit] $garbled 72 24 0.15 2.4e9
} -returnCodes error -result {unknown process corner nokit}

test switch-missing-vdd {a corner without vdd fails} -body {
    passives::switch [makeDirectory switch_novdd] [dict remove $typical vdd] 72 24 0.15 2.4e9
} -returnCodes error -match glob -result {corner has no vdd*}

test switch-uneven-split {a width that does not split into whole fingers fails} -body {
    passives::switch [makeDirectory switch_split] $typical 70 24 0.15 2.4e9
} -returnCodes error -match glob -result {switch width 70 um does not split into 24 whole fingers*}

test switch-unknown-option {an unknown option fails} -body {
    passives::switch [makeDirectory switch_option] $typical 72 24 0.15 2.4e9 junction 0
} -returnCodes error -match glob -result {unknown switch option junction*}

# Body shift of the cascode

puts "measuring the body shift at tt"
set shifts [passives::body_shift [makeDirectory body] $typical 0.15 10e-6 0.5]

test body-shift-rises {the shift is zero with the source on the body and rises with VSB} -body {
    set values [lmap pair $shifts {lindex $pair 1}]
    list [lindex $values 0] [expr {[lindex $values 4] > 0.02 && [lindex $values 4] < 0.2}] \
        [::tcl::mathop::< {*}$values]
} -result {0.0 1 1}

test body-shift-second-reading {a device with its source at 0.4 V and its gate raised by the shift draws the target current within 1 %} -body {
    set folder [makeDirectory body_check]
    spice::prepare $folder
    set base [passives::body_shift [makeDirectory body_base] $typical 0.15 10e-6 0.5]
    set shift [passives::shift_at $base 0.4]

    # Find the gate voltage at VSB 0 by a sweep, then run the raised device alone
    set lines [passives::corner_lines $typical "body check"]
    lappend lines "Vg g 0 0" "Vd d 0 0.5" "X1 d g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1" \
        ".control" "set filetype=ascii" "dc Vg 0.3 1.2 0.001" "write sweep.raw" ".endc" ".end"
    spice::run $folder [join $lines \n] sweep
    set raw [spice::read_raw [file join $folder sweep.raw]]
    set gate [spice::column $raw v(g)]
    set currents [lmap value [spice::column $raw i(vd)] {expr {-$value}}]
    set index [lsearch -real -sorted -bisect $currents 25e-6]
    set vgs [lindex $gate $index]
    set lines [passives::corner_lines $typical "body check"]
    lappend lines "Vs s 0 0.4" "Vg g 0 [expr {$vgs + 0.4 + $shift}]" "Vd d 0 0.9" \
        "X1 d g s 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1" \
        ".control" "set filetype=ascii" "op" "write raised.raw" ".endc" ".end"
    spice::run $folder [join $lines \n] raised
    set current [expr {-[lindex [spice::column [spice::read_raw [file join $folder raised.raw]] i(vd)] 0]}]
    set reference [lindex $currents $index]
    expr {abs($current / $reference - 1) < 0.01}
} -result 1

test body-shift-outside {a source voltage outside the shifts fails} -body {
    passives::shift_at $shifts 0.9
} -returnCodes error -match glob -result {VSB 0.9 lies outside*}

test body-shift-interpolates {the shift between two points lies between them} -body {
    set low [lindex $shifts 2 1]
    set high [lindex $shifts 3 1]
    set middle [passives::shift_at $shifts 0.25]
    expr {$middle > $low && $middle < $high}
} -result 1

test body-shift-garbled-corner {a garbled corner fails} -body {
    passives::body_shift [makeDirectory body_nokit] {name x process nokit temp 27} 0.15 10e-6 0.5
} -returnCodes error -match glob -result {*nokit*}

cleanupTests

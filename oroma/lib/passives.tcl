# Passive device figures

source [file join [file dirname [file normalize [info script]]] diffusion.tcl]

namespace eval passives {
    variable mim_sizes {{4 4} {8 8} {12 12} {20 20} {6 16}}
    variable mim_shunt_size {12 12}
    variable resistor_lengths {5 10 20}
    variable resistor_voltage 0.1

    # Least MiM side by rule capm.1, 1.0 um in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
    # ("width *mimcap 1000", line 4763) and in libs.tech/klayout/drc/sky130A.lydrc (line 419).
    # The Magic generator of the kit stops at 2.0 um (sky130A.tcl line 1941) and draws a
    # narrower request at 2.0 um, so a side under 2 um also needs a hand-drawn plate.
    variable mim_least_width 1.0

    # Least high-resistance poly width by rule poly.1a, 0.35 um in sky130A.tech ("width xhrpoly 350", line 4711)
    variable resistor_least_width 0.35

    # Least nfet_01v8 finger width and length of the Magic generator (sky130A.tcl line 5246)
    variable finger_least_width 0.42
    variable finger_least_length 0.15
}

# Check that a value is a number above zero
proc passives::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name must be a number above zero: '$value'"
    }
}

# Give the model, temperature and title lines of a corner
proc passives::corner_lines {corner title {keys {process temp}}} {
    if {[catch {dict size $corner}]} {
        error "corner is not a dict: '$corner'"
    }
    foreach key $keys {
        if {![dict exists $corner $key]} {
            error "corner has no $key: $corner"
        }
    }
    set temp [dict get $corner temp]
    if {![string is double -strict $temp]} {
        error "corner temperature is not a number: '$temp'"
    }
    set lines [list "* $title at [dict get $corner process], $temp C"]
    lappend lines {*}[spice::corner_models $corner] ".temp $temp"
    return $lines
}

# Give the one point of a raw file as a dict by variable name
proc passives::point {path} {
    set raw [spice::read_raw $path]
    if {[llength [dict get $raw points]] != 1} {
        error "$path: expected one point, found [llength [dict get $raw points]]"
    }
    set values [dict create]
    foreach name [dict get $raw names] value [lindex [dict get $raw points] 0] {
        dict set values $name $value
    }
    return $values
}

# Give one current of a point dict
proc passives::current {values source path} {
    if {![dict exists $values i($source)]} {
        error "$path: i($source) missing"
    }
    return [dict get $values i($source)]
}

# Fit C = area W L + perimeter 2 (W + L) to points of {w l c} by least squares
proc passives::fit_plate {points} {
    if {[llength $points] < 2} {
        error "a plate fit needs at least two points, found [llength $points]"
    }
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set sac 0.0
    set sbc 0.0
    foreach point $points {
        if {[llength $point] != 3} {
            error "a plate point needs w, l and c: '$point'"
        }
        lassign $point w l c
        foreach value $point {
            positive "plate point value" $value
        }
        set a [expr {$w * $l}]
        set b [expr {2.0 * ($w + $l)}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set sac [expr {$sac + $a * $c}]
        set sbc [expr {$sbc + $b * $c}]
    }
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    if {abs($determinant) <= 1e-9 * $saa * $sbb} {
        error "plate points do not separate area from perimeter (all of one shape)"
    }
    set area [expr {($sac * $sbb - $sbc * $sab) / $determinant}]
    set perimeter [expr {($saa * $sbc - $sab * $sac) / $determinant}]

    # Take the largest relative error of the fit
    set residual 0.0
    foreach point $points {
        lassign $point w l c
        set fit [expr {$area * $w * $l + $perimeter * 2.0 * ($w + $l)}]
        set residual [expr {max($residual, abs($fit - $c) / $c)}]
    }
    return [dict create area $area perimeter $perimeter residual $residual]
}

# Fit R = sheet x + ends to points of {x r} by least squares, x being L / W
proc passives::fit_line {points} {
    if {[llength $points] < 2} {
        error "a line fit needs at least two points, found [llength $points]"
    }
    set count 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "a line point needs x and r: '$point'"
        }
        lassign $point x y
        positive "line point x" $x
        positive "line point r" $y
        incr count
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant <= 1e-12 * $sxx} {
        error "line points all have the same x"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $determinant}]
    set offset [expr {($sy - $slope * $sx) / $count}]

    # Take the largest relative error of the fit
    set residual 0.0
    foreach point $points {
        lassign $point x y
        set residual [expr {max($residual, abs($slope * $x + $offset - $y) / $y)}]
    }
    return [dict create slope $slope offset $offset residual $residual]
}

# Run cap_mim_m3_1 at each {w l} and give the capacitances, and the bottom-plate shunt of one more
proc passives::mim_run {folder corner frequency sizes {shunt_size {}}} {
    positive frequency $frequency
    set lines [corner_lines $corner "cap_mim_m3_1"]
    set index 0
    foreach size $sizes {
        if {[llength $size] != 2} {
            error "a MiM size needs w and l: '$size'"
        }
        lassign $size w l
        positive "MiM width" $w
        positive "MiM length" $l

        # Drive the top plate (c0) and read the current at the bottom plate (c1)
        lappend lines "Vt$index t$index 0 dc 0 ac 1" "Vb$index b$index 0 dc 0 ac 0" \
            "Xc$index t$index b$index sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
        incr index
    }
    if {$index == 0} {
        error "no MiM sizes given"
    }

    # Drive the bottom plate with the top at AC ground, so that a shunt to ground would show.
    # The kit's subcircuit has only the pins c0 and c1 and one capacitor, with no bottom-plate
    # resistance or capacitance, so this reads zero with the combined models.
    if {$shunt_size ne ""} {
        lassign $shunt_size w l
        positive "MiM width" $w
        positive "MiM length" $l
        lappend lines "Vsb sb 0 dc 0 ac 1" "Vst st 0 dc 0 ac 0" \
            "Xs st sb sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
    }

    spice::prepare $folder
    lappend lines ".control" "set filetype=ascii" "ac lin 1 $frequency $frequency" \
        "write mim.raw" ".endc" ".end"
    spice::run $folder [join $lines \n] mim

    # Turn the bottom-plate currents into capacitance
    set path [file join $folder mim.raw]
    set values [point $path]
    set omega [expr {2 * acos(-1.0) * $frequency}]
    set capacitances {}
    for {set k 0} {$k < $index} {incr k} {
        set c [expr {[lindex [current $values vb$k $path] 1] / $omega}]
        if {$c <= 0} {
            error "$path: MiM [lindex $sizes $k] reads no capacitance ($c F)"
        }
        lappend capacitances $c
    }
    set result [dict create capacitances $capacitances]

    # Take the shunt as the driven current less the current through to the top plate
    if {$shunt_size ne ""} {
        set driven [expr {-[lindex [current $values vsb $path] 1] / $omega}]
        set through [expr {[lindex [current $values vst $path] 1] / $omega}]
        if {$through <= 0} {
            error "$path: the shunt MiM reads no capacitance ($through F)"
        }
        dict set result bottom_shunt [expr {$driven - $through}]
    }
    return $result
}

# Give the capacitance of cap_mim_m3_1 at each {w l}
proc passives::mim_capacitance {folder corner frequency sizes} {
    return [dict get [mim_run $folder $corner $frequency $sizes] capacitances]
}

# Fit the MiM capacitance and measure the bottom-plate shunt at one corner
proc passives::mim {folder corner frequency} {
    variable mim_sizes
    variable mim_shunt_size
    set run [mim_run $folder $corner $frequency $mim_sizes $mim_shunt_size]
    set points {}
    foreach size $mim_sizes c [dict get $run capacitances] {
        lappend points [list {*}$size $c]
    }
    set fit [fit_plate $points]
    dict set fit bottom_shunt [dict get $run bottom_shunt]
    dict set fit points $points
    return $fit
}

# Give the side of the square MiM of a capacitance, rounded up to the 0.01 um grid
proc passives::mim_side {fit capacitance} {
    variable mim_least_width
    foreach key {area perimeter} {
        if {[catch {dict exists $fit $key} found] || !$found} {
            error "MiM fit has no $key"
        }
        set value [dict get $fit $key]
        if {![string is double -strict $value] || $value < 0 || ($key eq "area" && $value == 0)} {
            error "MiM fit $key is not a usable number: '$value'"
        }
    }
    positive "MiM capacitance" $capacitance

    # Solve area s^2 + 4 perimeter s = C for the side
    set area [dict get $fit area]
    set perimeter [dict get $fit perimeter]
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter * $perimeter + 4.0 * $area * $capacitance)) \
        / (2.0 * $area)}]
    if {$side < $mim_least_width * (1 - 1e-9)} {
        error [format "MiM side %.4f um for %.4g F is below the least width %.2f um (capm.1)" \
            $side $capacitance $mim_least_width]
    }
    return [format %.2f [expr {ceil($side * 100.0 - 1e-6) / 100.0}]]
}

# Give the DC resistance of res_high_po of one width at each length from one .op run
proc passives::poly_resistance {folder corner width lengths} {
    variable resistor_voltage
    variable resistor_least_width
    positive "resistor width" $width
    if {$width < $resistor_least_width - 1e-9} {
        error "resistor width $width um is below the least width $resistor_least_width um (poly.1a)"
    }
    set lines [corner_lines $corner "res_high_po resistance"]
    set index 0
    foreach length $lengths {
        positive "resistor length" $length
        lappend lines "Vr$index r$index 0 dc $resistor_voltage" \
            "Xr$index r$index 0 0 sky130_fd_pr__res_high_po w=$width l=$length"
        incr index
    }
    if {$index == 0} {
        error "no resistor lengths given"
    }
    spice::prepare $folder
    lappend lines ".control" "set filetype=ascii" "op" "write resistor.raw" ".endc" ".end"
    spice::run $folder [join $lines \n] resistor

    set path [file join $folder resistor.raw]
    set values [point $path]
    set resistances {}
    for {set k 0} {$k < $index} {incr k} {
        set current [expr {-[current $values vr$k $path]}]
        if {$current <= 0} {
            error "$path: resistor of length [lindex $lengths $k] um draws no current ($current A)"
        }
        lappend resistances [expr {$resistor_voltage / $current}]
    }
    return $resistances
}

# Fit the sheet and end resistance of res_high_po at one width
proc passives::poly_resistor {folder corner width} {
    variable resistor_lengths
    set resistances [poly_resistance $folder $corner $width $resistor_lengths]
    set points {}
    set line {}
    foreach length $resistor_lengths r $resistances {
        lappend points [list $length $r]
        lappend line [list [expr {$length / double($width)}] $r]
    }
    set fit [fit_line $line]
    return [dict create width $width sheet [dict get $fit slope] ends [dict get $fit offset] \
        residual [dict get $fit residual] points $points]
}

# Give the drain and source diffusion of the switch as Magic draws and extracts it.
#
# layout/lna_band_switch.tcl draws MSW with the kit generator at w = msw_w / msw_nf
# (lines 235 and 236, "set msw_finger" and "set msw_size") and straps the odd diffusion
# columns as drain (CXB) and the even ones as source (RFSRC) (line 307, "if {$column % 2}").
# diffusion::generator_columns holds the generator's rules and the formula.
proc passives::switch_geometry {width fingers length} {
    variable finger_least_width
    variable finger_least_length
    positive "switch width" $width
    positive "switch length" $length
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "switch fingers must be a whole number above zero: '$fingers'"
    }
    if {$length < $finger_least_length - 1e-9} {
        error "switch length $length um is below the least length $finger_least_length um"
    }

    # Check that the fingers fall on the 5 nm grid
    set grid $diffusion::grid
    set finger [expr {$width / double($fingers)}]
    set steps [expr {$finger / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error [format "switch width %s um does not split into %d whole fingers on the %g um grid (%.6f um each)" \
            $width $fingers $grid $finger]
    }
    set finger [expr {round($steps) * $grid}]
    if {$finger < $finger_least_width - 1e-9} {
        error "switch finger width [format %.6g $finger] um is below the least width $finger_least_width um"
    }
    return [diffusion::geometry generator [expr {$finger * $fingers}] $fingers $length]
}

# Measure the band switch on and off at one frequency.
# Options: junctions 0 leaves out ad, as, pd and ps, and swap 1 puts the CXB node on the
# model's source pin, with each node keeping its own diffusion.
proc passives::switch {folder corner width fingers length frequency args} {
    positive frequency $frequency
    set options [dict create junctions 1 swap 0]
    if {[llength $args] % 2} {
        error "switch options come in pairs: $args"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown switch option $key, expected junctions or swap"
        }
        if {$value ni {0 1}} {
            error "switch option $key must be 0 or 1: '$value'"
        }
        dict set options $key $value
    }
    set geometry [switch_geometry $width $fingers $length]
    set lines [corner_lines $corner "band switch" {process temp vdd}]
    set vdd [dict get $corner vdd]
    positive "corner vdd" $vdd

    # Give each node its own diffusion, whichever model pin it sits on
    if {[dict get $options junctions]} {
        set drain_side "ad=[dict get $geometry ad] pd=[dict get $geometry pd]"
        set source_side "as=[dict get $geometry as] ps=[dict get $geometry ps]"
        if {[dict get $options swap]} {
            set drain_side "as=[dict get $geometry ad] ps=[dict get $geometry pd]"
            set source_side "ad=[dict get $geometry as] pd=[dict get $geometry ps]"
        }
        set diffusion "$drain_side $source_side"
    } else {
        set diffusion "ad=0 as=0 pd=0 ps=0"
    }

    # Bias both states as in the block, CXB (d) and RFSRC (s) at 0 V and the body on VSS
    foreach state {on off} gate [list $vdd 0] {
        set pins [expr {[dict get $options swap] ? "s_$state g_$state d_$state" : "d_$state g_$state s_$state"}]
        lappend lines "Vd_$state d_$state 0 dc 0 ac 1" "Vs_$state s_$state 0 dc 0 ac 0" \
            "Vg_$state g_$state 0 dc $gate ac 0" "Vb_$state b_$state 0 dc 0 ac 0" \
            "X$state $pins b_$state sky130_fd_pr__nfet_01v8 l=$length w=$width nf=$fingers $diffusion"
    }
    spice::prepare $folder
    lappend lines ".control" "set filetype=ascii" "ac lin 1 $frequency $frequency" \
        "write switch.raw" ".endc" ".end"
    spice::run $folder [join $lines \n] switch

    # Take the on admittance at the driven drain.
    # At VDS = 0 the kit model's charge split (xpart = 0) follows the pin names, so c_ground_on
    # reads 86 fF with CXB on the drain pin and 61 fF on the source pin at tt for 72 um.
    # Magic names the extracted fingers either way, 12 of the 24 MSW fingers each.
    set path [file join $folder switch.raw]
    set values [point $path]
    set omega [expr {2 * acos(-1.0) * $frequency}]
    lassign [current $values vd_on $path] real imaginary
    if {-$real <= 0} {
        error "$path: the on switch conducts nothing (Re Y = [expr {-$real}] S)"
    }
    set ron [expr {-1.0 / $real}]
    set c_ground_on [expr {-$imaginary / $omega}]

    # Take the off capacitances from the currents of the grounded pins
    set c_drain_source [expr {[lindex [current $values vs_off $path] 1] / $omega}]
    set c_drain_ground [expr {([lindex [current $values vg_off $path] 1] \
        + [lindex [current $values vb_off $path] 1]) / $omega}]
    foreach name {c_ground_on c_drain_ground} {
        if {[set $name] <= 0} {
            error "$path: $name reads [set $name] F"
        }
    }

    # Allow a negative drain-source figure, because for the same reason the off transcapacitance
    # from drain to source reads from -2 to +3 fF over the corners and both pin orders
    if {$c_drain_source + $c_drain_ground <= 0} {
        error "$path: the off drain reads [expr {$c_drain_source + $c_drain_ground}] F in all"
    }

    set result [dict create ron $ron c_ground_on $c_ground_on c_drain_source $c_drain_source \
        c_drain_ground $c_drain_ground frequency $frequency vdd $vdd]
    if {[dict get $options junctions]} {
        foreach key {ad as pd ps} {
            dict set result $key [dict get $geometry $key]
        }
    } else {
        dict set result ad 0
        dict set result as 0
        dict set result pd 0
        dict set result ps 0
    }
    return $result
}

# Give the rise of VGS with the source raised above the body, at one current density and VDS,
# as a list of {vsb shift}, from one .dc sweep of a device at each source voltage
proc passives::body_shift {folder corner length current_density vds} {
    positive length $length
    positive "current density" $current_density
    positive vds $vds
    set width 2.5
    set sources {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    set lines [corner_lines $corner "body effect"]
    lappend lines "Vg g 0 0"
    set index 0
    foreach vsb $sources {
        lappend lines "Vs$index s$index 0 $vsb" "Vd$index d$index 0 [expr {$vsb + $vds}]" \
            "X$index d$index g s$index 0 sky130_fd_pr__nfet_01v8 l=$length w=$width nf=1"
        incr index
    }
    lappend lines ".control" "set filetype=ascii" "dc Vg 0 1.8 0.005" "write body.raw" ".endc" ".end"
    spice::prepare $folder
    spice::run $folder [join $lines \n] body
    set raw [spice::read_raw [file join $folder body.raw]]
    set gate [spice::column $raw v(g)]

    # Find the gate voltage of the target current on each device, linearly between sweep points
    set target [expr {$current_density * $width}]
    set shifts {}
    set index 0
    foreach vsb $sources {
        set currents [lmap value [spice::column $raw i(vd$index)] {expr {-$value}}]
        set found {}
        for {set point 1} {$point < [llength $currents]} {incr point} {
            set low [lindex $currents $point-1]
            set high [lindex $currents $point]
            if {$low < $target && $high >= $target} {
                set fraction [expr {($target - $low) / ($high - $low)}]
                set found [expr {[lindex $gate $point-1] + $fraction * ([lindex $gate $point] - [lindex $gate $point-1]) - $vsb}]
                break
            }
        }
        if {$found eq ""} {
            error "$folder: the device at VSB $vsb never reaches [format %.3g $target] A"
        }
        if {$index == 0} {
            set base $found
        }
        lappend shifts [list $vsb [expr {$found - $base}]]
        incr index
    }
    return $shifts
}

# Interpolate a body shift list at one source voltage
proc passives::shift_at {shifts vsb} {
    set first [lindex $shifts 0 0]
    set last [lindex $shifts end 0]
    if {![string is double -strict $vsb] || $vsb < $first - 1e-9 || $vsb > $last + 1e-9} {
        error "VSB $vsb lies outside the body shifts ($first to $last V)"
    }
    foreach low [lrange $shifts 0 end-1] high [lrange $shifts 1 end] {
        lassign $low x0 y0
        lassign $high x1 y1
        if {$vsb <= $x1 + 1e-12} {
            return [expr {$y0 + ($vsb - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    return [lindex $shifts end 1]
}

# LNA solver

namespace eval solve {
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable pi [expr {acos(-1.0)}]
    variable required {
        f_dect f_bt source_ohms q_ind q_cap cin_ratio cload n_units m0_l finger_widths unit_fingers
        n_values m1_l m1_wf msw_l msw_wf msw_widths rb_w rb_l rp_w rp_l rd_w rd_lengths rcas_w
        divider_current vcas_fractions opamp_current bias_current gm_tolerance headroom cf_allowance
        cbyp_w cbyp_l ccas_n cvg_n cdd_n cblock_out extra_gs extra_cxb
    }
}

# Read the solve inputs, each a number or a braced list of numbers
proc solve::read_inputs {path} {
    variable required
    if {![file readable $path]} {
        error "solve inputs missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set inputs [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set\s+([A-Za-z_][A-Za-z0-9_]*)\s+(\{[^\}]*\}|\S+)$} $line -> name value]} {
            error "$path:$lineno: unparsed line: $line"
        }
        set value [string trim $value "{}"]
        set numbers [regexp -all -inline {\S+} $value]
        if {[llength $numbers] == 0} {
            error "$path:$lineno: $name has no value"
        }
        foreach number $numbers {
            if {![string is double -strict $number]} {
                error "$path:$lineno: value of $name is not a number: $number"
            }
        }
        if {[dict exists $inputs $name]} {
            error "$path:$lineno: $name set twice"
        }
        dict set inputs $name [expr {[llength $numbers] == 1 ? [lindex $numbers 0] : $numbers}]
    }
    foreach name $required {
        if {![dict exists $inputs $name]} {
            error "$path: $name missing"
        }
    }
    foreach name [dict keys $inputs] {
        if {$name ni $required} {
            error "$path: unknown input $name"
        }
    }
    return $inputs
}

# Set the named entries of a design as variables of the caller
proc solve::take {design names} {
    foreach name $names {
        if {![dict exists $design $name]} {
            error "the design has no $name"
        }
        upvar 1 $name value
        set value [dict get $design $name]
    }
}

# Read the table of one device at one corner, with gm and gds per micron added
proc solve::load_table {folder device corner} {
    set temp [expr {int([dict get $corner temp])}]
    set stem [format "%s_%s_%s" $device [dict get $corner process] [string map {- m} $temp]]
    set tbl [table::read [file join $folder $stem.tsv]]
    foreach column {id_w gm_id gds_id cgg_w sid_gm vdsat} {
        if {$column ni [dict get $tbl columns]} {
            error "[dict get $tbl path]: no $column column, run make tables"
        }
    }
    set gm_w {}
    set gds_w {}
    foreach id [dict get $tbl data id_w] gm_id [dict get $tbl data gm_id] gds_id [dict get $tbl data gds_id] {
        lappend gm_w [expr {$gm_id * $id}]
        lappend gds_w [expr {$gds_id * $id}]
    }
    dict set tbl data gm_w $gm_w
    dict set tbl data gds_w $gds_w
    return $tbl
}

# Give the small-signal figures of a device of width w at one bias point
proc solve::device {tbl w l vds vgs} {
    # Take gm and gds from their own per-micron columns, the ones the bias search interpolates,
    # since a product of two interpolated columns misses it by up to 1 % between samples
    set id [expr {[table::value $tbl id_w $l $vds $vgs] * $w}]
    set gm [expr {[table::value $tbl gm_w $l $vds $vgs] * $w}]
    return [dict create vgs $vgs vds $vds id $id gm $gm \
        gds [expr {[table::value $tbl gds_w $l $vds $vgs] * $w}] \
        cgg [expr {[table::value $tbl cgg_w $l $vds $vgs] * $w}] \
        sid_gm [table::value $tbl sid_gm $l $vds $vgs] \
        gm_id [expr {$gm / $id}] \
        vdsat [table::value $tbl vdsat $l $vds $vgs]]
}

# Clip a drain voltage into the table, failing when it lies well outside
proc solve::inside_vds {tbl name vds} {
    set axis [dict get $tbl axes vds]
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {$vds < $low - 0.05 || $vds > $high + 0.05} {
        error [format "%s drain voltage %.3f V lies outside the table (%.1f to %.1f V)" $name $vds $low $high]
    }
    return [expr {min($high, max($low, $vds))}]
}

# Solve the DC point of the core with the bench gm held at its target
proc solve::operating_point {design tbl vdd gm_target rls} {
    take $design {vcas_fraction m0_w m0_l m1_w m1_l ma_w mac_w rd_ohms body_shifts n_units}
    set vcas [expr {$vcas_fraction * $vdd}]
    set vds0 0.4
    set vds1 0.5
    set gm1 $gm_target
    set gds1 0.0
    set gds0 0.0
    for {set pass 0} {$pass < 60} {incr pass} {

        # Find M0's bias for the bench gm, which the output conductance lowers through the cascode
        set inner [inside_vds $tbl M0 $vds0]
        for {set step 0} {$step < 10} {incr step} {
            set gm0 [expr {$gm_target * (1.0 + $gds0 / ($gm1 + $gds1))}]
            set vgs0 [table::vgs_for $tbl gm_w [expr {$gm0 / $m0_w}] $m0_l $inner low]
            set m0 [device $tbl $m0_w $m0_l $inner $vgs0]
            set gds0 [dict get $m0 gds]
            if {abs($gm_target * (1.0 + $gds0 / ($gm1 + $gds1)) / $gm0 - 1) < 1e-5} {
                break
            }
        }
        set current [dict get $m0 id]

        # Place the cascode for the same current. The tables hold the source on the body, so
        # M1's gate is raised by the body shift of its source at the drain of M0
        set inner1 [inside_vds $tbl M1 $vds1]
        set vgs1 [table::vgs_for $tbl id_w [expr {$current / $m1_w}] $m1_l $inner1 low]
        set m1 [device $tbl $m1_w $m1_l $inner1 $vgs1]
        set gm1 [dict get $m1 gm]
        set gds1 [dict get $m1 gds]
        set shift [passives::shift_at $body_shifts [expr {max(0.0, $vds0 + $current * (1.0 + double($ma_w) / $m0_w) * $rls)}]]

        # Update the node voltages, with the replica's current also in the Ls resistance
        set vs [expr {$current * (1.0 + double($ma_w) / $m0_w) * $rls}]
        set vd0 [expr {$vcas - $vgs1 - $shift}]
        set vout [expr {$vdd - $current * $rd_ohms}]
        set next0 [expr {$vd0 - $vs}]
        set next1 [expr {$vout - $vd0}]
        set held [expr {[dict get $m0 gm] / (1.0 + [dict get $m0 gds] / ($gm1 + $gds1))}]
        set change [expr {max(abs($next0 - $vds0), abs($next1 - $vds1), 0.1 * abs($held / $gm_target - 1))}]
        set vds0 $next0
        set vds1 $next1
        if {$change < 1e-5} {
            break
        }
    }
    if {$change >= 1e-5} {
        error [format "the DC point did not settle (last change %.2g V)" $change]
    }
    inside_vds $tbl M0 $vds0
    inside_vds $tbl M1 $vds1

    # Bias the replica and its cascode at the same current density
    set scale [expr {double($ma_w) / $m0_w}]
    set ma [dict create]
    dict for {key value} $m0 {
        dict set ma $key [expr {$key in {id gm gds cgg} ? $value * $scale : $value}]
    }

    # REPL is tied to VDD until the servo exists, which puts MAC's drain above the table, so
    # MAC is taken at the table's top drain voltage, where it is deep in saturation
    set vds_mac [expr {$vdd - $vd0}]
    set top [lindex [dict get $tbl axes vds] end]
    set mac [device $tbl $mac_w $m1_l [expr {min($vds_mac, $top)}] $vgs1]
    dict set mac vds $vds_mac

    set gm_bench [expr {[dict get $m0 gm] / (1.0 + [dict get $m0 gds] / ($gm1 + $gds1))}]
    return [dict create vdd $vdd vcas $vcas current $current vs $vs vd0 $vd0 vout $vout \
        gm_bench $gm_bench body_shift $shift m0 $m0 m1 $m1 ma $ma mac $mac]
}

# Give the series resistance of an inductor or capacitor of quality q at a frequency
proc solve::series_ohms {kind value q frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    if {$kind eq "inductor"} {
        return [expr {$omega * $value / $q}]
    }
    return [expr {1.0 / ($omega * $value * $q)}]
}

# Build the small-signal network of the block and its bench parts at one frequency
proc solve::network {design op mode frequency kelvin with_source} {
    variable boltzmann
    variable t0
    variable pi
    take $design {f_dect f_bt source_ohms cin q_cap q_ind lg ls rb_ohms rg_ohms cf cx switch_figures rp_ohms rd_ohms cload
        extra_gs extra_cxb}
    set omega [expr {2 * $pi * $frequency}]
    set centre [expr {$mode eq "dect" ? $f_dect : $f_bt}]
    set net [network::new $omega]

    # Source and input branch (Cin, Lg) with their losses at the mode centre
    if {$with_source} {
        network::resistor net rs source pin 0 $source_ohms $t0
    }
    set rcin [series_ohms capacitor $cin $q_cap $centre]
    set rlg [series_ohms inductor $lg $q_ind $centre]
    set reactance [expr {$omega * $lg - 1.0 / ($omega * $cin)}]
    set magnitude [expr {($rcin + $rlg) ** 2 + $reactance ** 2}]
    network::admittance net input pin rfin [expr {($rcin + $rlg) / $magnitude}] [expr {-$reactance / $magnitude}]
    network::noise net rcin cin pin rfin [expr {4 * $boltzmann * $kelvin * $rcin / $magnitude}]
    network::noise net rlg lg pin rfin [expr {4 * $boltzmann * $kelvin * $rlg / $magnitude}]

    # Gate bias resistor to the AC-grounded VG line, and the gate poly of M0
    network::resistor net rb rb rfin 0 $rb_ohms $kelvin
    set gate rfin
    if {$rg_ohms > 0} {
        network::resistor net rg rg rfin gate $rg_ohms $kelvin
        set gate gate
    }

    # Input device
    set m0 [dict get $op m0]
    network::capacitor net cgg0 $gate rfsrc [dict get $m0 cgg]
    network::vccs net gm0 d0 rfsrc $gate rfsrc [dict get $m0 gm]
    network::admittance net gds0 d0 rfsrc [dict get $m0 gds] 0.0
    network::noise net m0 m0 d0 rfsrc [expr {4 * $boltzmann * $kelvin * [dict get $m0 sid_gm] * [dict get $m0 gm]}]

    # Band switch
    # Let CF go below zero here, so that the study can score a sizing the bound rejects
    network::admittance net cf rfin rfsrc 0.0 [expr {$omega * $cf}]
    network::capacitor net cx rfin cxb $cx
    if {$mode eq "dect"} {
        network::resistor net msw msw cxb rfsrc [dict get $switch_figures ron] $kelvin
        network::capacitor net msw_ground cxb 0 [dict get $switch_figures c_ground_on]
    } else {
        network::capacitor net msw_channel cxb rfsrc [dict get $switch_figures c_drain_source]
        network::capacitor net msw_ground cxb 0 [dict get $switch_figures c_drain_ground]
    }
    network::resistor net rp rp cxb 0 $rp_ohms $kelvin

    # Add what the extracted layout holds beyond the devices, across the gate and at the CX bottom plate
    network::capacitor net extra_gs rfin rfsrc $extra_gs
    network::capacitor net extra_cxb cxb 0 $extra_cxb

    # Source inductor
    set rls [series_ohms inductor $ls $q_ind $centre]
    set reactance [expr {$omega * $ls}]
    set magnitude [expr {$rls ** 2 + $reactance ** 2}]
    network::admittance net ls rfsrc 0 [expr {$rls / $magnitude}] [expr {-$reactance / $magnitude}]
    network::noise net rls ls rfsrc 0 [expr {4 * $boltzmann * $kelvin * $rls / $magnitude}]

    # Replica at RFSRC, gate at the AC-grounded VG line, under its cascode
    set ma [dict get $op ma]
    network::capacitor net cgga rfsrc 0 [dict get $ma cgg]
    network::vccs net gma da rfsrc 0 rfsrc [dict get $ma gm]
    network::admittance net gdsa da rfsrc [dict get $ma gds] 0.0
    network::noise net ma ma da rfsrc [expr {4 * $boltzmann * $kelvin * [dict get $ma sid_gm] * [dict get $ma gm]}]
    set mac [dict get $op mac]
    network::capacitor net cggac da 0 [dict get $mac cgg]
    network::vccs net gmac 0 da 0 da [dict get $mac gm]
    network::admittance net gdsac 0 da [dict get $mac gds] 0.0
    network::noise net mac mac 0 da [expr {4 * $boltzmann * $kelvin * [dict get $mac sid_gm] * [dict get $mac gm]}]

    # Cascode, load resistor and load
    set m1 [dict get $op m1]
    network::capacitor net cgg1 d0 0 [dict get $m1 cgg]
    network::vccs net gm1 rfout d0 0 d0 [dict get $m1 gm]
    network::admittance net gds1 rfout d0 [dict get $m1 gds] 0.0
    network::noise net m1 m1 rfout d0 [expr {4 * $boltzmann * $kelvin * [dict get $m1 sid_gm] * [dict get $m1 gm]}]
    network::resistor net rd rd rfout 0 $rd_ohms $kelvin
    network::capacitor net cload rfout 0 $cload
    return $net
}

# Give the input impedance at the port node as {re im}
proc solve::zin {design op mode frequency} {
    set net [network $design $op $mode $frequency 0 0]
    return [dict get [network::voltages $net {pin {1.0 0.0}}] pin]
}

# Find the frequency near a centre where the input reactance crosses zero
proc solve::resonance {design op mode centre} {
    set low [expr {0.5 * $centre}]
    set high [expr {2.0 * $centre}]
    set x_low [lindex [zin $design $op $mode $low] 1]
    set x_high [lindex [zin $design $op $mode $high] 1]
    if {($x_low < 0) == ($x_high < 0)} {
        error [format "no input resonance between %.3g and %.3g Hz in %s mode" $low $high $mode]
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set x [lindex [zin $design $op $mode $middle] 1]
        if {($x < 0) == ($x_low < 0)} {
            set low $middle
            set x_low $x
        } else {
            set high $middle
        }
        if {$high / $low - 1 < 1e-7} {
            break
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Give the thesis totals and inductors for one gm and n
proc solve::thesis {gm n frequency source_ohms} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set total [expr {sqrt($gm / (($n + 1) * $omega ** 2 * $source_ohms))}]
    set ls [expr {1.0 / (($n + 1) * $omega ** 2 * $total)}]
    return [dict create ct $total ls $ls lg [expr {$n * $ls}]]
}

# Split the two totals into CF and CX by the quadratic of the thesis, Appendix B
proc solve::quadratic {ct_dect ct_bt cgg_dect cgg_bt c_off} {
    set caps [expr {$ct_bt + $cgg_dect - $ct_dect - $cgg_bt}]
    set discriminant [expr {$caps ** 2 - 4 * $caps * $c_off}]
    if {$caps >= 0 || $discriminant < 0} {
        error [format "no switched capacitor fits: the totals differ by %.4g F" $caps]
    }
    set cx [expr {(-$caps + sqrt($discriminant)) / 2.0}]
    set cf [expr {$ct_dect - $cgg_dect - $cx}]
    return [dict create cx $cx cf $cf]
}

# Move CF and CX until the input resonates at each mode centre
proc solve::centre {design op_dect op_bt} {
    set f_dect [dict get $design f_dect]
    set f_bt [dict get $design f_bt]
    for {set pass 0} {$pass < 30} {incr pass} {
        set moved 0.0
        foreach {name mode op target} [list cf bt $op_bt $f_bt cx dect $op_dect $f_dect] {

            # Step the capacitor by the secant of the resonance, which falls as it grows
            set value [dict get $design $name]
            set step [expr {max(1e-15, 0.02 * abs($value))}]
            for {set iteration 0} {$iteration < 20} {incr iteration} {
                set f0 [resonance $design $op $mode $target]
                set error [expr {$f0 / $target - 1}]
                if {abs($error) < 1e-6} {
                    break
                }
                dict set design $name [expr {$value + $step}]
                set f1 [resonance $design $op $mode $target]
                set slope [expr {($f1 - $f0) / $step}]
                if {$slope >= 0} {
                    error "the $mode resonance does not fall as $name grows"
                }
                set next [expr {$value - ($f0 - $target) / $slope}]
                set moved [expr {max($moved, abs($next - $value))}]
                set value $next
                dict set design $name $value
            }
        }
        if {$moved < 1e-18} {
            break
        }
    }
    foreach {mode op target} [list bt $op_bt $f_bt dect $op_dect $f_dect] {
        set residual [expr {[resonance $design $op $mode $target] / $target - 1}]
        if {abs($residual) > 1e-5} {
            error [format "centring left the %s resonance %.2g off its centre" $mode $residual]
        }
    }
    return $design
}

# Fail a sizing whose CF or CX is not a capacitor
proc solve::check_split {design {allowance 1}} {
    if {[dict get $design cf] < 0} {
        error [format "the sizing needs CF below zero (%.1f fF): M0 and the switch's off path exceed the Bluetooth total" \
            [expr {[dict get $design cf] * 1e15}]]
    }
    if {$allowance && [dict exists $design cf_allowance] && [dict get $design cf] < [dict get $design cf_allowance]} {
        error [format "the sizing leaves CF at %.1f fF, below the wiring allowance of %.0f fF" \
            [expr {[dict get $design cf] * 1e15}] [expr {[dict get $design cf_allowance] * 1e15}]]
    }
    if {[dict get $design cx] <= 0} {
        error [format "the sizing needs CX of %.1f fF" [expr {[dict get $design cx] * 1e15}]]
    }
}

# Give gain, noise terms, Re(Zin) and the node swings of one mode at one frequency
proc solve::analyse {design op mode frequency kelvin} {
    variable boltzmann
    variable t0
    set source_ohms [dict get $design source_ohms]
    set net [network $design $op $mode $frequency $kelvin 1]
    set voltages [network::voltages $net [dict create pin [list [expr {1.0 / $source_ohms}] 0.0]]]
    set terms [network::noise_at $net rfout]
    set source 0.0
    set total 0.0
    set groups [dict create]
    foreach term $terms {
        lassign $term name group density
        set total [expr {$total + $density}]
        if {$group eq "source"} {
            set source [expr {$source + $density}]
            continue
        }
        set sum [expr {[dict exists $groups $group] ? [dict get $groups $group] : 0.0}]
        dict set groups $group [expr {$sum + $density}]
    }
    if {!($source > 0)} {
        error "the source adds no noise at the output"
    }
    dict for {group density} $groups {
        dict set groups $group [expr {$density / $source}]
    }
    lassign [dict get $voltages rfout] out_re out_im
    lassign [dict get $voltages pin] pin_re pin_im
    set magnitude [expr {hypot($out_re, $out_im) / hypot($pin_re, $pin_im)}]
    set swing [dict create]
    foreach {name a b} {m0 d0 rfsrc m1 rfout d0 ma da rfsrc mac 0 da out rfout 0} {
        lassign [dict get $voltages $a] ar ai
        lassign [dict get $voltages $b] br bi
        dict set swing $name [expr {hypot($ar - $br, $ai - $bi)}]
    }
    lassign [zin $design $op $mode $frequency] zin_re zin_im
    return [dict create factor [expr {$total / $source}] nf_db [expr {10 * log10($total / $source)}] \
        gain_db [expr {20 * log10($magnitude)}] terms $groups zin_re $zin_re zin_im $zin_im swing $swing]
}

# Give the entry of a dict whose key equals a number, whichever way the number is written
proc solve::by_number {values number what} {
    dict for {key value} $values {
        if {[string is double -strict $key] && $key == $number} {
            return $value
        }
    }
    error "no $what for $number"
}

# Give the resistance of a res_high_po of one width and length at one corner
proc solve::poly_ohms {kit corner width length} {
    if {![dict exists $kit resistor $corner]} {
        error "no res_high_po figures at $corner"
    }
    set figures [by_number [dict get $kit resistor $corner] $width "res_high_po figures at $corner of width"]
    return [expr {[dict get $figures sheet] * $length / $width + [dict get $figures ends]}]
}

# Give the capacitance of a square MiM of one side at one corner
proc solve::mim_farads {kit corner side} {
    set fit [dict get $kit mim $corner]
    return [expr {[dict get $fit area] * $side * $side + [dict get $fit perimeter] * 4 * $side}]
}

# Fill in the figures of a design that depend on the corner
proc solve::at_corner {design kit corner} {
    set value {{design name} {dict get $design $name}}
    dict set design corner $corner
    foreach name {rb rp rd} {
        dict set design ${name}_ohms [poly_ohms $kit $corner [apply $value $design ${name}_w] [apply $value $design ${name}_l]]
    }
    dict set design rg_ohms [expr {[dict get $kit poly_sheet] * [apply $value $design m0_wf] \
        / (12.0 * [apply $value $design m0_l]) / [apply $value $design m0_nf]}]
    if {![dict exists $kit switch $corner]} {
        error "no switch figures at $corner"
    }
    dict set design switch_figures [by_number [dict get $kit switch $corner] [apply $value $design msw_w] \
        "switch figures at $corner of width"]
    dict set design body_shifts [dict get $kit body $corner]
    if {[dict exists $design cf_side]} {
        dict set design cf [mim_farads $kit $corner [dict get $design cf_side]]
        dict set design cx [mim_farads $kit $corner [dict get $design cx_side]]
    }
    return $design
}

# Give the DC point of one mode at one corner and supply, with the bench gm held
proc solve::mode_point {design tables corner mode vdd {gm_scale 1.0}} {
    set gm [expr {$gm_scale * [dict get $design gm_$mode]}]
    set centre [dict get $design f_$mode]
    set rls [series_ohms inductor [dict get $design ls] [dict get $design q_ind] $centre]
    return [operating_point $design [dict get $tables $corner] $vdd $gm $rls]
}

# Give the supply current of the block in one mode, from M0's current and the budget of the rest
proc solve::supply {design op} {
    take $design {n_units opamp_current bias_current}
    set m0 [dict get $op current]
    return [expr {$m0 * (1.0 + 2.0 / $n_units) + $opamp_current + $bias_current}]
}

# Check both supply rows at every corner at their supply with gm at its upper tolerance
proc solve::supply_table {design tables kit limits} {
    set rows {}
    foreach corner [dict keys $tables] {
        set realised [at_corner $design $kit $corner]
        foreach mode {dect bt} {
            set op [mode_point $realised $tables $corner $mode [dict get $limits idd_vdd] \
                [expr {1.0 + [dict get $design gm_tolerance]}]]
            set total [supply $design $op]
            set limit [dict get $limits idd_$mode]
            set margin [expr {$limit - $total * 1e3}]
            lappend rows [dict create corner $corner mode $mode m0_ma [expr {[dict get $op current] * 1e3}] \
                total_ma [expr {$total * 1e3}] limit_ma $limit margin_ma $margin]
        }
    }
    return [dict create rows $rows worst [worst_row $rows]]
}

# Pick the supply row with the least margin
proc solve::worst_row {rows} {
    set worst {}
    foreach row $rows {
        if {$worst eq "" || [dict get $row margin_ma] < [dict get $worst margin_ma]} {
            set worst $row
        }
    }
    if {$worst eq ""} {
        error "no supply rows to pick from"
    }
    return $worst
}

# Find the greatest gm_dect that both supply rows allow at every corner. A gm whose DC point lies
# outside the tables is passed over on the way up, because a small current can lift M1's drain
# above the tables' drain range without any supply row being at stake.
proc solve::greatest_gm {design tables kit limits low high {step 2e-3}} {
    set fits {{design tables kit limits gm} {
        set design [solve::with_gm $design $gm]
        if {[catch {solve::supply_table $design $tables $kit $limits} table]} {
            return [list table $table]
        }
        if {[dict get $table worst margin_ma] < 0} {
            return [list supply "it breaks idd_[dict get $table worst mode] at [dict get $table worst corner]"]
        }
        return [list fits {}]
    }}

    # Step up until a gm fits, then until one breaks a supply row
    set fitted {}
    set broken {}
    set outside {}
    set reason "no gm from [format %.1f [expr {$low * 1e3}]] to [format %.1f [expr {$high * 1e3}]] mS has a DC point inside the tables"
    for {set gm $low} {$gm <= $high + 1e-12} {set gm [expr {$gm + $step}]} {
        lassign [apply $fits $design $tables $kit $limits $gm] state message
        if {$state eq "fits"} {
            set fitted $gm
        } elseif {$state eq "supply" || $fitted ne ""} {
            set broken $gm
            set reason [format "at %.2f mS %s" [expr {$gm * 1e3}] $message]
            break
        } else {
            set outside [format "at %.2f mS, %s" [expr {$gm * 1e3}] $message]
        }
    }
    if {$fitted eq ""} {
        error [format "no gm_dect fits: %s%s" $reason [expr {$outside eq "" ? "" : ", and below it the DC point lies outside the tables ($outside)"}]]
    }
    if {$broken eq ""} {
        return $fitted
    }

    # Halve the step between the last fit and the first break
    while {$broken - $fitted > 2e-5} {
        set middle [expr {0.5 * ($fitted + $broken)}]
        if {[lindex [apply $fits $design $tables $kit $limits $middle] 0] eq "fits"} {
            set fitted $middle
        } else {
            set broken $middle
        }
    }
    return $fitted
}

# Set gm in both modes and the thesis totals and inductors that follow from it
proc solve::with_gm {design gm} {
    set ratio [expr {([dict get $design f_dect] / [dict get $design f_bt]) ** 2}]
    dict set design gm_dect $gm
    dict set design gm_bt [expr {$gm * $ratio}]
    set thesis [thesis $gm [dict get $design n] [dict get $design f_dect] [dict get $design source_ohms]]
    dict set design ct_dect [dict get $thesis ct]
    dict set design ct_bt [expr {[dict get $thesis ct] * $ratio}]
    dict set design ls [dict get $thesis ls]
    dict set design lg [dict get $thesis lg]
    dict set design cin [expr {1e-12 * ceil([dict get $design cin_ratio] * [dict get $thesis ct] * 1e12)}]
    return $design
}

# Give the least saturation margin of the four devices with RFOUT swinging at a power
proc solve::margins {design tables kit corner mode vdd power_dbm {gm_scale 1.0}} {
    set design [at_corner $design $kit $corner]
    set op [mode_point $design $tables $corner $mode $vdd $gm_scale]
    set centre [dict get $design f_$mode]
    set result [analyse $design $op $mode $centre [kelvin $tables $corner]]

    # Scale the swing per volt of source voltage to the available power
    set emf [expr {sqrt(8 * [dict get $design source_ohms] * 1e-3 * 10 ** ($power_dbm / 10.0))}]
    set margins [dict create]
    set vds [dict create m0 [dict get $op m0 vds] m1 [dict get $op m1 vds] ma [dict get $op ma vds] \
        mac [dict get $op mac vds]]
    foreach device {m0 m1 ma mac} {
        set swing [expr {$emf * [dict get $result swing $device]}]
        dict set margins $device [dict create vds [dict get $vds $device] vdsat [dict get $op $device vdsat] \
            swing $swing margin [expr {[dict get $vds $device] - [dict get $op $device vdsat] - $swing}]]
    }
    return [dict create margins $margins worst [least_margin $margins] op $op]
}

# Pick the device with the least margin
proc solve::least_margin {margins} {
    set worst {}
    dict for {device figures} $margins {
        set margin [dict get $figures margin]
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $device $margin]
        }
    }
    if {$worst eq ""} {
        error "no margins to pick from"
    }
    return $worst
}

# Give the temperature of a corner's table in kelvin
proc solve::kelvin {tables corner} {
    return [expr {[dict get [dict get $tables $corner] meta temp] + 273.15}]
}

# Give the noise of one mode at its centre at one corner with gm held
proc solve::noise {design tables kit corner mode vdd} {
    set design [at_corner $design $kit $corner]
    set op [mode_point $design $tables $corner $mode $vdd]
    return [analyse $design $op $mode [dict get $design f_$mode] [kelvin $tables $corner]]
}

# Lay out the device sizes of one candidate
proc solve::candidate {inputs finger_width fingers n switch_width} {
    set design $inputs
    dict with inputs {}
    set m0_nf [expr {$n_units * $fingers}]
    set m0_w [expr {$m0_nf * $finger_width}]
    # Give MAC an even finger count, because the cascode row pairs its fingers about shared drains
    set m1_nf [expr {$n_units * 2 * int(ceil($m0_w / (2 * $n_units * $m1_wf) - 1e-9))}]
    set msw_nf [expr {round($switch_width / $msw_wf)}]
    if {abs($msw_nf * $msw_wf - $switch_width) > 1e-9} {
        error "switch width $switch_width is not a whole number of $msw_wf um fingers"
    }
    foreach {name value} [list n $n unit_nf $fingers m0_wf $finger_width m0_nf $m0_nf m0_w $m0_w \
            ma_nf $fingers ma_w [expr {$fingers * $finger_width}] \
            m1_nf $m1_nf m1_w [expr {$m1_nf * $m1_wf}] mac_nf [expr {$m1_nf / $n_units}] \
            mac_w [expr {$m1_nf / $n_units * $m1_wf}] msw_w $switch_width msw_nf $msw_nf \
            rd_l [lindex $rd_lengths [expr {[llength $rd_lengths] / 2}]] \
            vcas_fraction [lindex $vcas_fractions [expr {[llength $vcas_fractions] / 2}]]] {
        dict set design $name $value
    }
    return $design
}

# Split the totals of a sized candidate at tt without failing, for the study
proc solve::apportion {design tables kit} {
    set design [at_corner $design $kit tt]
    set vdd [dict get $kit vdd tt]
    set cgg_dect [dict get [mode_point $design $tables tt dect $vdd] m0 cgg]
    set cgg_bt [dict get [mode_point $design $tables tt bt $vdd] m0 cgg]
    set switch [dict get $design switch_figures]
    set c_off [expr {[dict get $switch c_drain_source] + [dict get $switch c_drain_ground] + [dict get $design extra_cxb]}]
    set split [quadratic [dict get $design ct_dect] [dict get $design ct_bt] \
        [expr {$cgg_dect + [dict get $design extra_gs]}] [expr {$cgg_bt + [dict get $design extra_gs]}] $c_off]
    dict set design cgg_dect $cgg_dect
    dict set design cgg_bt $cgg_bt
    return [draw $design $kit [dict get $split cf] [dict get $split cx]]
}

# Set CF and CX at tt, and draw them as MiM squares where the layout can, so that every other
# corner sees its own MiM capacitance
proc solve::draw {design kit cf cx} {
    dict set design cf $cf
    dict set design cx $cx
    dict unset design cf_side
    dict unset design cx_side
    if {![catch {mim_side $kit tt $cf} cf_side] && ![catch {mim_side $kit tt $cx} cx_side]} {
        dict set design cf_side $cf_side
        dict set design cx_side $cx_side
    }
    return $design
}

# Size and score every candidate by the DECT noise figure at the slow corner with gm held
proc solve::rank {inputs tables kit limits} {
    set records {}
    set slow_vdd [dict get $kit vdd ss]
    foreach finger_width [dict get $inputs finger_widths] {
        foreach fingers [dict get $inputs unit_fingers] {
            set base [candidate $inputs $finger_width $fingers 9 [lindex [dict get $inputs msw_widths] 0]]
            if {[catch {greatest_gm $base $tables $kit $limits 8e-3 80e-3} gm]} {
                lappend records [dict create m0_wf $finger_width unit_nf $fingers status "no gm fits the supply rows: $gm"]
                continue
            }
            puts [format "solve: M0 %g um (%d x %d x %g um) allows gm_dect %.2f mS" \
                [dict get $base m0_w] [dict get $base n_units] $fingers $finger_width [expr {$gm * 1e3}]]
            foreach n [dict get $inputs n_values] {
                foreach switch_width [dict get $inputs msw_widths] {
                    set design [with_gm [candidate $inputs $finger_width $fingers $n $switch_width] $gm]
                    set record [dict create m0_wf $finger_width unit_nf $fingers n $n msw_w $switch_width \
                        m0_w [dict get $design m0_w] gm_dect $gm]
                    if {[catch {apportion $design $tables $kit} design]} {
                        lappend records [dict merge $record [dict create status $design]]
                        continue
                    }
                    dict set record cf [dict get $design cf]
                    if {[dict get $design cf] < 0} {
                        dict set record status "needs CF below zero"
                    } elseif {[dict get $design cf] < [dict get $inputs cf_allowance]} {
                        dict set record status "CF below the wiring allowance"
                    } else {
                        dict set record status ok
                    }
                    if {[catch {noise $design $tables $kit ss dect $slow_vdd} noise]} {
                        dict set record status $noise
                        lappend records $record
                        continue
                    }
                    dict set record nf_ss_dect [dict get $noise nf_db]
                    dict set record gain_ss_dect [dict get $noise gain_db]
                    if {[dict get $record status] eq "ok" && [dict get $noise gain_db] < [dict get $limits gain_dect]} {
                        dict set record status "gain below the bar at ss"
                    }
                    lappend records $record
                }
            }
        }
    }
    return $records
}

# Pick the record with the least figure among those whose status is ok
proc solve::least {records key} {
    set best {}
    foreach record $records {
        if {[dict get $record status] ne "ok"} {
            continue
        }
        if {$best eq "" || [dict get $record $key] < [dict get $best $key]} {
            set best $record
        }
    }
    if {$best eq ""} {
        error "no candidate meets the supply rows and the CF bound"
    }
    return $best
}

# Choose VCAS and the largest RD that leave the headroom at the slow corner in both modes
proc solve::bias {design tables kit limits} {
    set slow_vdd [dict get $kit vdd ss]
    set scale [expr {1.0 + [dict get $design gm_tolerance]}]
    set best {}
    foreach fraction [dict get $design vcas_fractions] {
        foreach length [lsort -real -decreasing [dict get $design rd_lengths]] {
            dict set design vcas_fraction $fraction
            dict set design rd_l $length
            set worst {}
            foreach mode {dect bt} {
                if {[catch {margins $design $tables $kit ss $mode $slow_vdd [dict get $limits p1db_$mode] $scale} result]} {
                    set worst [list none -1.0]
                    break
                }
                if {$worst eq "" || [lindex [dict get $result worst] 1] < [lindex $worst 1]} {
                    set worst [dict get $result worst]
                }
            }
            if {[lindex $worst 1] >= [dict get $design headroom]} {
                if {$best eq "" || $length > [lindex $best 1] ||
                        ($length == [lindex $best 1] && [lindex $worst 1] > [lindex $best 2])} {
                    set best [list $fraction $length [lindex $worst 1]]
                }
                break
            }
        }
    }
    if {$best eq ""} {
        error [format "no VCAS and RD leave %.0f mV of headroom at ss in both modes" [expr {[dict get $design headroom] * 1e3}]]
    }
    dict set design vcas_fraction [lindex $best 0]
    dict set design rd_l [lindex $best 1]
    return $design
}

# Give the side of a square MiM for a capacitance at one corner, inside what the layout can draw
proc solve::mim_side {kit corner farads} {
    if {!($farads > 0)} {
        error [format "a MiM capacitor of %.1f fF can't be drawn" [expr {$farads * 1e15}]]
    }
    set side [passives::mim_side [dict get $kit mim $corner] $farads]
    lassign [dict get $kit mim_sides] least greatest
    if {$side < $least || $side > $greatest} {
        error [format "a MiM capacitor of %.1f fF needs a side of %.2f um, outside the %.1f to %.1f um that the layout draws" \
            [expr {$farads * 1e15}] $side $least $greatest]
    }
    return $side
}

# Measure what the solver needs of the kit besides the tables, at every corner
proc solve::kit_figures {inputs corners work} {
    dict with inputs {}
    set kit [dict create poly_sheet [gate_resistance::poly_sheet [file join [spice::kit_tech] magic sky130A.tech]]]

    # The kit's Magic generator draws cap_mim_m3_1 from 2 to 30 um a side (wmin and wmax of
    # sky130::sky130_fd_pr__cap_mim_m3_1_defaults), which is narrower than rule capm.1 allows
    dict set kit mim_sides {2.0 30.0}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set kit vdd $name [dict get $corner vdd]
        dict set kit corners $name $corner
        puts "solve: measuring the kit at $name"
        dict set kit mim $name [passives::mim [file join $work $name mim] $corner $f_bt]
        dict set kit body $name [passives::body_shift [file join $work $name body] $corner $m1_l 10e-6 0.5]
        foreach width [lsort -unique -real [list $rb_w $rp_w $rd_w $rcas_w]] {
            dict set kit resistor $name $width [passives::poly_resistor [file join $work $name res_$width] $corner $width]
        }

        # Average the two pin orders, since Magic extracts half the fingers each way
        foreach width $msw_widths {
            set fingers [expr {round($width / $msw_wf)}]
            set figures [dict create]
            foreach swap {0 1} {
                set on [passives::switch [file join $work $name switch_${width}_on_$swap] $corner $width $fingers \
                    $msw_l $f_dect swap $swap]
                set off [passives::switch [file join $work $name switch_${width}_off_$swap] $corner $width $fingers \
                    $msw_l $f_bt swap $swap]
                foreach {key source} [list ron $on c_ground_on $on c_drain_source $off c_drain_ground $off] {
                    set sum [expr {[dict exists $figures $key] ? [dict get $figures $key] : 0.0}]
                    dict set figures $key [expr {$sum + 0.5 * [dict get $source $key]}]
                }
            }
            dict set kit switch $name $width $figures
        }
    }
    return $kit
}

# Centre the match of one n at tt and give its noise at tt and ss, with Q-limited and ideal parts
proc solve::study {design tables kit} {
    set rows {}
    set gm [dict get $design gm_dect]
    foreach n [dict get $design n_values] {
        dict set design n $n
        set sized [apportion [with_gm $design $gm] $tables $kit]
        set realised [at_corner $sized $kit tt]
        set vdd [dict get $kit vdd tt]
        set centred [centre $realised [mode_point $realised $tables tt dect $vdd] \
            [mode_point $realised $tables tt bt $vdd]]
        set sized [draw $sized $kit [dict get $centred cf] [dict get $centred cx]]
        set row [dict create n $n ls [dict get $sized ls] lg [dict get $sized lg] ct_dect [dict get $sized ct_dect] \
            cf [dict get $sized cf] cx [dict get $sized cx] \
            cf_ok [expr {[dict get $sized cf] >= [dict get $design cf_allowance]}]]
        foreach corner {tt ss} {
            foreach parts {q ideal} {
                set trial $sized
                if {$parts eq "ideal"} {
                    dict set trial q_ind 1e12
                    dict set trial q_cap 1e12
                }
                set noise [noise $trial $tables $kit $corner dect [dict get $kit vdd $corner]]
                dict set row nf_${corner}_$parts [dict get $noise nf_db]
                dict set row terms_${corner}_$parts [dict get $noise terms]
            }
        }
        lappend rows $row
    }
    return $rows
}

# Pick the n of the least Q-limited DECT noise figure at ss among rows whose CF covers the wiring
proc solve::best_n {rows} {
    set best {}
    foreach row $rows {
        if {![dict get $row cf_ok]} {
            continue
        }
        if {$best eq "" || [dict get $row nf_ss_q] < [dict get $best nf_ss_q]} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "no n of the study leaves CF above the wiring allowance"
    }
    return [dict get $best n]
}

# Bias a candidate, and hold its headroom against one transient on the schematic, asking the
# tables for more where the transient falls short
proc solve::settle {inputs tables kit limits record folder} {
    set headroom [dict get $inputs headroom]
    for {set pass 0} {1} {incr pass} {
        set design [finish $inputs $tables $kit $limits $record $headroom]
        set transient [transient_margin $design $tables $kit $limits [file join $folder transient_$pass]]
        if {[dict get $transient margin] >= [dict get $inputs headroom]} {
            return [dict create design $design transient $transient]
        }
        if {$pass == 4} {
            error [format "after five passes a transient still leaves %s %.0f mV of headroom" \
                [dict get $transient device] [expr {[dict get $transient margin] * 1e3}]]
        }
        set headroom [expr {$headroom + [dict get $inputs headroom] - [dict get $transient margin] + 0.02}]
    }
}

# Centre the match of a sized design at tt and draw CF and CX, since the quadratic's split lumps
# the switch's capacitance to VSS into the gate-source total
proc solve::centred {design tables kit} {
    set realised [at_corner $design $kit tt]
    set vdd [dict get $kit vdd tt]
    set result [centre $realised [mode_point $realised $tables tt dect $vdd] [mode_point $realised $tables tt bt $vdd]]
    check_split $result
    set drawn [draw $design $kit [dict get $result cf] [dict get $result cx]]
    if {![dict exists $drawn cf_side]} {
        error [format "CF of %.1f fF or CX of %.1f fF can't be drawn" [expr {[dict get $result cf] * 1e15}] \
            [expr {[dict get $result cx] * 1e15}]]
    }
    return $drawn
}

# Size the cascode divider at tt for the VCAS fraction of a design
proc solve::divider {design kit} {
    set total [expr {[dict get $kit vdd tt] / [dict get $design divider_current]}]
    set sheet [by_number [dict get $kit resistor tt] [dict get $design rcas_w] "res_high_po figures at tt of width"]
    foreach {name share} [list rcas_top_l [expr {1.0 - [dict get $design vcas_fraction]}] \
            rcas_bot_l [dict get $design vcas_fraction]] {
        set length [expr {([dict get $design rcas_w] * ($share * $total - [dict get $sheet ends])) / [dict get $sheet sheet]}]
        if {$length <= 0} {
            error "the cascode divider needs a resistor of no length for VCAS at [dict get $design vcas_fraction] VDD"
        }
        dict set design $name [expr {round($length * 100) / 100.0}]
    }
    return $design
}

# Bias one scored candidate for the headroom, set its gm again and check it
proc solve::finish {inputs tables kit limits record headroom} {
    set design [candidate $inputs [dict get $record m0_wf] [dict get $record unit_nf] [dict get $record n] \
        [dict get $record msw_w]]
    dict set design headroom $headroom
    set design [apportion [with_gm $design [dict get $record gm_dect]] $tables $kit]
    set design [divider [bias $design $tables $kit $limits] $kit]

    # Set gm again, since the drain voltages move the current
    set gm [greatest_gm $design $tables $kit $limits [expr {0.6 * [dict get $record gm_dect]}] \
        [expr {1.2 * [dict get $record gm_dect]}] 0.5e-3]
    set design [centred [apportion [with_gm $design $gm] $tables $kit] $tables $kit]

    # Check the headroom at the new gm, and the gain and noise at the slow corner
    set scale [expr {1.0 + [dict get $design gm_tolerance]}]
    foreach mode {dect bt} {
        set worst [dict get [margins $design $tables $kit ss $mode [dict get $kit vdd ss] [dict get $limits p1db_$mode] $scale] worst]
        if {[lindex $worst 1] < $headroom} {
            error [format "%s keeps %.0f mV in %s mode at the new gm" [lindex $worst 0] [expr {[lindex $worst 1] * 1e3}] $mode]
        }
        set noise [noise $design $tables $kit ss $mode [dict get $kit vdd ss]]
        if {[dict get $noise gain_db] < [dict get $limits gain_$mode]} {
            error [format "gain_%s of %.2f dB at ss is below the bar" $mode [dict get $noise gain_db]]
        }
        dict set design nf_ss_$mode [dict get $noise nf_db]
    }
    return $design
}

# Give the overrides that put a sizing on the schematic in the noise and swing runs
proc solve::schematic_overrides {design} {
    set overrides [dict create]
    foreach name {m0_w m0_nf ma_w ma_nf m1_w m1_nf mac_w mac_nf msw_w msw_nf rd_l rcas_top_l rcas_bot_l ls lg cin} {
        dict set overrides $name [dict get $design $name]
    }
    if {[dict exists $design cf_side]} {
        foreach {name side} {cf_w cf_side cf_l cf_side cx_w cx_side cx_l cx_side} {
            dict set overrides $name [dict get $design $side]
        }
    }
    return $overrides
}

# Give the least margin of a transient of the sizing on the schematic at ss, DECT mode, at the
# P1dB bar, with VG for gm at its upper tolerance
proc solve::transient_margin {design tables kit limits folder} {
    set realised [at_corner $design $kit ss]
    set op [mode_point $realised $tables ss dect [dict get $kit vdd ss] [expr {1.0 + [dict get $design gm_tolerance]}]]
    set overrides [schematic_overrides $design]
    dict set overrides vg_dect [format %.5f [expr {[dict get $op m0 vgs] + [dict get $op vs]}]]
    set result [swing::run $folder [dict get $kit corners ss] dect [dict get $limits p1db_dect] $overrides]
    lassign [swing::worst $result] device margin
    return [dict create device $device margin $margin result $result]
}

# Give the untrimmed predictions of one mode at tt: bench gm, Re(Zin) at the centre and the resonance
proc solve::predict {design tables kit mode} {
    set realised [at_corner $design $kit tt]
    set op [mode_point $realised $tables tt $mode [dict get $kit vdd tt]]
    set centre [dict get $design f_$mode]
    lassign [zin $realised $op $mode $centre] zin_re zin_im
    return [dict create gm [dict get $op gm_bench] gm_target [dict get $design gm_$mode] \
        zin_re $zin_re zin_im $zin_im resonance [resonance $realised $op $mode $centre] centre $centre \
        vg [expr {[dict get $op m0 vgs] + [dict get $op vs]}] current [dict get $op current]]
}

# Size the block from the specification and the tables
proc solve::run {inputs tables kit limits work} {
    set started [clock milliseconds]

    # Score the candidates, then bias the best few and take the best of those
    set records [rank $inputs $tables $kit $limits]
    set order [lsort -real -index 1 [lmap record $records {
        expr {[dict get $record status] eq "ok" ? [list $record [dict get $record nf_ss_dect]] : [continue]}
    }]]
    if {[llength $order] == 0} {
        error "no candidate meets the supply rows, the CF bound and the gain bar"
    }
    set finals {}
    foreach entry [lrange $order 0 4] {
        set record [lindex $entry 0]
        set label "M0 [dict get $record m0_w] um, n [dict get $record n], switch [dict get $record msw_w] um"
        if {[catch {settle $inputs $tables $kit $limits $record [file join $work [llength $finals]]} settled]} {
            puts "solve: candidate $label: $settled"
            continue
        }
        puts [format "solve: candidate %s: nf_dect %.2f dB at ss after biasing" $label [dict get $settled design nf_ss_dect]]
        lappend finals [dict create status ok nf [dict get $settled design nf_ss_dect] record $record settled $settled]
    }
    if {[llength $finals] == 0} {
        error "none of the best candidates can be biased for the headroom, the CF allowance and the gain bars"
    }
    set best [least $finals nf]
    set pick [dict get $best record]
    set settled [dict get $best settled]
    set design [dict get $settled design]
    dict set pick nf_rank [dict get $pick nf_ss_dect]
    dict set pick nf_ss_dect [dict get $design nf_ss_dect]
    puts [format "solve: best candidate M0 %g um (%d fingers of %g um), switch %g um, n %g, gm_dect %.2f mS, nf_dect %.2f dB at ss" \
        [dict get $design m0_w] [dict get $design m0_nf] [dict get $design m0_wf] [dict get $design msw_w] \
        [dict get $design n] [expr {[dict get $design gm_dect] * 1e3}] [dict get $design nf_ss_dect]]

    # Run the n study on that device and its bias, and take n from it
    set study [study $design $tables $kit]
    set n [best_n $study]
    puts "solve: the n study picks n = $n"
    if {$n != [dict get $design n]} {
        dict set pick n $n
        set settled [settle $inputs $tables $kit $limits $pick [file join $work n_$n]]
        set design [dict get $settled design]
        dict set pick nf_ss_dect [dict get $design nf_ss_dect]
    }
    set transient [dict get $settled transient]
    puts [format "solve: VCAS %.2f VDD, RD %.2f um long, gm_dect %.2f mS" [dict get $design vcas_fraction] \
        [dict get $design rd_l] [expr {[dict get $design gm_dect] * 1e3}]]

    # Run the study again at the final bias for the report, and say if it would pick otherwise
    set study [study $design $tables $kit]
    set again [best_n $study]
    if {$again != $n} {
        puts "solve: at the final bias the study would pick n = $again, not $n"
    }

    # Draw the centred capacitors at tt
    set vdd [dict get $kit vdd tt]
    set design [at_corner $design $kit tt]

    # Predict, budget and check the sized block
    set predictions [dict create]
    foreach mode {dect bt} {
        dict set predictions $mode [predict $design $tables $kit $mode]
    }
    set budgets [dict create]
    foreach corner {tt ss} {
        foreach mode {dect bt} {
            dict set budgets $corner $mode [noise $design $tables $kit $corner $mode [dict get $kit vdd $corner]]
        }
    }
    set supply [supply_table $design $tables $kit $limits]
    set headroom_table [dict create]
    set scale [expr {1.0 + [dict get $design gm_tolerance]}]
    foreach mode {dect bt} {
        set result [margins $design $tables $kit ss $mode [dict get $kit vdd ss] [dict get $limits p1db_$mode] $scale]
        dict set headroom_table $mode [dict get $result margins]
        if {[lindex [dict get $result worst] 1] < [dict get $design headroom]} {
            error [format "the sizing leaves %s %.0f mV of headroom in %s mode at ss, less than %.0f mV" \
                [lindex [dict get $result worst] 0] [expr {[lindex [dict get $result worst] 1] * 1e3}] $mode \
                [expr {[dict get $design headroom] * 1e3}]]
        }
    }
    if {[dict get $supply worst margin_ma] < 0} {
        error "the sizing breaks the supply row idd_[dict get $supply worst mode] at [dict get $supply worst corner]"
    }
    if {[dict get $design cf] < [dict get $design cf_allowance]} {
        error [format "the centred CF of %.1f fF is below the wiring allowance of %.0f fF" \
            [expr {[dict get $design cf] * 1e15}] [expr {[dict get $design cf_allowance] * 1e15}]]
    }


    return [dict create design $design predictions $predictions budgets $budgets supply $supply \
        headroom $headroom_table study $study study_n $again records $records pick $pick transient $transient \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Build the design dict of the committed parameter files, for comparisons with ngspice
proc solve::from_params {inputs kit tcl_values spice_values} {
    set design $inputs
    foreach name {n_units unit_nf m0_wf m0_l m0_nf m0_w ma_nf ma_w m1_l m1_nf m1_w mac_nf mac_w
            rd_w rd_l rb_w rb_l rp_w rp_l msw_l msw_nf msw_w rcas_w rcas_top_l rcas_bot_l cf_w cx_w} {
        if {![dict exists $tcl_values $name]} {
            error "design parameters lack $name"
        }
        dict set design $name [dict get $tcl_values $name]
    }
    foreach name {gm_dect gm_bt f_dect f_bt ls lg cin q_ind q_cap cload} {
        if {![dict exists $spice_values $name]} {
            error "design parameters lack $name"
        }
        dict set design $name [dict get $spice_values $name]
    }
    dict set design n [expr {[dict get $design lg] / [dict get $design ls]}]
    dict set design cf_side [dict get $design cf_w]
    dict set design cx_side [dict get $design cx_w]

    # Take VCAS from the divider at tt
    set top [poly_ohms $kit tt [dict get $design rcas_w] [dict get $design rcas_top_l]]
    set bottom [poly_ohms $kit tt [dict get $design rcas_w] [dict get $design rcas_bot_l]]
    dict set design vcas_fraction [expr {$bottom / ($top + $bottom)}]
    return $design
}

# Load the nfet tables of the corners of the limits file by corner name
proc solve::tables {folder corners} {
    set tables [dict create]
    foreach corner $corners {
        dict set tables [dict get $corner name] [load_table $folder nfet_01v8 $corner]
    }
    foreach name {tt ss ff} {
        if {![dict exists $tables $name]} {
            error "the limits file has no $name corner"
        }
    }
    return $tables
}

# Read the bars that the solver sizes against
proc solve::bars {rows} {
    set supplies {}
    foreach name {idd_dect idd_bt} {
        if {![dict exists $rows $name at] || ![regexp {vdd\s*=\s*([0-9.eE+-]+)} [dict get $rows $name at] -> vdd]} {
            error "spec row $name gives no supply in its at"
        }
        lappend supplies $vdd
    }
    if {[lindex $supplies 0] != [lindex $supplies 1]} {
        error "the supply rows are given at two supplies: $supplies"
    }
    return [dict create idd_vdd [lindex $supplies 0] idd_dect [limits::bar $rows idd_dect max] idd_bt [limits::bar $rows idd_bt max] \
        p1db_dect [limits::bar $rows p1db_dect min] p1db_bt [limits::bar $rows p1db_bt min] \
        nf_dect [limits::bar $rows nf_dect max] nf_bt [limits::bar $rows nf_bt max] \
        gain_dect [limits::bar $rows gain_dect min] gain_bt [limits::bar $rows gain_bt min]]
}

# Write a dict one key and value a line, under its header line, through a part file
proc solve::write_keyed {result path header} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel "# $header"
    foreach key [lsort [dict keys $result]] {
        puts $channel [list $key [dict get $result $key]]
    }
    close $channel
    file rename -force $path.part $path
}

# Read a dict written by write_keyed by the oroma command tool, failing on a missing file, another
# header or an unparsed line
proc solve::read_keyed {path tool} {
    if {![file readable $path]} {
        error "$tool result missing: $path, run make $tool"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {![string match "# generated by oroma $tool*" [lindex $lines 0]]} {
        error "$path:1: not written by oroma $tool"
    }
    set result [dict create]
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path:$lineno: unparsed line"
        }
        dict set result {*}$line
    }
    return $result
}

# Write a result as a Tcl dict, beside its generator line
proc solve::write_result {result path command} {
    write_keyed $result $path "generated by oroma solve (oroma/lib/solve.tcl): $command"
}

# Read a result written by write_result
proc solve::read_result {path} {
    set result [read_keyed $path solve]
    foreach key {design predictions budgets supply headroom study} {
        if {![dict exists $result $key]} {
            error "$path: no $key (truncated?)"
        }
    }
    return $result
}

# Print the figures of a result
proc solve::report {result limits} {
    set design [dict get $result design]
    puts [format "solve: n %g, Ls %.3f nH, Lg %.2f nH, Cin %.0f pF" [dict get $design n] \
        [expr {[dict get $design ls] * 1e9}] [expr {[dict get $design lg] * 1e9}] [expr {[dict get $design cin] * 1e12}]]
    puts [format "solve: M0 %g um in %d fingers of %g um, M1 %g um, switch %g um, CF %.2f um, CX %.2f um" \
        [dict get $design m0_w] [dict get $design m0_nf] [dict get $design m0_wf] [dict get $design m1_w] \
        [dict get $design msw_w] [dict get $design cf_side] [dict get $design cx_side]]
    foreach mode {dect bt} {
        set prediction [dict get $result predictions $mode]
        puts [format "solve: %-4s gm %.2f mS (target %.2f), Re(Zin) %.1f ohm, resonance %.4f GHz (centre %.3f), VG %.4f V" \
            $mode [expr {[dict get $prediction gm] * 1e3}] [expr {[dict get $prediction gm_target] * 1e3}] \
            [dict get $prediction zin_re] [expr {[dict get $prediction resonance] / 1e9}] \
            [expr {[dict get $prediction centre] / 1e9}] [dict get $prediction vg]]
    }
    foreach row [dict get $result supply rows] {
        puts [format "solve: supply %-2s %-4s M0 and M1 %.3f mA, block %.3f mA, limit %g mA" \
            [dict get $row corner] [dict get $row mode] [dict get $row m0_ma] [dict get $row total_ma] [dict get $row limit_ma]]
    }
    foreach mode {dect bt} {
        dict for {device figures} [dict get $result headroom $mode] {
            puts [format "solve: headroom ss %-4s %-3s VDS %.3f V, VDSAT %.3f V, swing %.3f V, margin %.0f mV" \
                $mode $device [dict get $figures vds] [dict get $figures vdsat] [dict get $figures swing] \
                [expr {[dict get $figures margin] * 1e3}]]
        }
    }
    foreach corner {tt ss} {
        foreach mode {dect bt} {
            set budget [dict get $result budgets $corner $mode]
            set terms [lsort -stride 2 -index 1 -real -decreasing [dict get $budget terms]]
            puts [format "solve: noise %s %-4s NF %.2f dB (limit %g dB), gain %.2f dB; %s" $corner $mode \
                [dict get $budget nf_db] [dict get $limits nf_$mode] [dict get $budget gain_db] \
                [join [lmap {name value} $terms {format "%s %.3f" $name $value}] ", "]]
        }
    }
}

# Size the block and write the result
proc solve::main {options command} {
    set limits_path signoff/lna.limits.toml
    set inputs [read_inputs [dict get $options inputs]]
    set corners [limits::corners $limits_path]
    set limits [bars [limits::rows $limits_path]]
    set tables [tables tests/cases/gmid $corners]
    set kit [kit_figures $inputs $corners [file join [dict get $options work] kit]]
    foreach corner $corners {
        dict set limits vdd_[dict get $corner name] [dict get $corner vdd]
    }
    set result [run $inputs $tables $kit $limits [file join [dict get $options work] run]]
    dict set result kit $kit
    report $result $limits
    dict set result checks [study::checks $inputs $tables $kit $limits [dict get $result design] \
        [file join [dict get $options work] checks]]
    write_result $result [dict get $options out] $command
    puts "solve: wrote [dict get $options out] in [dict get $result seconds] s of sizing"
    if {[dict get $options doc] ne ""} {
        study::write $result $limits [dict get $options doc] [file rootname [dict get $options doc]].svg
    }
    return $result
}

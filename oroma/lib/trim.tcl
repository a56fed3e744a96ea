# Match trim

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable span 0.2
    variable points 321
    variable schematic_tolerance 0.002
    variable extracted_tolerance 0.003
    variable gm_tolerance 0.5
}

# Write the deck that sweeps S11 of one mode on the schematic, with the overrides in copies
proc trim::s11_deck {folder corner mode overrides} {
    variable root
    variable span
    variable points
    set netlist [file join $root build xschem lna_top.spice]
    if {![file readable $netlist]} {
        error "schematic netlist missing: $netlist; run make netlists"
    }
    set values [noisesim::write_params [file join $root design lna_params.spice] \
        [file join $folder lna_params.spice] $overrides]
    set included [noisesim::write_netlist $netlist [file join $folder lna_top.spice] $values $overrides]
    set centre [dict get $values f_$mode]
    set low [format %.6g [expr {$centre * (1 - $span)}]]
    set high [format %.6g [expr {$centre * (1 + $span)}]]

    set lines [list "* lna_top S11 sweep, $mode mode, corner [dict get $corner name]"]
    lappend lines {*}[spice::corner_models $corner]
    lappend lines ".temp [dict get $corner temp]" ".param vdd = [dict get $corner vdd]" \
        ".include $included" ".include lna_params.spice"
    if {$mode eq "dect"} {
        lappend lines ".param fc = {f_dect}" ".param vmode = {vdd}" ".param vgate = {vg_dect}"
    } else {
        lappend lines ".param fc = {f_bt}" ".param vmode = 0" ".param vgate = {vg_bt}"
    }
    lappend lines ".include [file join $root benches lna_network.spice]" \
        "Vp1 PIN 0 dc 0 ac 1 portnum 1 z0 50" "Cout RFOUT POUT {cblock_out}" \
        "Vp2 POUT 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" "set filetype=ascii" "op" "sp lin $points $low $high" "let s11_db = db(S_1_1)" \
        "write s11.raw s11_db" ".endc" ".end"
    return [join $lines \n]
}

# Find the frequency of the least S11 in a sweep, through a parabola on the three points about it
proc trim::s11_minimum {frequencies values} {
    if {[llength $frequencies] < 3 || [llength $frequencies] != [llength $values]} {
        error "an S11 sweep needs three or more points of frequency and value"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $best]} {
            set best $index
        }
    }
    if {$best == 0 || $best == [llength $values] - 1} {
        error [format "the least S11 lies at the edge of the sweep (%.4g Hz), so the match is off by more than the sweep" \
            [lindex $frequencies $best]]
    }
    lassign [lrange $frequencies $best-1 $best+1] f0 f1 f2
    lassign [lrange $values $best-1 $best+1] y0 y1 y2

    # Take the vertex of the parabola through the three points, which need not be evenly spaced
    set low [expr {($f1 - $f0) * ($y1 - $y2)}]
    set high [expr {($f1 - $f2) * ($y1 - $y0)}]
    set denominator [expr {$low - $high}]
    if {$denominator == 0} {
        return [list $f1 $y1]
    }
    return [list [expr {$f1 - 0.5 * (($f1 - $f0) * $low - ($f1 - $f2) * $high) / $denominator}] $y1]
}

# Measure the S11 minimum of both modes on the schematic at tt for a design and a gate bias
proc trim::schematic {design kit vg folder} {
    set corner [dict get $kit corners tt]
    set overrides [solve::schematic_overrides $design]
    set minima [dict create]
    foreach mode {dect bt} {
        dict set overrides vg_$mode [format %.5f [dict get $vg $mode]]
    }
    foreach mode {dect bt} {
        set run [file join $folder $mode]
        spice::prepare $run
        spice::run $run [s11_deck $run $corner $mode $overrides] s11
        set raw [spice::read_raw [file join $run s11.raw]]
        set frequencies [lmap value [spice::column $raw frequency] {lindex $value 0}]
        set values [lmap value [spice::column $raw s11_db] {lindex $value 0}]
        dict set minima $mode [lindex [s11_minimum $frequencies $values] 0]
    }
    return $minima
}

# Give the model's change of each mode's resonance with CF and CX at tt, per farad
proc trim::jacobian {design tables kit} {
    set realised [solve::at_corner $design $kit tt]
    set vdd [dict get $kit vdd tt]
    set ops [dict create dect [solve::mode_point $realised $tables tt dect $vdd] bt [solve::mode_point $realised $tables tt bt $vdd]]
    set base [dict create]
    foreach mode {dect bt} {
        dict set base $mode [solve::resonance $realised [dict get $ops $mode] $mode [dict get $design f_$mode]]
    }
    set slopes [dict create]
    foreach name {cf cx} {
        set step [expr {0.02 * [dict get $realised $name]}]
        set moved [dict replace $realised $name [expr {[dict get $realised $name] + $step}]]
        foreach mode {dect bt} {
            set frequency [solve::resonance $moved [dict get $ops $mode] $mode [dict get $design f_$mode]]
            dict set slopes $mode $name [expr {($frequency - [dict get $base $mode]) / $step}]
        }
    }
    return $slopes
}

# Move CF and CX until both minima sit within the tolerance of their targets, counting the steps.
# MEASURE is a command prefix that takes the design and the step and gives the minima by mode.
proc trim::centre {design kit slopes targets measure limit tolerance} {
    set history {}
    for {set step 0} {1} {incr step} {
        set minima [{*}$measure $design $step]
        set errors [dict create]
        foreach mode {dect bt} {
            dict set errors $mode [expr {[dict get $minima $mode] / [dict get $targets $mode] - 1}]
        }
        lappend history [dict create step $step cf_side [dict get $design cf_side] cx_side [dict get $design cx_side] \
            minima $minima errors $errors]
        if {abs([dict get $errors dect]) <= $tolerance && abs([dict get $errors bt]) <= $tolerance} {
            return [dict create design $design steps $step history $history]
        }
        if {$step >= $limit} {
            error [format "the trim did not converge in %d steps: the minima sit at %.2f and %.2f MHz against %.2f and %.2f MHz (CF %.2f um, CX %.2f um)" \
                $limit [expr {[dict get $minima dect] / 1e6}] [expr {[dict get $minima bt] / 1e6}] \
                [expr {[dict get $targets dect] / 1e6}] [expr {[dict get $targets bt] / 1e6}] \
                [dict get $design cf_side] [dict get $design cx_side]]
        }

        # Solve the model's two-by-two step for the capacitance changes
        set a [dict get $slopes dect cf]
        set b [dict get $slopes dect cx]
        set c [dict get $slopes bt cf]
        set d [dict get $slopes bt cx]
        set determinant [expr {$a * $d - $b * $c}]
        if {abs($determinant) <= 1e-6 * (abs($a * $d) + abs($b * $c))} {
            error "the model's resonances do not move apart with CF and CX: the slopes are $slopes"
        }
        set miss_dect [expr {[dict get $targets dect] - [dict get $minima dect]}]
        set miss_bt [expr {[dict get $targets bt] - [dict get $minima bt]}]
        set delta_cf [expr {($d * $miss_dect - $b * $miss_bt) / $determinant}]
        set delta_cx [expr {($a * $miss_bt - $c * $miss_dect) / $determinant}]
        set cf [expr {[solve::mim_farads $kit tt [dict get $design cf_side]] + $delta_cf}]
        set cx [expr {[solve::mim_farads $kit tt [dict get $design cx_side]] + $delta_cx}]
        if {$cf <= 0} {
            error [format "the trim needs CF below zero (%.1f fF) at step %d: the minima sit at %.2f and %.2f MHz against %.2f and %.2f MHz" \
                [expr {$cf * 1e15}] $step [expr {[dict get $minima dect] / 1e6}] [expr {[dict get $minima bt] / 1e6}] \
                [expr {[dict get $targets dect] / 1e6}] [expr {[dict get $targets bt] / 1e6}]]
        }
        if {[catch {solve::mim_side $kit tt $cf} cf_side] || [catch {solve::mim_side $kit tt $cx} cx_side]} {
            error [format "the trim needs CF %.1f fF and CX %.1f fF at step %d, which the layout can't draw: the minima sit at %.2f and %.2f MHz" \
                [expr {$cf * 1e15}] [expr {$cx * 1e15}] $step [expr {[dict get $minima dect] / 1e6}] [expr {[dict get $minima bt] / 1e6}]]
        }
        dict set design cf_side $cf_side
        dict set design cx_side $cx_side
    }
}

# Give the minima that the model's network puts on a design, a stand-in for the schematic in tests
proc trim::model_measure {tables kit design step} {
    set realised [solve::at_corner $design $kit tt]
    set vdd [dict get $kit vdd tt]
    set minima [dict create]
    foreach mode {dect bt} {
        set op [solve::mode_point $realised $tables tt $mode $vdd]
        dict set minima $mode [solve::resonance $realised $op $mode [dict get $design f_$mode]]
    }
    return $minima
}

# Give the schematic minima of a design, in a folder of its own for each step
proc trim::schematic_measure {kit vg folder design step} {
    return [schematic $design $kit $vg [file join $folder step_$step]]
}

# Fit the capacitance that the extraction adds beyond the model, across the gate and at the CX
# bottom plate, to the extracted minima of a design
proc trim::fit_extras {design tables kit minima} {
    set vdd [dict get $kit vdd tt]
    set resonances {{design tables kit vdd} {
        set realised [solve::at_corner $design $kit tt]
        lmap mode {dect bt} {
            solve::resonance $realised [solve::mode_point $realised $tables tt $mode $vdd] $mode [dict get $design f_$mode]
        }
    }}
    set gs [dict get $design extra_gs]
    set cxb [dict get $design extra_cxb]
    set step 1e-15
    for {set pass 0} {$pass < 20} {incr pass} {
        dict set design extra_gs $gs
        dict set design extra_cxb $cxb
        lassign [apply $resonances $design $tables $kit $vdd] dect bt
        set miss_dect [expr {[dict get $minima dect] - $dect}]
        set miss_bt [expr {[dict get $minima bt] - $bt}]
        if {abs($miss_dect) < 1e4 && abs($miss_bt) < 1e4} {
            return [dict create extra_gs $gs extra_cxb $cxb]
        }
        lassign [apply $resonances [dict replace $design extra_gs [expr {$gs + $step}]] $tables $kit $vdd] a c
        lassign [apply $resonances [dict replace $design extra_cxb [expr {$cxb + $step}]] $tables $kit $vdd] b d
        set a [expr {($a - $dect) / $step}]
        set b [expr {($b - $dect) / $step}]
        set c [expr {($c - $bt) / $step}]
        set d [expr {($d - $bt) / $step}]
        set determinant [expr {$a * $d - $b * $c}]
        if {abs($determinant) <= 1e-6 * (abs($a * $d) + abs($b * $c))} {
            error "the extras do not move the two resonances apart"
        }
        set gs [expr {$gs + ($d * $miss_dect - $b * $miss_bt) / $determinant}]
        set cxb [expr {$cxb + ($a * $miss_bt - $c * $miss_dect) / $determinant}]
    }
    error "the fit of the extra capacitance did not settle"
}

# Run one bench of the trim configuration through signoff sim at tt and give its printed figures
proc trim::signoff_figures {bench} {
    variable root
    if {[auto_execok signoff] eq ""} {
        error "signoff not found on PATH"
    }
    set here [pwd]
    cd $root
    try {
        set status [catch {exec signoff sim signoff/trim.toml $bench --corner tt --samples 0 2>@1} output]
    } finally {
        cd $here
    }
    return [figures $bench $output]
}

# Read the figures that signoff sim prints for one bench at tt. A bench whose row misses exits
# non-zero with its figures printed, which is a reading, not a failure.
proc trim::figures {bench output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp "^$bench tt: (.*)\$" $line -> pairs]} {
            foreach pair [split $pairs ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
                    error "signoff sim $bench: unparsed figure '[string trim $pair]'"
                }
                dict set figures $name $value
            }
        }
    }
    if {[dict size $figures] == 0} {
        error "signoff sim $bench printed no figures: [lindex [split [string trim $output] \n] end]"
    }
    return $figures
}

# Write the parameter files of a trim state and build the netlists and layout from them
proc trim::build {result state} {
    variable root
    emit::write [emit::values $result $state] [file join $root design] "tclsh oroma/oroma.tcl trim"
    set here [pwd]
    cd $root
    try {
        if {[catch {exec make netlists layout benches/gate_resistance.spice 2>@1} output]} {
            error "make netlists layout failed: [lindex [split [string trim $output] \n] end]"
        }

        # Check the drawn sizes before they are simulated, since a broken row still extracts
        catch {exec signoff run signoff/lna.toml --only lvs 2>@1} output
        if {![string match "*SIGNOFF PARTIAL*" [lindex [split [string trim $output] \n] end]]} {
            error "the layout of the trimmed sizes fails LVS: [lindex [split [string trim $output] \n] end]"
        }
    } finally {
        cd $here
    }
}

# Give the extracted minima of a design in both modes, after writing and building it
proc trim::extracted_measure {result state design step} {
    dict set state cf_side [dict get $design cf_side]
    dict set state cx_side [dict get $design cx_side]
    build $result $state
    set minima [dict create]
    foreach mode {dect bt} {
        set figures [signoff_figures s11min_$mode]
        foreach name {f_min_mhz f_min_edge s11_min_db} {
            if {![dict exists $figures $name]} {
                error "s11min_$mode printed no $name"
            }
        }
        if {[dict get $figures f_min_edge]} {
            error [format "the extracted %s minimum lies at the edge of its sweep (%.1f MHz)" $mode [dict get $figures f_min_mhz]]
        }
        dict set minima $mode [expr {[dict get $figures f_min_mhz] * 1e6}]
        puts [format "trim: step %d, %s minimum %.1f MHz at %.2f dB" $step $mode [dict get $figures f_min_mhz] \
            [dict get $figures s11_min_db]]
    }
    return $minima
}

# Set VG of each mode for the bench gm on the extracted block at tt, by secant steps
proc trim::gate_bias {result state limit} {
    variable gm_tolerance
    foreach mode {dect bt} {
        set vg [dict get $state vg_$mode]
        set previous {}
        for {set run 0} {1} {incr run} {
            dict set state vg_$mode [format %.4f $vg]
            build $result $state
            set error [dict get [signoff_figures gm_$mode] gm_error_pct]
            puts [format "trim: %s VG %.4f V gives gm_error_pct %+.2f" $mode $vg $error]
            if {abs($error) <= $gm_tolerance} {
                break
            }
            if {$run >= $limit} {
                error [format "the %s gate bias did not settle in %d runs: %.4f V gives %+.2f %%" $mode $limit $vg $error]
            }
            if {$previous eq ""} {
                set next [expr {$vg + 0.01}]
            } else {
                lassign $previous old_vg old_error
                if {$error == $old_error} {
                    error [format "the %s gm does not move with VG: %.4f V and %.4f V both give %+.2f %%" \
                        $mode $old_vg $vg $error]
                }
                set next [expr {$vg - $error * ($vg - $old_vg) / ($error - $old_error)}]
            }
            set previous [list $vg $error]
            set vg $next
        }
    }
    return $state
}

# Trim the gate bias and the match on the extracted block, starting from a solve result
proc trim::main {options command} {
    variable root
    set limit [dict get $options limit]
    if {![string is integer -strict $limit] || $limit < 1} {
        error "the step limit must be a whole number of one or more, not '$limit'"
    }
    set result [solve::read_result [dict get $options result]]

    # Keep the parameter files, which every step rewrites, to put back if the trim fails
    set kept [dict create]
    foreach name {lna_params.tcl lna_params.spice} {
        set path [file join $root design $name]
        if {[file readable $path]} {
            set channel [open $path r]
            dict set kept $path [read $channel]
            close $channel
        }
    }
    try {
        return [run $result $limit [dict get $options out] $command]
    } on error {message details} {
        dict for {path text} $kept {
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
        }
        return -options $details "$message (the parameter files are put back as they were)"
    }
}

# Trim a solve result and write the trim result
proc trim::run {result limit path command} {
    variable extracted_tolerance
    set design [dict get $result design]
    set kit [dict get $result kit]
    set tables [solve::tables tests/cases/gmid [limits::corners signoff/lna.limits.toml]]

    # Start from the solver's capacitors and gate bias
    set state [dict create cf_side [dict get $design cf_side] cx_side [dict get $design cx_side] \
        vg_dect [format %.4f [dict get $result predictions dect vg]] vg_bt [format %.4f [dict get $result predictions bt vg]]]
    set state [gate_bias $result $state $limit]

    # Centre both minima on the extracted block
    set targets [dict create dect [dict get $design f_dect] bt [dict get $design f_bt]]
    set trimmed [centre $design $kit [jacobian $design $tables $kit] $targets \
        [list trim::extracted_measure $result $state] $limit $extracted_tolerance]
    set last [lindex [dict get $trimmed history] end]
    dict set state cf_side [dict get $trimmed design cf_side]
    dict set state cx_side [dict get $trimmed design cx_side]

    # Fit what the extraction adds beyond the model, for the next solve
    set fitted [dict merge $design [dict create cf_side [dict get $state cf_side] cx_side [dict get $state cx_side]]]
    set extras [fit_extras $fitted $tables $kit [dict get $last minima]]

    # Write the trim result, tied to the sizes of the solve it started from
    set steps [dict get $trimmed steps]
    set lines [list "# generated by oroma trim (oroma/lib/trim.tcl): $command" \
        [format "# S11 minima of the extracted lna_top at tt after %d %s of CF and CX: %.1f MHz (DECT) and %.1f MHz (Bluetooth)" \
            $steps [expr {$steps == 1 ? "step" : "steps"}] \
            [expr {[dict get $last minima dect] / 1e6}] [expr {[dict get $last minima bt] / 1e6}]]]
    foreach name {cf_side cx_side vg_dect vg_bt} {
        lappend lines "set $name [dict get $state $name]"
    }
    lappend lines "set steps $steps" \
        [format "set f_min_dect %.6g" [dict get $last minima dect]] [format "set f_min_bt %.6g" [dict get $last minima bt]] \
        [format "set extra_gs %.4g" [dict get $extras extra_gs]] [format "set extra_cxb %.4g" [dict get $extras extra_cxb]] \
        "# CRC-32 of the sizes of the solve result that the trim started from, as emit writes them" \
        "set solve_crc32 [emit::sizes_crc32 $result]"
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
    puts "trim: wrote $path"
    return $state
}

# Review cases of oroma emit, trim and check-solver

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
foreach library {spice limits table params network passives solve noisesim swing study check_solver emit trim} {
    source [file join $root oroma lib $library.tcl]
}
source [file join $root benches gate_resistance.tcl]
set work [file join $root build tests trim_review]
file delete -force $work
file mkdir $work

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Give a solve result file of a design and its predictions, with the kit of this file
proc result_file {name design predictions} {
    set path [file join $::work $name.tcl]
    solve::write_result [dict create design $design predictions $predictions budgets {} supply {} headroom {} \
        study {} kit $::kit] $path "trim_review.test $name"
    return $path
}

# Give a copy of the committed trim result with one line replaced and lines added
proc trim_variant {name pattern replacement {added {}}} {
    set text [slurp [file join $::root design lna_trim.tcl]]
    if {$pattern ne "" && ![regsub -line $pattern $text $replacement text]} {
        error "trim_variant $name: no line matches $pattern"
    }
    return [spill [file join $::work $name.tcl] $text$added]
}

# Run emit on a solve result and a trim result into a folder of its own
proc emit_into {name result trim} {
    emit::main [dict create result $result trim $trim out [file join $::work $name]] "trim_review.test $name"
}

# Keep the procs that the stub cases replace
set originals [dict create]
foreach name {build signoff_figures} {
    dict set originals $name [list proc trim::$name [info args trim::$name] [info body trim::$name]]
}
set original_root $trim::root
set original_path $env(PATH)

# Put back the replaced procs, the trim root and the search path
proc restore {} {
    dict for {name script} $::originals {
        eval $script
    }
    set trim::root $::original_root
    set ::env(PATH) $::original_path
}

puts "trim_review: measuring the kit at tt and predicting the committed design"
set corners [limits::corners signoff/lna.limits.toml]
set typical [lsearch -inline -index 1 $corners tt]
set inputs [solve::read_inputs oroma/inputs/lna.tcl]
dict set inputs msw_widths [expr {int([dict get [params::read_tcl design/lna_params.tcl] msw_w])}]
set kit [solve::kit_figures $inputs [list $typical] [file join $work kit]]
set tables [solve::tables tests/cases/gmid $corners]
set design [solve::from_params $inputs $kit [params::read_tcl design/lna_params.tcl] \
    [params::read_spice design/lna_params.spice]]
set predictions [dict create]
foreach mode {dect bt} {
    dict set predictions $mode [solve::predict $design $tables $kit $mode]
}
set committed [result_file committed $design $predictions]
set committed_trim [file join $root design lna_trim.tcl]
set slopes [trim::jacobian $design $tables $kit]
set centres [dict create dect [dict get $design f_dect] bt [dict get $design f_bt]]

# Emit

test emit-files-agree {the emitted Tcl and SPICE files give every shared name one value, and the trim's capacitors and gate bias} -body {
    set folder [file join $work emit_agree]
    emit::write [emit::values [solve::read_result $committed] [emit::read_trim $committed_trim]] $folder test
    set tcl [params::read_tcl [file join $folder lna_params.tcl]]
    set spice [params::read_spice [file join $folder lna_params.spice]]
    set trim [emit::read_trim $committed_trim]
    list [params::compare $tcl $spice] [expr {[dict get $tcl cf_w] == [dict get $trim cf_side]}] \
        [expr {[dict get $tcl cx_l] == [dict get $trim cx_side]}] [expr {[dict get $spice vg_dect] == [dict get $trim vg_dect]}] \
        [expr {[dict get $spice vg_bt] == [dict get $trim vg_bt]}]
} -result {{} 1 1 1 1}

test emit-trim-infinite {a trim result with an infinite CF side fails emit} -body {
    emit_into emit_infinite $committed [trim_variant trim_infinite {^set cf_side \S+$} {set cf_side Inf}]
} -returnCodes error -match glob -result {*cf_side*}

test emit-trim-negative {a trim result with a CF side below zero fails emit} -body {
    emit_into emit_negative $committed [trim_variant trim_negative {^set cf_side \S+$} {set cf_side -5.93}]
} -returnCodes error -match glob -result {*cf_side*}

test emit-trim-twice {a trim result that sets CF twice, to two values, fails emit} -body {
    emit_into emit_twice $committed [trim_variant trim_twice "" "" "set cf_side 6.5\n"]
} -returnCodes error -match glob -result {*cf_side*}

test emit-solve-infinite {a solve result with an infinite RD length fails emit} -body {
    emit_into emit_solve_infinite [result_file solve_infinite [dict replace $design rd_l Inf] $predictions] none
} -returnCodes error -match glob -result {*rd_l*}

test emit-solve-garbled-name {a garbled size in the solve result fails emit with the name of the size} -body {
    emit_into emit_solve_garbled [result_file solve_garbled [dict replace $design rd_l 0.9O] $predictions] none
} -returnCodes error -match glob -result {*rd_l*}

test emit-trim-other-centres {a trim whose minima sit 5 % from the solve's DECT centre, made for another design, fails emit} -body {
    emit_into emit_other_centres [result_file other_centres [dict replace $design f_dect 2.0e9] $predictions] \
        $committed_trim
} -returnCodes error -match glob -result {*}

test emit-trim-other-design {a trim made for the design of n = 9 fails emit on a solve of n = 4} -body {
    set other [dict replace $design lg [expr {4 * [dict get $design ls]}] n 4]
    emit_into emit_other_design [result_file other_design $other $predictions] $committed_trim
} -returnCodes error -match glob -result {*}

# Least S11 of a sweep

test minimum-known {the parabola vertex is found between samples on either side of the least sample} -body {
    set frequencies [lmap index {0 1 2 3 4 5 6 7 8 9 10} {expr {1.85e9 + $index * 10e6}}]
    lmap vertex {1.9037e9 1.8962e9} {
        set values [lmap f $frequencies {expr {4e-15 * ($f - $vertex) ** 2 - 25.0}}]
        format %.6g [lindex [trim::s11_minimum $frequencies $values] 0]
    }
} -result {1.9037e+09 1.8962e+09}

test minimum-uneven {a sweep of uneven steps still places the minimum on the parabola through its neighbours} -body {
    # y = (f - 2.3)^2 at 1, 2, 4 and 5 has its vertex at 2.3
    set frequencies {1.0 2.0 4.0 5.0}
    set values [lmap f $frequencies {expr {($f - 2.3) ** 2}}]
    format %.4f [lindex [trim::s11_minimum $frequencies $values] 0]
} -result 2.3000

# Centring with stub measurements

# Give fixed minima, whatever the design
proc fixed_measure {minima design step} {
    return $minima
}

# Give minima that move linearly with CF and CX, by slopes of their own, from a start design
proc linear_measure {start base slopes design step} {
    set minima [dict create]
    foreach mode {dect bt} {
        set value [dict get $base $mode]
        foreach {name side} {cf cf_side cx cx_side} {
            set moved [expr {[solve::mim_farads $::kit tt [dict get $design $side]] \
                - [solve::mim_farads $::kit tt [dict get $start $side]]}]
            set value [expr {$value + [dict get $slopes $mode $name] * $moved}]
        }
        dict set minima $mode $value
    }
    return $minima
}

test centre-tolerance {errors of 0.29 % either way pass a 0.3 % tolerance at once, errors of 0.31 % don't} -body {
    lmap {dect bt} {0.9971 1.0 1.0029 1.0 1.0 0.9971 1.0 1.0029 0.9969 1.0 1.0031 1.0 1.0 0.9969 1.0 1.0031} {
        set minima [dict create dect [expr {$dect * 1.9e9}] bt [expr {$bt * 2.4e9}]]
        if {[catch {trim::centre $design $kit $slopes $centres [list fixed_measure $minima] 0 0.003} outcome]} {
            string match "the trim did not converge in 0 steps*" $outcome
        } else {
            dict get $outcome steps
        }
    }
} -result {0 0 0 0 1 1 1 1}

# Give the model's slopes scaled by a factor
proc scaled_slopes {slopes factor} {
    dict map {mode row} $slopes {
        dict map {name slope} $row {expr {$factor * $slope}}
    }
}

set linear_measure [list linear_measure $design [dict create dect [expr {1.03 * 1.9e9}] bt [expr {0.98 * 2.4e9}]] \
    [scaled_slopes $slopes 1.25]]
set linear_needed [dict get [trim::centre $design $kit $slopes $centres $linear_measure 10 0.003] steps]
puts "trim_review: the linear trim from 3 % off needs $linear_needed steps"

test centre-limit {on minima whose slopes are 1.25 times the model's, a limit of the steps needed passes and one short fails} -body {
    set short [catch {trim::centre $design $kit $slopes $centres $linear_measure [expr {$linear_needed - 1}] 0.003} message]
    list [expr {$linear_needed >= 2}] [dict get [trim::centre $design $kit $slopes $centres $linear_measure $linear_needed 0.003] steps] \
        $short [string match "the trim did not converge in [expr {$linear_needed - 1}] steps: the minima sit at *" $message]
} -result [list 1 $linear_needed 1 1]

test centre-ill-conditioned {slopes whose columns agree to 1e-13 fail as slopes that do not move the resonances apart} -body {
    set a [dict get $slopes dect cf]
    set parallel [dict create dect [dict create cf $a cx $a] bt [dict create cf $a cx [expr {$a * (1 + 1e-13)}]]]
    trim::centre $design $kit $parallel $centres [list fixed_measure [dict create dect 1.88e9 bt 2.4e9]] 6 0.003
} -returnCodes error -match glob -result {the model's resonances do not move apart with CF and CX*}

# Gate bias with stub builds and stub figures

# Give gm figures that follow VG along a line
proc gm_figures {lines bench} {
    set mode [string range $bench 3 end]
    lassign [dict get $lines $mode] target slope
    set vg [dict get $::built vg_$mode]
    return [dict create vout_dc 1.2 gm_error_pct [format %.2f [expr {$slope * ($vg - $target)}]]]
}

set start_bias [dict create cf_side 5.93 cx_side 12.15 vg_dect 0.8100 vg_bt 0.7700]

test gate-bias-limit {the secant settles a linear gm in two runs, fails with its figures at a limit of one} -setup {
    proc trim::build {result state} {
        set ::built $state
    }
    proc trim::signoff_figures {bench} {
        gm_figures {dect {0.8230 250.0} bt {0.7630 300.0}} $bench
    }
} -body {
    set settled [trim::gate_bias {} $start_bias 2]
    set short [catch {trim::gate_bias {} $start_bias 1} message]
    list [dict get $settled vg_dect] [dict get $settled vg_bt] $short $message
} -cleanup {
    restore
} -result {0.8230 0.7630 1 {the dect gate bias did not settle in 1 runs: 0.8200 V gives -0.75 %}}

test gate-bias-flat {a gm that does not move with VG fails with the VG and the gm error it reached} -setup {
    proc trim::build {result state} {
        set ::built $state
    }
    proc trim::signoff_figures {bench} {
        return [dict create vout_dc 1.2 gm_error_pct 3.00]
    }
} -body {
    trim::gate_bias {} $start_bias 6
} -cleanup {
    restore
} -returnCodes error -match regexp -result {[0-9]\.[0-9]+ V.*[0-9.]+ %}

# Figures printed by signoff sim

test figures-other-corner {figures of the bench at another corner, or of a bench that starts with its name, are not read} -body {
    trim::figures s11min_dect "s11min_dect ss: s11_min_db=-20.1, f_min_mhz=1899.6, f_min_edge=0\ns11min_dect_wide tt: f_min_mhz=1.0\nNot a sign-off."
} -returnCodes error -match glob -result {signoff sim s11min_dect printed no figures*}

test figures-none {a figure that the run did not print fails with its name} -body {
    trim::figures gm_dect "gm_dect tt: vout_dc=none, gm_error_pct=none"
} -returnCodes error -result {signoff sim gm_dect: unparsed figure 'vout_dc=none'}

# Whole trims on a stub root, with a stub make and a stub LVS, and figures from the model

set stub_root [file join $work stub_root]
foreach name {lna_params.tcl lna_params.spice} {
    file mkdir [file join $stub_root design]
    file copy -force [file join $root design $name] [file join $stub_root design $name]
}
spill [file join $stub_root Makefile] "netlists layout benches/gate_resistance.spice:\n\t@echo stub \$@\n"
set stub_bin [file join $work bin]
spill [file join $stub_bin signoff] "#!/bin/sh\necho \"SIGNOFF PARTIAL lna_top (not signed off): stub of trim_review.test\"\n"
file attributes [file join $stub_bin signoff] -permissions 0755
set planted [dict create extra_gs 60e-15 extra_cxb 45e-15]

# Give the figures of a bench on the design files of the stub root. The gm error follows VG on a line
# through the predicted VG plus an offset. The S11 minima are the model's resonances with planted extras,
# or a fixed factor of the centres when fixed is not empty. Both print to five figures, as signoff sim does.
proc model_figures {planted offset fixed bench} {
    set tcl [params::read_tcl [file join $trim::root design lna_params.tcl]]
    set spice [params::read_spice [file join $trim::root design lna_params.spice]]
    if {[string match gm_* $bench]} {
        set mode [string range $bench 3 end]
        set target [expr {[dict get $::predictions $mode vg] + $offset}]
        return [dict create vout_dc 1.2 gm_error_pct [format %.2f [expr {300.0 * ([dict get $spice vg_$mode] - $target)}]]]
    }
    set mode [string range $bench 7 end]
    if {$fixed ne ""} {
        set minimum [expr {$fixed * [dict get $::centres $mode]}]
    } else {
        set built [dict merge $::design $planted [dict create cf_side [dict get $tcl cf_w] cx_side [dict get $tcl cx_w]]]
        set minimum [dict get [trim::model_measure $::tables $::kit $built 0] $mode]
    }
    return [dict create s11_min_db -25.0 f_min_mhz [format %.5g [expr {$minimum / 1e6}]] f_min_edge 0]
}

test trim-model-whole {a whole trim on the model's minima converges, writes what it built and finds the planted extras} -setup {
    set trim::root $stub_root
    set env(PATH) "$stub_bin:$env(PATH)"
    proc trim::signoff_figures {bench} "model_figures [list $planted 0.015 {}] \$bench"
} -body {
    set out [file join $work whole_trim.tcl]
    trim::main [dict create result $committed out $out limit 6] "trim_review.test whole"
    set trim [emit::read_trim $out]
    set tcl [params::read_tcl [file join $stub_root design lna_params.tcl]]
    set spice [params::read_spice [file join $stub_root design lna_params.spice]]
    list [expr {[dict get $trim steps] < 6}] [expr {[dict get $trim cf_side] == [dict get $tcl cf_w]}] \
        [expr {[dict get $trim cx_side] == [dict get $tcl cx_w]}] [expr {[dict get $trim vg_dect] == [dict get $spice vg_dect]}] \
        [expr {abs([dict get $trim extra_gs] - 60e-15) < 1e-15}] [expr {abs([dict get $trim extra_cxb] - 45e-15) < 1e-15}]
} -cleanup {
    restore
} -result {1 1 1 1 1 1}

test trim-failed-keeps-params {a trim that fails leaves the parameter files as they were before it} -setup {
    foreach name {lna_params.tcl lna_params.spice} {
        file copy -force [file join $root design $name] [file join $stub_root design $name]
    }
    set before [lmap name {lna_params.tcl lna_params.spice} {slurp [file join $stub_root design $name]}]
    set trim::root $stub_root
    set env(PATH) "$stub_bin:$env(PATH)"
    proc trim::signoff_figures {bench} "model_figures [list {} 0.0 1.02] \$bench"
} -body {
    set status [catch {trim::main [dict create result $committed out [file join $work failed_trim.tcl] limit 1] \
        "trim_review.test failed"} message]
    puts "trim_review: the failed trim says: $message"
    set after [lmap name {lna_params.tcl lna_params.spice} {slurp [file join $stub_root design $name]}]
    list $status [string match "the trim did not converge in 1 steps*" $message] \
        [expr {[lindex $after 0] eq [lindex $before 0]}] [expr {[lindex $after 1] eq [lindex $before 1]}]
} -cleanup {
    restore
} -result {1 1 1 1}

# Check-solver

test check-bar-compare {prediction and ngspice figures 15.02 % and 15.01 % apart are misses, largest first, 14.99 % is not} -body {
    set ngspice [dict create dect {gm 0.02 zin_re 50.0 resonance 1.9e9} bt {gm 0.0125 zin_re 60.0 resonance 2.5e9}]
    set predicted [dict create dect [dict create gm [expr {0.02 * 1.1502}] zin_re [expr {50.0 * 0.8499}] \
        resonance [expr {1.9e9 * 1.1499}]] bt [dict create gm [expr {0.0125 * 0.8501}] zin_re 60.0 resonance 2.0e9]]
    lmap row [checksolver::misses [checksolver::compare $predicted $ngspice] 0.15] {
        list [dict get $row mode] [dict get $row figure]
    }
} -result {{bt resonance} {dect gm} {dect zin_re}}

# Give an ASCII raw file of one complex AC plot, from names and rows of values
proc raw_file {name names rows} {
    set lines [list "Title: trim_review.test $name" "Plotname: AC Analysis" "Flags: complex" \
        "No. Variables: [llength $names]" "No. Points: [llength $rows]" "Variables:"]
    set index 0
    foreach variable $names {
        lappend lines "\t$index\t$variable\tunknown"
        incr index
    }
    lappend lines "Values:"
    set point 0
    foreach row $rows {
        lappend lines " $point\t[lindex $row 0]"
        foreach value [lrange $row 1 end] {
            lappend lines "\t$value"
        }
        incr point
    }
    return [spill [file join $::work $name.raw] [join $lines \n]\n]
}

test check-raw-no-current {an impedance sweep without the source current fails with its name} -body {
    checksolver::impedance [raw_file no_current {frequency v(pin)} {{1e9,0 1,0} {2e9,0 1,0}}]
} -returnCodes error -match glob -result {variable i(vin) missing*}

test check-raw-nan-gm {a gm run whose output current is not a number fails with the name of its file} -body {
    checksolver::read_gm [raw_file nan_gm {frequency i(vshort) v(rfin) v(rfsrc)} {{1e8,0 nan,0 0.5,0.1 0.1,0}}]
} -returnCodes error -match glob -result {*nan_gm.raw*}

test check-rising-crossing {the resonance read from Im(Zin) is the rising zero crossing that the solver predicts, not a falling one nearer the centre} -body {
    set rows {{1.0 50 -4} {2.0 50 4} {3.0 50 2} {4.0 50 -2} {5.0 50 -6}}
    dict get [checksolver::read_impedance $rows 3.2] resonance
} -result 1.5

test check-bench-parts {the check-solver deck carries the result's bench parts and sizes, not the committed ones} -body {
    set changed [dict replace $design q_ind 5.0 rd_w 3.0]
    set loaded [checksolver::load_result [result_file bench_parts $changed $predictions]]
    set folder [file join $work bench_parts]
    file mkdir $folder
    checksolver::zin_deck $folder $typical dect [checksolver::mode_overrides $loaded dect] [dict get $loaded predictions dect centre]
    set deck [params::read_spice [file join $folder lna_params.spice]]
    lmap name {q_ind rd_w} {expr {[dict get $deck $name] == [dict get $changed $name]}}
} -result {1 1}

puts "trim_review: running check-solver on the committed design with and without the extraction extras"

test check-extras {two results that differ only in the layout extras, each with the solver's own predictions, agree alike with ngspice} -body {
    set bare [dict replace $design extra_gs 0.0 extra_cxb 0.0]
    set bare_predictions [dict create]
    foreach mode {dect bt} {
        dict set bare_predictions $mode [solve::predict $bare $tables $kit $mode]
    }
    set differences [dict create]
    foreach {name result} [list extras $committed bare [result_file bare $bare $bare_predictions]] {
        set check [checksolver::main [dict create result $result work [file join $work check_$name]] "trim_review.test $name"]
        foreach row [dict get $check rows] {
            dict set differences $name [dict get $row mode] [dict get $row figure] [dict get $row difference]
        }
    }
    set apart {}
    foreach mode {dect bt} {
        foreach figure {zin_re resonance} {
            set gap [expr {abs([dict get $differences extras $mode $figure] - [dict get $differences bare $mode $figure])}]
            puts [format "trim_review: %s %s differs by %+.1f %% with the extras and %+.1f %% without" $mode $figure \
                [expr {100 * [dict get $differences extras $mode $figure]}] [expr {100 * [dict get $differences bare $mode $figure]}]]
            lappend apart [expr {$gap < 0.01}]
        }
    }
    set apart
} -result {1 1 1 1}

cleanupTests

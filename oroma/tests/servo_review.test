# Review cases of oroma servo and check-servo

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
foreach library {spice limits characterise mismatch table params network passives solve noisesim swing study check_solver emit trim servo opamp} {
    source [file join $root oroma lib $library.tcl]
}
source [file join $root benches gate_resistance.tcl]
set work [file join $root build tests servo_review]
file delete -force $work
file mkdir $work

# Write a whole file
proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Give the record of one attempt of a study
proc attempt {study label} {
    foreach record [dict get $study records] {
        if {[dict get $record label] eq $label} {
            return $record
        }
    }
    error "the servo result has no attempt $label"
}

# Give a synthetic attempt for the pick, every limit met unless changed
proc candidate {label predicted args} {
    set record [dict create label $label mc_ok 1 supply_ok 1 spread_ok 1 spread {-2.0 2.0} \
        predicted [dict create dect $predicted bt $predicted] sampled [dict create dect $predicted bt $predicted] \
        rf [list [dict create mode dect nf_core 3.90 share 0.05] [dict create mode bt nf_core 3.80 share 0.03]]]
    foreach {key value} $args {
        dict set record {*}$key $value
    }
    return $record
}

# Give the label that the pick takes, judging each candidate's noise from its RF rows as servo::record does
proc picked {args} {
    set records [lmap record $args {dict set record nf_ok [servo::nf_ok [dict get $record rf] [dict get $::ctx rows]]}]
    return [lindex [servo::pick $records] 0]
}

# Give a synthetic record for check-servo with a budget and a sampled sigma in each mode
proc checked {label budget sampled {samples 40}} {
    set record [dict create label $label]
    foreach mode {dect bt} {
        dict set record budget $mode sigma_core $budget
        dict set record mc $mode [dict create sigma $sampled samples $samples mean 0.0]
    }
    return $record
}

# Write a study result that check-servo reads
proc study_file {name records} {
    set path [file join $::work $name.tcl]
    servo::write_result [dict create records $records pick "" replica_passed {}] $path "servo_review.test $name"
    return $path
}

# Load the servo result of the current tree; the cases that need it fail when it is missing
puts "servo_review: reading build/oroma/servo/servo.tcl"
if {[catch {servo::read_result build/oroma/servo/servo.tcl} study]} {
    puts "servo_review: $study"
    set study_error $study
    set study {}
} else {
    set study_error ""
}
proc need_study {} {
    if {$::study_error ne ""} {
        error "no servo result to review: $::study_error"
    }
    return $::study
}

# Load the study's context, making the solve result in a folder of its own when it is missing
puts "servo_review: loading the servo context"
set result_path build/oroma/solve/lna.tcl
if {![file exists $result_path]} {
    set result_path [file join $work solve lna.tcl]
    puts "servo_review: no solve result, making one in [file dirname $result_path]"
    exec [info nameofexecutable] oroma/oroma.tcl solve --out $result_path --work [file join $work solve] --doc "" >@ stdout 2>@ stderr
}
set ctx [servo::context $result_path [file join $work context]]

# Statistics and the Monte Carlo judgement

test review-statistics-known {passes: mean, sample sigma and mean +- 3 sigma of 1 to 5} -body {
    set figures [servo::statistics {1 2 3 4 5}]
    list [dict get $figures samples] [format %.4f [dict get $figures mean]] [format %.4f [dict get $figures sigma]] \
        [format %.4f [dict get $figures high]] [format %.4f [dict get $figures low]]
} -result {5 3.0000 1.5811 7.7434 -1.7434}

test review-mc-figure-known {passes: |mean| + 3 sqrt(sigma^2 + offset^2) of -1, 1.2 and 0.9 is 5.5} -body {
    format %.4f [servo::mc_figure -1.0 1.2 0.9]
} -result 5.5000

# Passes: an infinite sample gets past the number check, but Tcl stops the NaN that sigma
# would take, so the statistics fail rather than hand a NaN to the row judgement.
test review-statistics-infinite {passes: an infinite mismatch sample fails the statistics} -body {
    servo::statistics {1.0 2.0 Inf}
} -returnCodes error -match glob -result *

# Found failing: the offset sigma handed to the op-amp came from the budget alone, while the row is
# also judged from the samples. Attempt 3 left 1.95 mV, which put its Bluetooth figure from the
# samples at 5.35 %, past the 5 % row the same study applies. servo::offset_room now takes the
# tighter of budget and samples. The attempt read is the one picked, or the one taken forward
# when none is picked, since that is the attempt whose offset room the page hands on.
test review-offset-room-samples {the offset the pick leaves for the op-amp keeps both rows within 5 % by the samples too} -body {
    set study [need_study]
    set label [expr {[dict get $study pick] ne "" ? [dict get $study pick] : [dict get $study forward]}]
    set picked [attempt $study $label]
    set room [expr {min([dict get $picked room dect], [dict get $picked room bt])}]
    set over {}
    foreach mode {dect bt} {
        foreach term [dict get $picked budget $mode terms] {
            if {[dict get $term key] eq "vos"} {
                set sensitivity [expr {abs([dict get $term sensitivity])}]
            }
        }
        set figure [servo::mc_figure [dict get $picked mc $mode mean] [dict get $picked mc $mode sigma] \
            [expr {$room * $sensitivity}]]
        if {$figure > $servo::mc_bar} {
            lappend over [format "%s %.2f %% at %.2f mV" $mode $figure $room]
        }
    }
    set over
} -result {}

# check-servo

test review-check-edges {passes: ratios of exactly 1.5 and 1/1.5 are inside, a hair past either is outside} -body {
    set records [list [checked a 1.5 1.0] [checked b 1.0 1.5] [checked c [expr {1.5 * (1 + 1e-6)}] 1.0] \
        [checked d 1.0 [expr {1.5 * (1 + 1e-6)}]]]
    lmap row [servo::check_budget $records 1.5] {dict get $row ok}
} -result {1 1 1 1 0 0 0 0}

test review-check-garbled {passes: a garbled and a missing sampled sigma both fail} -body {
    set garbled [checked a 1.0 1.0]
    dict set garbled mc bt sigma 1.0x
    set missing [checked b 1.0 1.0]
    dict unset missing mc
    list [catch {servo::check_budget [list $garbled] 1.5}] [catch {servo::check_budget [list $missing] 1.5}]
} -result {1 1}

test review-read-garbled {passes: a result cut short inside a record fails to read} -body {
    set path [study_file cut_short [list [checked 1 1.0 1.0]]]
    set text [slurp $path]
    spill $path [string range $text 0 end-20]
    servo::read_result $path
} -returnCodes error -match glob -result *

# Found failing: check-servo passed a result that lost attempt 3, although it must hold every
# attempt of the study (1, 2a, 2b and 3). check_main now asks for every label.
test review-check-missing-attempt {check-servo fails a result without its third attempt} -body {
    set path [study_file missing_attempt [list [checked 1 1.0 1.0] [checked 2a 1.0 1.0] [checked 2b 1.0 1.0]]]
    servo::check_main [dict create study $path]
} -returnCodes error -match glob -result *

# Found failing: check-servo took a sampled sigma from 3 samples as a 40-sample run.
# check_budget now asks for 40 samples.
test review-check-few-samples {check-servo fails an attempt whose Monte Carlo holds 3 samples, not 40} -body {
    set records [list [checked 1 1.0 1.0] [checked 2a 1.0 1.0] [checked 2b 1.0 1.0] [checked 3 1.0 1.0 3]]
    servo::check_main [dict create study [study_file few_samples $records]]
} -returnCodes error -match glob -result *

# The pick

# Found failing: the pick took the attempt with an ideal corner spread outside the +-5 % gm rows,
# because it looked at the Monte Carlo and supply rows only (the study picked attempt 3 at -6.05 %).
# servo::pick now returns the pick and, apart, the attempt taken forward; the case reads the pick.
test review-pick-spread {the pick passes over an attempt whose ideal corner spread leaves the gm rows} -body {
    picked [candidate outside 4.0 spread_ok 0 spread {-6.05 5.29}] [candidate inside 4.5]
} -result inside

# Found failing: the pick ignored the noise figure row. Attempt 1's core put nf_dect at ss at 4.10 dB
# against the 4 dB row, and such an attempt would still have been picked on its Monte Carlo figure.
# servo::record now judges the RF rows with servo::nf_ok, which the helper picked calls too.
test review-pick-noise {the pick passes over an attempt whose core breaks nf_dect (4 dB) at ss} -body {
    set noisy [candidate noisy 4.0]
    dict set noisy rf [list [dict create mode dect nf_core 4.10 share 0.117] [dict create mode bt nf_core 3.91 share 0.067]]
    picked $noisy [candidate quiet 4.5]
} -result quiet

# Core model against the decks

# Fails: the replica core's model misses the deck by 1.5 % (DECT) and 1.3 % (Bluetooth) at ff,
# -40 C, outside the 1 % that the plan asks of the predicted gm. It is a listed miss in tests/misses.
test review-model-deck-corners {the model gm of every attempt is within 1 % of its deck at the corners of the limits file} -body {
    set study [need_study]
    set misses {}
    foreach record [dict get $study records] {
        foreach model [dict get $record model] {
            set corner [dict get $model corner]
            foreach row [dict get $record grid] {
                if {[dict get $row corner] eq $corner && [dict get $row mode] eq [dict get $model mode] && [dict get $row vos] == 0 \
                        && [dict get $row temp] == [dict get $ctx corners $corner temp]} {
                    set gap [expr {100.0 * ((1 + [dict get $row error] / 100.0) / (1 + [dict get $model error] / 100.0) - 1)}]
                    if {abs($gap) > 1.0} {
                        lappend misses [format "%s %s %s %+.2f %%" [dict get $record label] $corner [dict get $model mode] $gap]
                    }
                }
            }
        }
    }
    set misses
} -result {}

test review-mode-ratio {passes: the decks at tt, 27 C keep the mode ratio within 0.5 % of (1.9/2.4)^2} -body {
    set study [need_study]
    set off {}
    foreach record [dict get $study records] {
        set gm [dict create]
        foreach row [dict get $record grid] {
            if {[dict get $row corner] eq "tt" && [dict get $row temp] == 27 && [dict get $row vos] == 0} {
                dict set gm [dict get $row mode] [dict get $row gm_bench]
            }
        }
        set ratio [expr {[dict get $gm bt] / [dict get $gm dect]}]
        if {abs($ratio / (1.9 / 2.4) ** 2 - 1) > 0.005} {
            lappend off [format "%s %.4f" [dict get $record label] $ratio]
        }
    }
    set off
} -result {}

test review-offset-deck {passes: the budget's offset sensitivity is within a factor of 2 of the 5 mV deck run, same sign} -body {
    set study [need_study]
    set off {}
    foreach record [dict get $study records] {
        foreach mode {dect bt} {
            foreach term [dict get $record budget $mode terms] {
                if {[dict get $term key] eq "vos"} {
                    set ratio [expr {[dict get $term sensitivity] / [dict get $record offset $mode]}]
                }
            }
            if {!($ratio >= 0.5 && $ratio <= 2.0)} {
                lappend off [format "%s %s %.3f" [dict get $record label] $mode $ratio]
            }
        }
    }
    set off
} -result {}

# Found failing (minor): a copy whose op-amp never closed the loop (gate line clamped 0.15 V from
# where it must sit, sensed nodes 0.5 V apart) came back as a gm reading instead of an error.
# run_cores now checks the residue and the gate line of every copy.
test review-loop-settled {a core deck whose op-amp stays clamped must fail, not give a gm} -body {
    set study [need_study]
    set sizing [dict get [attempt $study 2b] sizing]
    set vg [dict get [servo::dc $ctx $sizing tt bt 1.8] vg]
    servo::run_cores $ctx $sizing [file join $work unsettled] [dict get $ctx corners tt] 27 [list [list bt 0 [expr {$vg + 0.4}]]]
} -returnCodes error -match glob -result *

# References and switches

test review-switch-share {passes: each MODE switch is below 1 % of its reference at ss and counted in it} -body {
    set study [need_study]
    set off {}
    foreach record [dict get $study records] {
        set sizing [dict get $record sizing]
        foreach mode {dect bt} {
            set ron [dict get $sizing ron ss $mode]
            set rref [dict get $sizing rref_$mode]
            set op [servo::dc $ctx $sizing ss $mode [dict get $ctx corners ss vdd]]
            if {$ron >= 0.01 * $rref || abs([dict get $op rb] - $rref - $ron) > 1e-9} {
                lappend off [format "%s %s %.3f of %.1f ohm" [dict get $record label] $mode $ron $rref]
            }
        }
    }
    set off
} -result {}

test review-body-effect {passes: leaving out branch B's body effect moves both references by more than 5 %} -body {
    set study [need_study]
    set sizing [dict get [attempt $study 2b] sizing]
    set flat $sizing
    foreach corner [dict keys [dict get $ctx corners]] {
        foreach mode {dect bt} {
            dict set flat body $corner $mode {{0.0 0.0} {0.8 0.0}}
        }
    }
    set flat [servo::set_references $ctx $flat]
    lmap mode {dect bt} {
        expr {abs([dict get $flat rref_$mode] / [dict get $sizing rref_$mode] - 1) > 0.05}
    }
} -result {1 1}

# Found failing: the noise and load at RFSRC left out the idle reference path, which the plan counts.
# In DECT mode the idle RREF_BT and its off switch hang on RFSRC, yet doubling RREF_BT and
# shrinking its switch to one finger left the DECT row unchanged. servo::rf now adds the idle path;
# it takes the context by name.
test review-rf-idle-path {the DECT load and noise at RFSRC depend on the idle Bluetooth reference path} -body {
    set study [need_study]
    set sizing [dict get [attempt $study 2b] sizing]
    set changed $sizing
    dict set changed rref_bt [expr {2 * [dict get $sizing rref_bt]}]
    dict set changed sw_bt_w $servo::switch_finger
    dict set changed sw_bt_nf 1
    set before [lindex [servo::rf ctx $sizing] 0]
    set after [lindex [servo::rf ctx $changed] 0]
    list [dict get $before mode] [expr {abs([dict get $after load_re] / [dict get $before load_re] - 1) > 1e-3 \
        || abs([dict get $after share] / [dict get $before share] - 1) > 1e-3}]
} -result {dect 1}

# Supply

test review-supply-legs {passes: every supply row sums its legs, with 2 I0/N branches (replica) and I0/M (direct)} -body {
    set study [need_study]
    set off {}
    foreach record [dict get $study records] {
        set sizing [dict get $record sizing]
        foreach row [dict get $record supply] {
            set sum [expr {[dict get $row m0] + [dict get $row branches] + [dict get $row startup] + [dict get $row opamp] + [dict get $row bias]}]
            set branches [expr {[dict get $sizing core] eq "replica" ? 2.0 * [dict get $row m0] / [dict get $sizing n] \
                : [dict get $row m0] / [dict get $sizing m]}]
            if {abs($sum - [dict get $row total]) > 1e-9 || abs($branches - [dict get $row branches]) > 1e-9 \
                    || [dict get $row opamp] < 0.1 - 1e-12 || [dict get $row startup] <= 0} {
                lappend off "[dict get $record label] [dict get $row corner] [dict get $row mode]"
            }
        }
    }
    set off
} -result {}

test review-supply-edges {passes: the worst supply row is the least margin in either order, and -1 uA breaks the row} -body {
    set inside [dict create corner ss mode bt margin 0.001]
    set past [dict create corner ff mode dect margin -0.001]
    set easy [dict create corner tt mode dect margin 1.5]
    list [dict get [servo::worst_supply [list $easy $inside]] corner] [dict get [servo::worst_supply [list $inside $easy]] corner] \
        [dict get [servo::worst_supply [list $inside $past $easy]] corner] [dict get [servo::worst_supply [list $past $inside]] corner] \
        [expr {[dict get [servo::worst_supply [list $easy $inside]] margin] >= 0}] \
        [expr {[dict get [servo::worst_supply [list $easy $past]] margin] >= 0}]
} -result {ss ss ff ff 1 0}

test review-largest-orders {passes: the largest term is picked in both orders, and the offset is skipped where asked} -body {
    set small [dict create key dB name small term 0.5]
    set big [dict create key eRD name big term 2.0]
    set offset [dict create key vos name offset term 3.0]
    list [dict get [servo::largest [list $small $big]] name] [dict get [servo::largest [list $big $small]] name] \
        [dict get [servo::largest [list $offset $small $big] {vos}] name] [dict get [servo::largest [list $big $offset]] name]
} -result {big big big offset}

# Records and the page

# Found failing (minor): attempt 3 said RD and its replica take four times the area, but four units
# at the same resistance each need a unit about 8.7 times as long, so the area is about 35 times.
# The page now gives the ratio from the sizing as a number, which the case reads from the
# attempt's lines and compares with the sizing.
test review-cut-area {the area that attempt 3's page lines name matches its sizing within 25 %} -body {
    set study [need_study]
    set third [attempt $study 3]
    set from [attempt $study [dict get $third from]]
    set area {{sizing} {expr {[dict get $sizing rd_units] * [dict get $sizing rd_w] * [dict get $sizing rd_l]}}}
    set actual [expr {[apply $area [dict get $third sizing]] / [apply $area [dict get $from sizing]]}]
    if {![regexp {([0-9.]+) times the area} [join [servo::record_lines $ctx $third] \n] -> claimed]} {
        return "no area in the reason"
    }
    expr {abs($actual / $claimed - 1) < 0.25 ? "matches" : [format "claimed %s, sizing gives %.1f" $claimed $actual]}
} -result matches

# Found failing (minor): doc/servo_study.md was not what the current code writes from the result
# file; it lacked the sensed-node range at each corner and the note on what the noise share counts.
test review-doc-current {doc/servo_study.md is the page that the code writes from build/oroma/servo/servo.tcl} -body {
    set study [need_study]
    set lines [servo::markdown $ctx $study commit "tclsh oroma/oroma.tcl servo"]
    set page [split [string trimright [slurp doc/servo_study.md] \n] \n]
    set written [lrange $lines 1 end]
    set committed [lrange $page 1 end]
    set first {}
    for {set index 0} {$index < max([llength $written], [llength $committed])} {incr index} {
        if {[lindex $written $index] ne [lindex $committed $index]} {
            set first "line [expr {$index + 2}]: [lindex $committed $index]"
            break
        }
    }
    set first
} -result {}

cleanupTests

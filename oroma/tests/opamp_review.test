# Review cases of the servo op-amp

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
foreach library {spice limits characterise mismatch table params network passives solve noisesim swing study check_solver emit trim servo opamp} {
    source [file join $root oroma lib $library.tcl]
}
set work [file join $root build tests opamp_review]
file delete -force $work
file mkdir $work

# Load the servo result and its context, which the cases that need them fail without
puts "opamp_review: reading build/oroma/servo/servo.tcl"
set study_error ""
if {[catch {servo::read_result build/oroma/servo/servo.tcl} study]} {
    set study_error $study
} elseif {![dict exists $study opamp]} {
    set study_error "build/oroma/servo/servo.tcl holds no op-amp"
}
if {$study_error ne ""} {
    puts "opamp_review: $study_error"
}
puts "opamp_review: loading the servo context"
set ctx [servo::context build/oroma/solve/lna.tcl [file join $work context]]

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc need_study {} {
    if {$::study_error ne ""} {
        error "no op-amp result to review: $::study_error"
    }
    return $::study
}

# Give the candidate taken forward, its record and its loop part at one corner and mode
proc taken {} {
    return [opamp::taken [dict get [need_study] opamp]]
}

proc record {} {
    set label [dict get [need_study] opamp label]
    foreach record [dict get [need_study] records] {
        if {[dict get $record label] eq $label} {
            return $record
        }
    }
    error "the servo result has no attempt $label"
}

proc part {corner mode {temp ""}} {
    if {$temp eq ""} {
        set temp [dict get $::ctx corners $corner temp]
    }
    foreach part [dict get [need_study] opamp parts] {
        if {[dict get $part corner] eq $corner && [dict get $part mode] eq $mode && [dict get $part temp] == $temp} {
            return $part
        }
    }
    error "no loop part at $corner, $temp C in $mode mode"
}

# Give the offset rows' gm sensitivity to the op-amp offset, % per mV, by mode
proc sensitivity {mode} {
    foreach term [dict get [record] budget $mode terms] {
        if {[dict get $term key] eq "vos"} {
            return [dict get $term sensitivity]
        }
    }
    error "the budget in $mode mode has no offset term"
}

# Give a corner of the limits file at another temperature and supply
proc corner_at {name temp vdd} {
    return [dict merge [dict get $::ctx corners $name] [dict create name $name temp $temp vdd $vdd]]
}

# Complex arithmetic on {re im} pairs
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# Give the core lines of the record at a corner without the ideal op-amp, the probe and, unless kept, the 1 nF AC short
proc bare_core {mode vg {keep_short 0}} {
    set core [servo::core_lines $::ctx [dict get [record] sizing] $mode 0 0 $vg]
    set lines {}
    foreach line [dict get $core lines] {
        if {[regexp {^(BOP_|RPOLE_|CPOLE_|\.nodeset|VAC_|VOS_)} $line] || (!$keep_short && [regexp {^COUT_} $line])} {
            continue
        }
        lappend lines $line
    }
    return [dict create lines $lines plus [dict get $core plus] minus [dict get $core minus]]
}

# Give the gate line's network behind VG: RB, the off-block DC block and source, and CVG
proc gate_network {cvg} {
    set design [dict get $::ctx design]
    return [list "XRB vg_0 g0_0 0 sky130_fd_pr__res_high_po w=[dict get $design rb_w] l=[dict get $design rb_l]" \
        "CIN g0_0 pin [dict get $design cin]" "RSRC pin 0 [dict get $design source_ohms]" "CVG vg_0 0 $cvg"]
}

# Run the op-amp with INP at a sensed node and OUT held at VG by a shifted feedback, and give its .op
proc held {corner sense vg folder} {
    set vdd [dict get $corner vdd]
    set lines [passives::corner_lines $corner "op-amp at the loop's point"]
    lappend lines {*}[opamp::subcircuit [dict get [taken] sizes]] "VDD vdd 0 $vdd" "VINP inp 0 $sense" \
        "XOP inp inn o vdd 0 servo_opamp" "VSHIFT shift 0 [expr {$sense - $vg}]" "EL inn shift o 0 1" \
        ".control" "set filetype=ascii" "op" "write held.raw all" ".endc" ".end"
    spice::prepare $folder
    spice::run $folder [join $lines \n] held
    return [passives::point [file join $folder held.raw]]
}

# Give the whole loop's return ratio at one corner, mode, temperature and supply, with the op-amp as sized,
# by voltage and current injection at VG (Middlebrook's general method).
# The plain .op of this loop lands on a latched state at tt, so the DC point is set by a pinned gate line
# (1e9 H to the ideal-op-amp VG) and a DC-only servo in series with INN that holds OUT there (1 Gohm, 1 F);
# both are open or idle above 1 Hz. At ff, -40 C, where the plain .op converges, both decks agree.
proc whole_loop {corner mode {keep_short 0}} {
    set name [dict get $corner name]
    set temp [dict get $corner temp]
    set vdd [dict get $corner vdd]
    set tag ${name}_[string map {- m . p} "${temp}_${vdd}"]_${mode}_$keep_short
    set sizing [dict get [record] sizing]
    set part [part $name $mode [expr {$temp in {-40 27 85} ? $temp : ""}]]
    set closed [lindex [servo::run_cores $::ctx $sizing [file join $::work closed_$tag] $corner $temp \
        [list [list $mode 0 [dict get $part vg]]]] 0]
    set vg [dict get $closed vg]

    # Seed the op-amp's nodes from its run at the loop's point
    set point [held $corner [dict get $closed sense_a] $vg [file join $::work held_$tag]]
    set nodesets [list "v(vg_0)=$vg"]
    dict for {node value} $point {
        if {[regexp {^v\((xop\.[^)]+)\)$} $node -> inner]} {
            lappend nodesets "v($inner)=$value"
        }
    }

    set core [bare_core $mode $vg $keep_short]
    set runs {}
    foreach inject {v i} {
        set lines [list "* whole loop at $name, $temp C, $vdd V, $mode mode, $inject injection" {*}[spice::corner_models $corner] \
            ".temp $temp" "VDD vdd 0 $vdd" "VCAS vcas 0 [servo::vcas_value $::ctx $vdd]" {*}[dict get $core lines] \
            {*}[opamp::subcircuit [dict get [taken] sizes]] "XOP [dict get $core plus] inn o vdd 0 servo_opamp" \
            "VINJ vg_0 j dc 0 ac [expr {$inject eq "v" ? 1 : 0}]" "IINJ 0 vg_0 dc 0 ac [expr {$inject eq "i" ? 1 : 0}]" \
            "CAC j o 1e-3" "LDC vg_0 vfix 1e9" "VFIX vfix 0 dc $vg" \
            "EOFF inn [dict get $core minus] lp 0 1" "EERR err 0 o vfix 1" "RLP err lp 1e9" "CLP lp 0 1" \
            {*}[gate_network [dict get $part cvg]] ".nodeset [join $nodesets]" \
            ".control" "set filetype=ascii" "ac dec 20 1 1g" "write ac.raw v(vg_0) i(vinj)" ".endc" ".end"]
        set folder [file join $::work loop_${tag}_$inject]
        spice::prepare $folder
        spice::run $folder [join $lines \n] loop
        dict set runs $inject [dict get [spice::read_raw [file join $folder ac.raw]] points]
    }

    # Solve the driver's gain and output impedance and the load from the two runs
    set samples {}
    foreach voltage [dict get $runs v] current [dict get $runs i] {
        lassign $voltage frequency vg_v i_v
        lassign $current - vg_i
        set load [cdiv $vg_v [list [expr {-[lindex $i_v 0]}] [expr {-[lindex $i_v 1]}]]]
        set source [cdiv $vg_i $vg_v]
        set gain [cadd [cadd {1 0} [cdiv $source $load]] [cmul {-1 0} [cdiv {1 0} $vg_v]]]
        set ratio [cmul {-1 0} [cdiv [cmul $gain $load] [cadd $load $source]]]
        lappend samples [list [lindex $frequency 0] {*}$ratio]
    }
    lassign [opamp::open_loop $samples] gain_db crossing pm
    return [dict create gain_db $gain_db crossing $crossing pm $pm]
}

# Give the whole loop at every process, supply and temperature in both modes, run once
proc every_loop {} {
    if {![info exists ::every_loop]} {
        set ::every_loop {}
        foreach name {tt ss ff} {
            foreach vdd {1.62 1.8 1.98} {
                foreach temp {-40 27 85} {
                    foreach mode {dect bt} {
                        puts "opamp_review: whole loop at $name, $vdd V, $temp C, $mode mode"
                        lappend ::every_loop [dict merge [whole_loop [corner_at $name $temp $vdd] $mode] \
                            [dict create corner $name vdd $vdd temp $temp mode $mode]]
                    }
                }
            }
        }
    }
    return $::every_loop
}

# Give the loop's gate line, sensed nodes and supply current over time after VG is held and released at 10 us
proc released {name mode hold} {
    set corner [dict get $::ctx corners $name]
    set vdd [dict get $corner vdd]
    set part [part $name $mode]
    set core [bare_core $mode [dict get $part vg] 0]
    set lines [list "* gate line released from $hold V at $name, $mode mode" {*}[spice::corner_models $corner] \
        ".temp [dict get $corner temp]" "VDD vdd 0 $vdd" "VCAS vcas 0 [servo::vcas_value $::ctx $vdd]" {*}[dict get $core lines] \
        {*}[opamp::subcircuit [dict get [taken] sizes]] "XOP [dict get $core plus] [dict get $core minus] vg_0 vdd 0 servo_opamp" \
        {*}[gate_network [dict get $part cvg]] \
        "VHOLD hold 0 $hold" "BHOLD vg_0 hold I = (V(vg_0) - V(hold)) * (time < 10u ? 10 : 1e-13)" \
        ".control" "set filetype=ascii" "tran 0.5u 1m" \
        "write tran.raw v(vg_0) v([dict get $core plus]) v([dict get $core minus]) i(vdd)" ".endc" ".end"]
    set folder [file join $::work released_${name}_$mode]
    spice::prepare $folder
    spice::run $folder [join $lines \n] released
    set points [dict get [spice::read_raw [file join $folder tran.raw]] points]
    lassign [lindex $points end] time vg plus minus current
    return [dict create vg $vg plus $plus minus $minus current [expr {-$current}] expected [dict get $part vg]]
}

# The whole loop against the product of op-amp and loop part

# Passes: a whole-loop ngspice run with the sized op-amp (both injections at VG) agrees with the page's
# loop margins within 2 degrees and 15 % in crossing. As first written the page gave the product of the
# open-loop op-amp and the loop part at the six corner and mode runs, and agreed within 0.8 degrees; the
# page now runs the whole loop broken at the op-amp's output at each process and temperature, and the
# case runs each of those, without the 1 nF AC short that lna_top lacks (review-loop-part-short).
test review-loop-whole {passes: the page's loop margins agree with a whole-loop run within 2 degrees and 15 % in crossing} -body {
    set off {}
    foreach loop [dict get [taken] loops] {
        set name [dict get $loop corner]
        set whole [whole_loop [dict merge [dict get $ctx corners $name] [dict create name $name temp [dict get $loop temp]]] [dict get $loop mode]]
        puts [format "opamp_review: %s %s margin %.1f on the page, %.1f whole; crossing %.1f and %.1f kHz" $name \
            [dict get $loop mode] [dict get $loop pm] [dict get $whole pm] [expr {[dict get $loop crossing] / 1e3}] \
            [expr {[dict get $whole crossing] / 1e3}]]
        if {abs([dict get $whole pm] - [dict get $loop pm]) > 2.0 || abs([dict get $whole crossing] / [dict get $loop crossing] - 1) > 0.15} {
            lappend off [format "%s %s %.1f against %.1f degrees" $name [dict get $loop mode] [dict get $whole pm] [dict get $loop pm]]
        }
    }
    set off
} -result {}

# Passes: the whole loop keeps 60 degrees at every process, supply (1.62, 1.8, 1.98 V) and temperature in
# both modes. As first written, with the AC short, the least was 69.9 degrees at ff, 1.98 V, 85 C in
# DECT mode; the case now runs the loop without it.
test review-loop-crossings {passes: the whole loop keeps 60 degrees at every process, supply and temperature, both modes} -body {
    set least [opamp::worst [every_loop] pm]
    puts [format "opamp_review: least margin %.1f degrees at %s, %s V, %s C, %s mode, crossing %.1f kHz" [dict get $least pm] \
        [dict get $least corner] [dict get $least vdd] [dict get $least temp] [dict get $least mode] [expr {[dict get $least crossing] / 1e3}]]
    expr {[dict get $least pm] >= $opamp::pm_bar}
} -result 1

# Found failing (moderate): the worst-case pick looked at the three corners of the limits file, each at one
# temperature and its own supply, while the plan asks for every corner and crossing. The page's least
# margin was 76.2 degrees (tt, DECT); over the crossings it was 69.9 degrees (ff, 1.98 V, 85 C, DECT).
# oroma servo now runs the whole loop at each process and temperature, each at the process's supply; the
# case still takes the three supplies.
test review-loop-worst-pick {the least margin the study reports is within 2 degrees of the least over every process, supply and temperature} -body {
    set page [dict get [opamp::worst [dict get [taken] loops] pm] pm]
    set least [opamp::worst [every_loop] pm]
    if {$page - [dict get $least pm] > 2.0} {
        return [format "page %.1f degrees, least %.1f at %s, %s V, %s C, %s mode" $page [dict get $least pm] \
            [dict get $least corner] [dict get $least vdd] [dict get $least temp] [dict get $least mode]]
    }
    return within
} -result within

# Found failing (moderate); the page now gives the range of crossings its whole-loop runs read, and the
# case holds every loop of its own runs to the highest of them. As first written:
# the page says the loop crosses at most at the crossing the gain-bandwidth was set for
# (25.1 kHz), but the gain-bandwidth is set from the tables at tt only, and the op-amp's unity-gain
# frequency runs from 5.5 to 19 kHz over the corners. The page's own loop table crosses at 33.6 kHz (ff,
# DECT) and the whole loop at 41.6 kHz (ff, 1.98 V, 27 C). The nfet-pair sizing missed its 60 degrees
# for the same reason (42.3 kHz at ff against a 35.5 kHz reach).
test review-crossing-claim {every loop crosses at or below the highest crossing the page states, within 10 %} -body {
    set stated [dict get [opamp::worst [dict get [taken] loops] crossing 1] crossing]
    set over [lmap loop [concat [dict get [taken] loops] [every_loop]] {
        expr {[dict get $loop crossing] > 1.1 * $stated ? $loop : [continue]}
    }]
    if {[llength $over] > 0} {
        set highest [opamp::worst $over crossing 1]
        return [format "stated %.1f kHz; %d loops above it, the highest %.1f kHz at %s%s in %s mode" [expr {$stated / 1e3}] \
            [llength $over] [expr {[dict get $highest crossing] / 1e3}] [dict get $highest corner] \
            [expr {[dict exists $highest vdd] ? ", [dict get $highest vdd] V, [dict get $highest temp] C" : ""}] [dict get $highest mode]]
    }
    return within
} -result within

# The loop part

# Found failing (minor, on the safe side); opamp::loop_part and opamp::loop_whole now leave the short out.
# As first written: the loop part keeps the gm bench's 1 nF AC short on RFOUT (COUT_0), which
# lna_top does not have (RFOUT drives 100 fF). With RD near 195 ohm it adds a pole near 0.8 MHz, next to the
# RB and DC block pole the page names as the cause of the phase turn. Without it the 10-degree reach at tt
# in DECT mode doubles (31.6 to 63.1 kHz) and the whole loop gains 4 to 5 degrees, so the gain-bandwidth
# is set at half what the loop allows.
test review-loop-part-short {the loop part's 10-degree reach at tt in DECT mode moves by less than 10 % without the 1 nF AC short} -body {
    set folder [file join $work part_tt_dect]
    set part [opamp::loop_part $ctx [dict get [record] sizing] tt dect $folder]
    set deck [split [slurp [file join $folder loop.sp]] \n]
    set bare [file join $work part_tt_dect_bare]
    spice::prepare $bare
    spice::run $bare [join [lmap line $deck {expr {[string match COUT_* $line] ? [continue] : $line}}] \n] loop
    set samples [lmap point [dict get [spice::read_raw [file join $bare loop.raw]] points] {
        list [lindex $point 0 0] {*}[lindex $point 1]
    }]
    set with [lindex [opamp::loop_reach $part $opamp::loop_lag] 1]
    set without [lindex [opamp::loop_reach [dict create samples $samples] $opamp::loop_lag] 1]
    set short [dict get [whole_loop [dict merge [dict get $ctx corners tt] {name tt}] dect 1] pm]
    set open [dict get [whole_loop [dict merge [dict get $ctx corners tt] {name tt}] dect 0] pm]
    if {abs($without / $with - 1) > 0.1} {
        return [format "reach %.1f kHz with the short, %.1f kHz without; whole loop %.1f and %.1f degrees" \
            [expr {$with / 1e3}] [expr {$without / 1e3}] $short $open]
    }
    return within
} -result within

# Fails (minor): the page's "Loop gain at DC" was read at 1 Hz, the loop part's first frequency, where the
# op-amp has already passed its dominant pole (about 0.9 Hz at tt), so the column read 2.0 to 5.4 dB low
# (85.7 dB against 89.3 dB at tt in DECT mode). The page now reads the whole loop at 0.01 Hz, which stands
# 0.6 to 2.2 dB above the op-amp's gain plus the loop part's: the op-amp's gain is read with OUT at
# 0.8 VDD, while in the loop OUT sits at VG. It is a listed miss in tests/misses.
test review-loop-gain-dc {the page's loop gain at DC is the op-amp's DC gain plus the loop part's, within 0.5 dB} -body {
    set off {}
    foreach loop [dict get [taken] loops] {
        set name [dict get $loop corner]
        foreach row [dict get [taken] rows] {
            if {[dict get $row corner] eq $name && [dict get $row temp] == [dict get $loop temp]} {
                set opamp_db [dict get $row gain_db]
            }
        }
        set part_db [expr {20 * log10([lindex [opamp::loop_reach [part $name [dict get $loop mode] [dict get $loop temp]] $opamp::loop_lag] 0])}]
        if {abs([dict get $loop gain_db] - $opamp_db - $part_db) > 0.5} {
            lappend off [format "%s %s %.1f dB against %.1f" $name [dict get $loop mode] [dict get $loop gain_db] [expr {$opamp_db + $part_db}]]
        }
    }
    set off
} -result {}

# The offset

# Passes: at the loop's own point (INP on the sensed node, OUT at VG) the op-amp's offset at tt, 27 C is
# within 0.1 mV of the follower's at 0.8 VDD (0.518 and 0.470 mV against 0.437 mV), and the Monte Carlo
# rows with that offset stay within 5 %.
test review-offset-loop-point {passes: the offset at the loop's point at tt is within 0.1 mV of the follower's, and both rows stay within 5 %} -body {
    set off {}
    set follower [dict get [opamp::worst [lmap row [dict get [taken] rows] {
        expr {[dict get $row corner] eq "tt" && [dict get $row temp] == 27 ? $row : [continue]}
    }] vos_mv] vos_mv]
    set offsets [opamp::offset_rows [record]]
    foreach row [dict get [record] grid] {
        if {[dict get $row corner] ne "tt" || [dict get $row temp] != 27 || [dict get $row vos] != 0} {
            continue
        }
        set mode [dict get $row mode]
        set point [held [corner_at tt 27 [dict get $row vdd]] [dict get $row sense_a] [dict get $row vg] [file join $work point_tt_$mode]]
        set offset [expr {1e3 * ([dict get $point v(inn)] - [dict get $point v(inp)])}]
        set figure [opamp::row_figure [lindex $offsets [expr {$mode eq "dect" ? 0 : 1}]] $offset [dict get [taken] offset_sigma]]
        puts [format "opamp_review: %s offset %.3f mV at the loop's point, %.3f mV as a follower; row %.2f %%" $mode $offset $follower $figure]
        if {abs($offset - $follower) > 0.1 || $figure > $servo::mc_bar} {
            lappend off [format "%s %.3f mV, row %.2f %%" $mode $offset $figure]
        }
    }
    set off
} -result {}

# Found failing (minor); the judgement now takes the follower's largest error over the sensed nodes
# (opamp::sensed_error), which the case computes from its own sweep. As first written:
# the input range is where the follower's error stays within 1 mV of its error at 0.8 VDD,
# but the Monte Carlo judgement takes the offset at 0.8 VDD only. In Bluetooth mode 1 mV is 0.62 % of gm,
# while the row leaves 0.39 %. A sweep 0.9 mV off at every sensed node passes both the range and the
# judgement, yet puts the Bluetooth row at 5.17 % with the offset it would have at the sensed nodes.
test review-range-bound-offset {a follower 0.9 mV off at the sensed nodes, inside the range bound, must fail the Monte Carlo rows} -body {
    set tt [lindex [lmap row [dict get [taken] rows] {expr {[dict get $row corner] eq "tt" && [dict get $row temp] == 27 ? $row : [continue]}}] 0]
    set systematic [dict get $tt vos_mv]
    set low [dict get $tt sensed_low]
    set high [dict get $tt sensed_high]
    set points {}
    for {set step 0} {$step <= 180} {incr step} {
        set input [expr {$step / 100.0}]
        set error [expr {$systematic + 0.9 * min(1.0, abs($input - 1.44) / ($high - 1.44))}]
        lappend points [list $input $input [expr {$input + 1e-3 * $error}]]
    }
    lassign [opamp::track $points 1.44] range_low range_high
    set errors [lmap point $points {list [lindex $point 1] [expr {1e3 * ([lindex $point 2] - [lindex $point 1])}]}]
    set rows [list [dict merge $tt [dict create low $range_low high $range_high margin [expr {min($low - $range_low, $range_high - $high)}] \
        vos_sensed [opamp::sensed_error $errors $low $high $systematic]]]]
    set misses [opamp::judge $rows [list [dict create corner tt mode dect pm 70.0]] [dict create current 10e-6] \
        [dict get [taken] offset_sigma] [opamp::offset_rows [record]] [dict get $ctx design opamp_current]]
    set figure [opamp::row_figure [lindex [opamp::offset_rows [record]] 1] [expr {$systematic + 0.9}] [dict get [taken] offset_sigma]]
    if {[llength $misses] == 0} {
        return [format "passed with the range %.2f to %.2f V over the sensed %.3f to %.3f V; Bluetooth row %.2f %% at the sensed nodes" \
            $range_low $range_high $low $high $figure]
    }
    return rejected
} -result rejected

# Fails (moderate), a listed miss in tests/misses: the op-amp's offset is judged against the Monte Carlo rows
# at tt only, never against the
# corner gm rows (+-5 % at tt, ss and ff), which it moves as well. The core alone already reads -6.05 % at
# ss, 85 C and +5.29 % at ff, -40 C in DECT mode (the study's spread check fails); the op-amp's offset at
# the loop's point (0.39 to 0.77 mV) adds 0.12 to 0.22 % and leaves ff in DECT mode at +5.27 to +5.41 %.
# Yet the sizing is passed as meeting every check. The sensitivity is the budget's at tt.
test review-corner-rows-offset {the corner gm rows with the op-amp's offset at the loop's point stay within 5 %} -body {
    set over {}
    foreach row [dict get [record] grid] {
        if {[dict get $row vos] != 0} {
            continue
        }
        set name [dict get $row corner]
        set mode [dict get $row mode]
        set temp [dict get $row temp]
        set point [held [corner_at $name $temp [dict get $row vdd]] [dict get $row sense_a] [dict get $row vg] \
            [file join $work point_${name}_[string map {- m} $temp]_$mode]]
        set offset [expr {1e3 * ([dict get $point v(inp)] - [dict get $point v(inn)])}]
        set error [expr {[dict get $row error] + [sensitivity $mode] * $offset}]
        if {abs($error) > $servo::mc_bar} {
            lappend over [format "%s %s C %s %+.2f %% (core %+.2f %%)" $name $temp $mode $error [dict get $row error]]
        }
    }
    set over
} -result {}

# Current and garbled inputs

# Found failing (minor); the op-amp's runs now count the follower on its own supply and what its INP draws,
# which the case reads from the same run. As first written:
# the supply check counts half of VDD's current in the two-op-amp bench, but the
# common-gate inputs draw their pair and diode currents from INP and INN, which the bench feeds from
# ideal sources. In the loop those currents come from VDD through RD and its replica. The inputs draw
# 54 nA at ss, 85 C and 1.8 V, 0.54 % of the counted 9.93 uA, far inside the 100 uA row.
test review-current-inputs {the op-amp's counted current holds the current its inputs draw, within 0.1 %} -body {
    set corner [corner_at ss 85 [dict get $ctx kit vdd tt]]
    set folder [file join $work supply]
    set row [opamp::run_corner $ctx [dict get [taken] sizes] $corner $folder]
    set op [passives::point [file join $folder op.raw]]
    # The counted op-amp is the follower on its own supply VDDF, whose INN is fed from its OUT and whose
    # INP draws from VIN
    set inputs [expr {abs([dict get $op i(vin)])}]
    set supply [expr {-[dict get $op i(vddf)]}]
    if {[dict get $row current] - $supply < (1 - 1e-3) * $inputs} {
        return [format "inputs draw %.1f nA beside the counted %.3f uA" [expr {1e9 * $inputs}] [expr {1e6 * [dict get $row current]}]]
    }
    return counted
} -result counted

# Found failing (minor); opamp::judge now refuses both. As first written:
# the judgement takes a supply current below zero (a sign slip of -i(vdd)) and an offset sigma
# below zero as if they were good, since it only compares the current with the limit and squares the sigma.
test review-judge-negative {a current or an offset sigma below zero fails the judgement} -body {
    set rows [dict get [taken] rows]
    set loops [dict get [taken] loops]
    set offsets [opamp::offset_rows [record]]
    set limit [dict get $ctx design opamp_current]
    list [catch {opamp::judge $rows $loops [dict create current -9.9e-6] 0.98 $offsets $limit}] \
        [catch {opamp::judge $rows $loops [dict create current 9.9e-6] -0.98 $offsets $limit}]
} -result {1 1}

# Input range

# Passes: the op-amp run at tt, 27 C at 1.62 and 1.98 V tracks the sensed nodes of the study's supply runs
# at those supplies, which the range check leaves out (it takes each process at its own supply only).
test review-range-supplies {passes: the input range holds the sensed nodes of the supply runs at 1.62 and 1.98 V} -body {
    set off {}
    foreach row [dict get [record] supplies] {
        set vdd [dict get $row vdd]
        set run [opamp::run_corner $ctx [dict get [taken] sizes] [corner_at tt 27 $vdd] [file join $work range_[string map {. p} $vdd]]]
        set low [expr {min([dict get $row sense_a], [dict get $row sense_b])}]
        set high [expr {max([dict get $row sense_a], [dict get $row sense_b])}]
        puts [format "opamp_review: %s V %s mode, range %.2f to %.2f V, sensed %.3f V" $vdd [dict get $row mode] \
            [dict get $run low] [dict get $run high] $low]
        if {$low < [dict get $run low] || $high > [dict get $run high]} {
            lappend off [format "%s V %s %.3f V outside %.2f to %.2f V" $vdd [dict get $row mode] $low [dict get $run low] [dict get $run high]]
        }
    }
    set off
} -result {}

# Latched states

# Fails (serious), a listed miss in tests/misses. oroma servo has since added MK, a pull-up into x with its
# gate on INP, so that OUT falls once the inputs leave the range: released from 1.3 V the loop now falls to
# the zero-current state at tt and ff (VG 0.001 and 0.280 V), which the start-up of lna_servo must leave.
# As first written: below its input range (about 0.8 V) the common-gate stage turns off, x falls and M6 pulls
# OUT to VDD. If VG once rises far enough to take RFOUT and the replica node below that range, the DECT loop
# stays there: released from 1.3 V, VG settles near 1.6 to 1.7 V with the block drawing 8.9 mA at tt, 6.7 mA at
# ss, 85 C and 11.8 mA at ff, -40 C, against the 5 mA row. The planned start-up is released by branch A's
# current, which is then large, and its benches start from VG at VSS only, so nothing finds or leaves this state.
test review-latch-high {the DECT loop released from VG held at 1.3 V returns within 20 mV of its gate voltage in 1 ms} -body {
    set latched {}
    foreach name {tt ss ff} {
        set end [released $name dect 1.3]
        puts [format "opamp_review: %s DECT released from 1.3 V: VG %.3f V (expected %.3f V), RFOUT %.3f V, replica %.3f V, %.2f mA" \
            $name [dict get $end vg] [dict get $end expected] [dict get $end plus] [dict get $end minus] [expr {1e3 * [dict get $end current]}]]
        if {abs([dict get $end vg] - [dict get $end expected]) > 0.02} {
            lappend latched [format "%s VG %.3f V, %.1f mA" $name [dict get $end vg] [expr {1e3 * [dict get $end current]}]]
        }
    }
    set latched
} -result {}

cleanupTests

# Servo op-amp sizing and its checks

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
foreach library {spice limits characterise mismatch table params network passives solve noisesim swing study check_solver emit trim servo opamp} {
    source [file join $root oroma lib $library.tcl]
}
set work [file join $root build tests opamp]
file delete -force $work
file mkdir $work

# Compare a value with a reference within a relative tolerance, giving both when it misses
proc near {value reference tolerance} {
    if {abs($value - $reference) <= $tolerance * abs($reference)} {
        return near
    }
    return [format "%.6g against %.6g, off by %.3g %%" $value $reference [expr {100.0 * ($value / $reference - 1)}]]
}

# Give a one-pole response A0 / (1 + j f / fp) at log-spaced frequencies
proc one_pole {a0 pole {sign 1}} {
    set response {}
    for {set index 0} {$index <= 180} {incr index} {
        set frequency [expr {10 ** ($index / 20.0)}]
        set x [expr {$frequency / $pole}]
        set denominator [expr {1 + $x * $x}]
        lappend response [list $frequency [expr {$sign * $a0 / $denominator}] [expr {-$sign * $a0 * $x / $denominator}]]
    }
    return $response
}

# Give a follower sweep whose error is flat at -1 mV between two inputs and grows outside them
proc sweep {low high step {outside 0.01}} {
    set points {}
    for {set input 0.0} {$input <= 1.8 + 1e-9} {set input [expr {$input + 0.01}]} {
        set error -1e-3
        if {$input < $low - 1e-9} {
            set error [expr {-1e-3 - $step - $outside * ($low - $input)}]
        } elseif {$input > $high + 1e-9} {
            set error [expr {-1e-3 - $step - $outside * ($input - $high)}]
        }
        lappend points [list $input $input [expr {$input + $error}]]
    }
    return $points
}

# Give a judged row set: one run per corner with the given input margin at ff, -40 C
proc rows_with {margin} {
    set rows {}
    foreach {corner temp} {tt 27 ss 85 ff -40} {
        lappend rows [dict create corner $corner temp $temp vos_mv 0.1 vos_sensed 0.1 margin [expr {$corner eq "ff" ? $margin : 0.1}]]
    }
    return $rows
}

proc loops_with {pm} {
    return [list [dict create corner tt mode dect pm 70.0] [dict create corner ff mode dect pm $pm]]
}

# Monte Carlo rows of a core: the Bluetooth row reads 4.0 % with no offset, 1 % per mV of offset
set offsets [list [dict create mode dect mean 0.5 core 0.8 sensitivity 0.3] [dict create mode bt mean 1.0 core 1.0 sensitivity 1.0]]

# Study result and context, when make servo has run

proc need_study {} {
    if {![info exists ::study]} {
        set ::study [servo::read_result build/oroma/servo/servo.tcl]
        if {![dict exists $::study opamp]} {
            error "build/oroma/servo/servo.tcl holds no op-amp: run make servo"
        }
    }
    return $::study
}

proc need_ctx {} {
    if {![info exists ::ctx]} {
        set ::ctx [servo::context build/oroma/solve/lna.tcl [file join $::work context]]
    }
    return $::ctx
}

# Run the schematic netlist of servo_opamp open loop at its load, at tt, 27 C, and give the response
proc schematic_response {} {
    set netlist build/xschem/servo_opamp.spice
    if {![file readable $netlist]} {
        error "$netlist missing: run make netlists"
    }
    set study [need_study]
    set sizes [dict get [opamp::taken [dict get $study opamp]] sizes]
    set corner [dict get [need_ctx] corners tt]
    set vdd [dict get $corner vdd]
    set lines [passives::corner_lines [dict merge $corner {temp 27}] "servo_opamp schematic"]
    lappend lines ".include [file normalize $netlist]" "VDD vdd 0 $vdd" "VIN inp 0 dc [expr {0.8 * $vdd}] ac 1" \
        "XA inp inn out vdd 0 servo_opamp" "RFB out lp 1e9" "CFB lp 0 1" "EFB inn 0 lp 0 1" "CL out 0 [dict get $sizes op_cload]" \
        ".control" "set filetype=ascii" "ac dec 20 0.01 1g" "write ac.raw v(out)" ".endc" ".end"
    set folder [file join $::work schematic]
    spice::prepare $folder
    spice::run $folder [join $lines \n] ac
    set raw [spice::read_raw [file join $folder ac.raw]]
    set response {}
    foreach point [dict get $raw points] {
        lassign $point frequency out
        lappend response [list [lindex $frequency 0] {*}$out]
    }
    return $response
}

# Reading a response

test open-loop-hand {a one-pole response of 1000 at 100 Hz crosses at 100 kHz with 90 degrees, by hand} -body {
    lassign [opamp::open_loop [one_pole 1000.0 100.0]] gain ugf pm
    list [near $gain 60.0 1e-4] [near $ugf [expr {100.0 * sqrt(1000.0 ** 2 - 1)}] 0.01] [near $pm [expr {180 - atan(sqrt(1000.0 ** 2 - 1)) * 180 / acos(-1)}] 0.01]
} -result {near near near}

test open-loop-never {a response that never falls to 1 fails} -body {
    opamp::open_loop [one_pole 1e12 100.0]
} -returnCodes error -result {the open-loop gain never falls to 1}

test open-loop-garbled {a response of two points fails} -body {
    opamp::open_loop {{1 10 0} {10 1 0}}
} -returnCodes error -match glob -result {*holds 2 points}

test loop-margin-sense {the loop's return ratio is minus the op-amp times the other part; a part of the wrong sign fails} -body {
    set part [dict create samples [lmap sample [one_pole 2.0 1e9] {list [lindex $sample 0] [expr {-[lindex $sample 1]}] [expr {-[lindex $sample 2]}]}]]
    set good [dict get [opamp::loop_margin [one_pole 1000.0 100.0] $part] pm]
    set wrong [dict create samples [one_pole 2.0 1e9]]
    list [expr {$good > 89 && $good < 91}] [catch {opamp::loop_margin [one_pole 1000.0 100.0] $wrong}]
} -result {1 1}

test loop-reach-lag {the reach of a loop part is the last frequency within the lag: one pole at 1 kHz keeps 12 degrees up to about 213 Hz} -body {
    lassign [opamp::loop_reach [dict create samples [one_pole 2.0 1000.0]] 12] gain reach
    # tan(12 degrees) = 0.2126, and the samples are 20 a decade, so the last inside is 10^(46/20) = 199.5 Hz
    list [near $gain 2.0 1e-5] [near $reach 199.526 1e-4]
} -result {near near}

# The follower's input range

test track-inside {a sweep flat between 0.5 and 1.5 V with a 0.5 mV step and 10 mV/V outside reads 0.46 to 1.54 V, by hand} -body {
    # Outside, the error departs by 0.5 mV + 0.01 (0.5 - x), which reaches the 1 mV bound at 0.45 V and 1.55 V
    format "%.2f %.2f" {*}[opamp::track [sweep 0.5 1.5 0.5e-3] 1.44]
} -result {0.46 1.54}

test track-bound {an error step just past 1 mV ends the range; one just inside does not} -body {
    set past [opamp::track [sweep 0.5 1.5 1.001e-3 0.0] 1.44]
    set inside [opamp::track [sweep 0.5 1.5 0.999e-3 0.0] 1.44]
    list [format "%.2f %.2f" {*}$past] [format "%.2f %.2f" {*}$inside]
} -result {{0.50 1.50} {0.00 1.80}}

test track-garbled {a sweep point with two values fails} -body {
    opamp::track {{0.1 0.1} {0.2 0.2 0.2} {0.3 0.3 0.3}} 0.2
} -returnCodes error -match glob -result {*holds 2 values}

test track-below {a sweep that ends below the common mode fails} -body {
    opamp::track [lrange [sweep 0.5 1.5 1e-3] 0 100] 1.44
} -returnCodes error -match glob -result {*ends below the common mode*}

# The worst row and the judgement

test worst-orders {the least and the greatest are picked whichever comes first} -body {
    set a [dict create name a pm 61.0]
    set b [dict create name b pm 59.0]
    list [dict get [opamp::worst [list $a $b] pm] name] [dict get [opamp::worst [list $b $a] pm] name] \
        [dict get [opamp::worst [list $a $b] pm 1] name] [dict get [opamp::worst [list $b $a] pm 1] name]
} -result {b b a a}

test worst-garbled {a row whose figure is not a number fails, and so does no row} -body {
    list [catch {opamp::worst [list [dict create pm 60.0] [dict create pm bad]] pm}] [catch {opamp::worst {} pm}]
} -result {1 1}

test judge-range {an input margin 1 mV past the bound rejects the sizing; 1 mV inside does not} -body {
    set supply [dict create current 5e-6]
    list [llength [opamp::judge [rows_with 1e-3] [loops_with 70.0] $supply 0.0 $offsets 1e-4]] \
        [opamp::judge [rows_with -1e-3] [loops_with 70.0] $supply 0.0 $offsets 1e-4]
} -result {0 {{the input range misses the sensed nodes by 1 mV at ff, -40 C}}}

test judge-current {a current 0.1 uA past the limit rejects the sizing; 0.1 uA inside does not} -body {
    list [llength [opamp::judge [rows_with 0.1] [loops_with 70.0] [dict create current 99.9e-6] 0.0 $offsets 1e-4]] \
        [llength [opamp::judge [rows_with 0.1] [loops_with 70.0] [dict create current 100.1e-6] 0.0 $offsets 1e-4]]
} -result {0 1}

test judge-margin {a loop at 59.9 degrees rejects the sizing; 60.1 does not} -body {
    list [llength [opamp::judge [rows_with 0.1] [loops_with 60.1] [dict create current 5e-6] 0.0 $offsets 1e-4]] \
        [opamp::judge [rows_with 0.1] [loops_with 59.9] [dict create current 5e-6] 0.0 $offsets 1e-4]
} -result {0 {{the loop keeps 59.9 degrees at ff in dect mode, against 60}}}

test judge-garbled {a current that is not a number fails} -body {
    opamp::judge [rows_with 0.1] [loops_with 70.0] [dict create current nan] 0.0 $offsets 1e-4
} -returnCodes error -match glob -result {*not a number*}

test judge-offset {an offset sigma that puts the Bluetooth row 0.01 % past 5 % rejects the sizing; 0.01 % inside does not} -body {
    # With 0.1 mV systematic at tt the Bluetooth row reads 1.1 + 3 sqrt(1 + sigma^2), which is 5 at sigma = sqrt((3.9/3)^2 - 1)
    set edge [expr {sqrt((3.9 / 3) ** 2 - 1)}]
    set inside [expr {sqrt(((3.89 / 3) ** 2) - 1)}]
    set past [expr {sqrt(((3.91 / 3) ** 2) - 1)}]
    list [near $edge [expr {sqrt(0.69)}] 1e-12] \
        [llength [opamp::judge [rows_with 0.1] [loops_with 70.0] [dict create current 5e-6] $inside $offsets 1e-4]] \
        [opamp::judge [rows_with 0.1] [loops_with 70.0] [dict create current 5e-6] $past $offsets 1e-4]
} -result {near 0 {{with its offset (0.10 mV systematic at tt, 0.84 mV sigma) the bt Monte Carlo row reads 5.01 % against 5.0 %}}}

test row-figure-hand {a row of mean 1 %, core 1 %, 1 % per mV, with 0.5 mV systematic and 1 mV sigma reads 1.5 + 3 sqrt(2) %} -body {
    near [opamp::row_figure [dict create mean 1.0 core 1.0 sensitivity 1.0] -0.5 1.0] [expr {1.5 + 3 * sqrt(2)}] 1e-12
} -result near

test row-figure-garbled {a row whose core sigma is not a number fails} -body {
    opamp::row_figure [dict create mean 1.0 core {} sensitivity 1.0] 0.0 1.0
} -returnCodes error -match glob -result {*not a number*}

test taken-chosen {the study takes the chosen topology, or else the last one tried} -body {
    set candidates [list [dict create topology mirror] [dict create topology cg]]
    list [dict get [opamp::taken [dict create candidates $candidates chosen mirror]] topology] \
        [dict get [opamp::taken [dict create candidates $candidates chosen {}]] topology]
} -result {mirror cg}

test offset-rows-missing {a record whose budget has no offset term fails} -body {
    set record [dict create]
    foreach mode {dect bt} {
        dict set record budget $mode [dict create mean 0.1 sigma_core 1.0 terms [list [dict create key d0 sensitivity 0.7]]]
        dict set record mc $mode [dict create mean 0.2 sigma 1.1]
    }
    opamp::offset_rows $record
} -returnCodes error -result {the budget in dect mode has no offset term}

test offset-rows-larger {each row takes the larger mean and core sigma of budget and samples, in both orders} -body {
    set record [dict create]
    dict set record budget dect [dict create mean -0.3 sigma_core 1.0 terms [list [dict create key vos sensitivity -0.28]]]
    dict set record mc dect [dict create mean 0.2 sigma 1.1]
    dict set record budget bt [dict create mean 0.1 sigma_core 1.2 terms [list [dict create key vos sensitivity -0.62]]]
    dict set record mc bt [dict create mean -0.4 sigma 0.9]
    lmap row [opamp::offset_rows $record] {list [dict get $row mean] [dict get $row core] [dict get $row sensitivity]}
} -result {{0.3 1.1 0.28} {0.4 1.2 0.62}}

test fingers-multiple {widths round up to whole fingers, a multiple of four, at most 4 um each} -body {
    list [opamp::fingers 21.2] [opamp::fingers 0.1] [opamp::fingers 5.0 2]
} -result {{21.2 8} {1.68 4} {5.0 2}}

# Missing and garbled inputs of the sizing

test size-missing-avt {a mismatch table without the pfet fails the sizing} -body {
    set ctx [need_ctx]
    dict unset ctx avt pfet_01v8
    set study [need_study]
    set record [lindex [lmap record [dict get $study records] {expr {[dict get $record label] eq [dict get $study opamp label] ? $record : [continue]}}] 0]
    opamp::size $ctx $record [dict get $study opamp parts] [dict get [opamp::taken [dict get $study opamp]] topology]
} -returnCodes error -match glob -result *

test size-garbled-table {a table without its columns fails the sizing} -body {
    set ctx [need_ctx]
    dict set ctx tables tt [dict create axes {} columns {}]
    set study [need_study]
    set record [lindex [lmap record [dict get $study records] {expr {[dict get $record label] eq [dict get $study opamp label] ? $record : [continue]}}] 0]
    opamp::size $ctx $record [dict get $study opamp parts] [dict get [opamp::taken [dict get $study opamp]] topology]
} -returnCodes error -match glob -result *

# The sized op-amp against runs

test offset-budget {the offset sigma by the budget is within a factor of 1.5 of the 40 followers, either way} -body {
    set opamp [opamp::taken [dict get [need_study] opamp]]
    set ratio [expr {[dict get $opamp predicted sigma] / [dict get $opamp mc sigma]}]
    puts [format "opamp: offset sigma %.3f mV by the budget, %.3f mV from %d samples, ratio %.3f" \
        [dict get $opamp predicted sigma] [dict get $opamp mc sigma] [dict get $opamp mc samples] $ratio]
    list [dict get $opamp mc samples] [expr {$ratio <= 1.5 && $ratio >= 1 / 1.5}]
} -result {40 1}

test gain-schematic {DC gain and unity-gain frequency by the tables within 25 % of an .ac run of the schematic at tt} -body {
    set opamp [opamp::taken [dict get [need_study] opamp]]
    lassign [opamp::open_loop [schematic_response]] gain_db ugf pm
    puts [format "opamp: gain %.1f dB by the tables, %.1f dB from the schematic; UGF %.2f kHz and %.2f kHz" \
        [dict get $opamp predicted gain_db] $gain_db [expr {[dict get $opamp predicted ugf] / 1e3}] [expr {$ugf / 1e3}]]
    list [near [expr {10 ** ($gain_db / 20)}] [expr {10 ** ([dict get $opamp predicted gain_db] / 20)}] 0.25] \
        [near $ugf [dict get $opamp predicted ugf] 0.25]
} -result {near near}

test ugf-hand {the unity-gain frequency by the tables is gm1 over 2 pi CC, by hand from the sizes} -body {
    set opamp [opamp::taken [dict get [need_study] opamp]]
    set cc [solve::mim_farads [dict get [need_ctx] kit] tt [dict get $opamp sizes op_cc_w]]
    near [dict get $opamp predicted ugf] [expr {[dict get $opamp predicted gm1] / (2 * acos(-1) * $cc)}] 1e-9
} -result near

cleanupTests

# RFOUT operating point across benches

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases rfout_dc]
source [file join $here rfout_dc.tcl]

# take extra signoff sim flags (--schematic until layouts exist)
set simFlags {}
if {[info exists ::env(OROMA_SIM_FLAGS)]} {
    set simFlags $::env(OROMA_SIM_FLAGS)
}

proc readCase {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# compare made-up values
test compare-inside-rising {0.9 mV spread, lower value first} -body {
    format %.4f [rfout_dc::compare {sparam gain supply} \
        {sparam 1.3851 gain 1.3860 supply 1.3855} 1e-3]
} -result 0.0009

test compare-inside-falling {0.9 mV spread, higher value first} -body {
    format %.4f [rfout_dc::compare {sparam gain supply} \
        {sparam 1.3860 gain 1.3855 supply 1.3851} 1e-3]
} -result 0.0009

test compare-past-rising {1.1 mV spread, lower value first} -body {
    rfout_dc::compare {sparam gain supply} \
        {sparam 1.3851 gain 1.3855 supply 1.3862} 1e-3
} -returnCodes error -match glob -result {V(RFOUT) differs by 1.100 mV between sparam *and supply*}

test compare-past-falling {1.1 mV spread, higher value first} -body {
    rfout_dc::compare {sparam gain supply} \
        {sparam 1.3862 gain 1.3855 supply 1.3851} 1e-3
} -returnCodes error -match glob -result {V(RFOUT) differs by 1.100 mV between supply *and sparam*}

test compare-missing {a bench that gave no value} -body {
    rfout_dc::compare {sparam gain supply} {sparam 1.3851 supply 1.3851} 1e-3
} -returnCodes error -result {no vout_dc from gain}

test compare-empty {a bench whose value is empty} -body {
    rfout_dc::compare {sparam gain supply} {sparam 1.3851 gain {} supply 1.3851} 1e-3
} -returnCodes error -result {no vout_dc from gain}

test compare-garbled {a value that is not a number} -body {
    rfout_dc::compare {sparam gain supply} {sparam 1.3851 gain 1.38x51 supply 1.3851} 1e-3
} -returnCodes error -result {unparsable vout_dc from gain: '1.38x51'}

test compare-nan {a value of nan} -body {
    rfout_dc::compare {sparam gain supply} {sparam 1.3851 gain nan supply 1.3851} 1e-3
} -returnCodes error -result {unparsable vout_dc from gain: 'nan'}

# read captured signoff output
test read-sparam {result line of an S-parameter bench} -body {
    rfout_dc::read [readCase sim_values.txt] sparam_dect vout_dc
} -result 1.3851

test read-supply {result line that names its supply} -body {
    rfout_dc::read [readCase sim_values.txt] supply_dect vout_dc
} -result 1.3851

test read-absent-bench {no result line for the bench} -body {
    rfout_dc::read [readCase sim_values.txt] gain_dect vout_dc
} -result {}

test read-absent-figure {result line without the figure} -body {
    rfout_dc::read [readCase sim_values.txt] supply_dect av_min_db
} -result {}

test read-error {a run that ngspice voided} -body {
    rfout_dc::read [readCase sim_error.txt] broken_dect vout_dc
} -result {}

# run the benches at tt
proc checkMode {mode} {
    set benches [list sparam_$mode gain_$mode gm_$mode supply_$mode]
    set values {}
    foreach bench $benches {
        puts "rfout_dc: signoff sim $bench --corner tt $::simFlags"
        set output [rfout_dc::simulate $::root $bench $::simFlags]
        set value [rfout_dc::read $output $bench vout_dc]
        if {$value eq ""} {
            puts $output
        }
        puts "rfout_dc: $bench vout_dc = $value"
        dict set values $bench $value
    }
    set spread [rfout_dc::compare $benches $values 1e-3]
    puts [format "rfout_dc: %s spread %.3f mV" $mode [expr {$spread * 1e3}]]
    return ok
}

test bench-dect {sparam, gain, gm and supply agree in DECT mode} -body {
    checkMode dect
} -result ok

test bench-bt {sparam, gain, gm and supply agree in Bluetooth mode} -body {
    checkMode bt
} -result ok

# exit non-zero on any failure
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

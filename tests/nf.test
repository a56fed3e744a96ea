# Noise figure measurement

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches nf.tcl]
set cases [file join $root tests cases nf]

# Run the pad deck at one temperature and read its noise
proc run_pad {celsius} {
    global cases
    set folder [makeDirectory pad_$celsius]
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $folder .spiceinit]
    set channel [open [file join $cases pad.sp] r]
    set deck [string map [list "tcase = 27" "tcase = $celsius"] [read $channel]]
    close $channel
    set channel [open [file join $folder pad.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b pad.sp > pad.out 2>@1
    } finally {
        cd $here
    }
    return [nf::read_noise [file join $folder pad_noise.txt]]
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

test pad-at-290k {a matched 3 dB pad at 290 K reads 3.0 dB} -body {
    set worst [lindex [nf::worst [run_pad 16.85] 50] 0]
    expr {abs($worst - 3.0) < 0.02 ? "ok" : $worst}
} -result ok

test pad-at-85c {the same pad at 85 C reads 3.48 dB, its source still at 290 K} -body {
    set worst [lindex [nf::worst [run_pad 85] 50] 0]
    expr {abs($worst - 3.48) < 0.02 ? "ok" : $worst}
} -result ok

test figure-hand {a density of sqrt(4 k T0 50) is a noise figure of 3.01 dB} -body {
    format %.3f [nf::figure_db [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}] 50]
} -result 3.010

test worst-first {the worst point is found when it comes first} -body {
    lindex [nf::worst {{1.88e9 2e-9} {1.9e9 1e-9}} 50] 1
} -result 1.88e9

test worst-last {the worst point is found when it comes last} -body {
    lindex [nf::worst {{1.88e9 1e-9} {1.9e9 2e-9}} 50] 1
} -result 1.9e9

test missing-file {a missing noise file fails} -body {
    nf::read_noise [file join $cases nofile.txt]
} -returnCodes error -match glob -result {noise file missing*}

test garbled-file {a garbled line fails} -body {
    nf::read_noise [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*unparsed line*}

test extra-column {a line with three columns fails} -body {
    nf::read_noise [file join $cases three_columns.txt]
} -returnCodes error -match glob -result {*unparsed line*}

test empty-file {an empty noise file fails} -body {
    nf::read_noise [file join $cases empty.txt]
} -returnCodes error -match glob -result {*no points}

cleanupTests

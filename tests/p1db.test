# Input 1 dB compression measurement

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches linearity.tcl]
source $script
set cases [file join $root tests cases p1db]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# Run the cubic deck with one a3 and return the post script's exit code and output
proc run_cubic {a3} {
    global cases
    puts "running ngspice on the cubic compression deck, a3 = $a3"
    set folder [makeDirectory cubic_[string map {- m} $a3]]
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $folder .spiceinit]
    set channel [open [file join $cases cubic.sp] r]
    set deck [string map [list "a3 = -100" "a3 = $a3"] [read $channel]]
    close $channel
    set channel [open [file join $folder cubic.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b cubic.sp > cubic.out 2>@1
    } finally {
        cd $here
    }
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [run_post p1db.txt]
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
}

# Run the post script as signoff does and return its exit code and output
proc run_post {path} {
    global script
    set code 0
    if {[catch {exec [info nameofexecutable] $script p1db $path 2>@1} output options]} {
        set code 1
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Read one printed figure
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Write a sweep of 100 ns records of a 100 MHz tone, one record for each pair of power and gain
proc sweep_file {name steps {tones 100e6}} {
    set text "source_ohms = 50\ntone_hz = $tones\n"
    foreach step $steps {
        lassign $step pin_dbm gain_db
        set source [expr {sqrt(8 * 50 * 1e-3 * 10 ** ($pin_dbm / 10.0))}]
        set output [expr {$source * 10 ** ($gain_db / 20.0)}]
        append text "time v(src) v(rfout)\n"
        for {set index 0} {$index <= 100} {incr index} {
            set time [expr {20e-9 + $index * 1e-9}]
            set phase [expr {6.283185307179586 * 100e6 * $time}]
            append text [format "%.12e %.12e %.12e\n" $time [expr {$source * sin($phase)}] \
                [expr {1.2 + $output * sin($phase - 2.0)}]]
        }
    }
    return [makeFile $text $name]
}

# Compression point of a made-up sweep
proc sweep_p1db {name steps} {
    format %.4f [dict get [linearity::p1db [linearity::read_records [sweep_file $name $steps]]] p1db_dbm]
}

# The cubic deck follows y = a1 x + a3 x^3 on the port voltage x behind a matched 50 ohm source.
# Its input 1 dB compression point is 10 log10(40/3 (1 - 10^-0.05) a1 / |a3|) dBm, so with a1 = 10
# it is -8.386 dBm for a3 = -100, -19.848 dBm for a3 = -1400 and -20.147 dBm for a3 = -1500.
test cubic-reference {the cubic deck reads its hand P1dB of -8.386 dBm within 0.3 dB} -body {
    lassign [run_cubic -100] code output
    set p1db [figure $output p1db_dbm]
    expr {$code == 0 && abs($p1db + 8.386) < 0.3 ? "ok" : "$code $output"}
} -result ok

test cubic-inside-limit {the cubic deck at a hand P1dB of -19.848 dBm reads above -20 dBm} -body {
    lassign [run_cubic -1400] code output
    set p1db [figure $output p1db_dbm]
    expr {$code == 0 && abs($p1db + 19.848) < 0.3 && $p1db > -20 ? "ok" : "$code $output"}
} -result ok

test cubic-past-limit {the cubic deck at a hand P1dB of -20.147 dBm reads below -20 dBm} -body {
    lassign [run_cubic -1500] code output
    set p1db [figure $output p1db_dbm]
    expr {$code == 0 && abs($p1db + 20.147) < 0.3 && $p1db < -20 ? "ok" : "$code $output"}
} -result ok

# Made-up sweeps from a small-signal gain of 20 dB
test hand-sweep {the 19 dB crossing between 19.5 dB at -20 dBm and 18.5 dB at -10 dBm is -15 dBm} -body {
    sweep_p1db hand.txt {{-40 20} {-30 20} {-20 19.5} {-10 18.5} {0 17}}
} -result -15.0000

test descending-sweep {the least power sets the small-signal gain when the sweep falls} -body {
    sweep_p1db descending.txt {{0 17} {-10 18.5} {-20 19.5} {-30 20} {-40 20}}
} -result -15.0000

test shuffled-sweep {the least power sets the small-signal gain in any order} -body {
    sweep_p1db shuffled.txt {{-10 18.5} {-40 20} {0 17} {-20 19.5} {-30 20}}
} -result -15.0000

test first-crossing {the first step past 1 dB sets the point when the gain recovers} -body {
    sweep_p1db recovery.txt {{-40 20} {-30 20} {-20 18.8} {-10 19.5} {0 17}}
} -result -21.6667

test expansion {the gain is compared with the small-signal gain, not its peak} -body {
    sweep_p1db expansion.txt {{-40 20} {-30 20.05} {-20 20.5} {-10 19.5} {0 18}}
} -result -6.6667

test exact-step {a step exactly 1 dB down is the point} -body {
    sweep_p1db exact.txt {{-40 20} {-30 20} {-20 19} {-10 18}}
} -result -20.0000

test no-compression {a sweep that loses only 0.5 dB fails} -body {
    linearity::p1db [linearity::read_records [sweep_file flat.txt {{-40 20} {-30 20} {-20 19.8} {-10 19.6} {-1 19.5}}]]
} -returnCodes error -result {the gain falls by only 0.500 dB up to -1.00 dBm, no 1 dB compression within the sweep}

test compressed-start {a sweep whose two lowest steps differ by 0.3 dB fails} -body {
    linearity::p1db [linearity::read_records [sweep_file start.txt {{-40 20} {-30 19.7} {-20 19} {-10 18}}]]
} -returnCodes error -match glob -result {the gain moves by -0.300 dB between the two lowest steps*}

test shared-power {two steps at one power fail} -body {
    linearity::p1db [linearity::read_records [sweep_file shared.txt {{-40 20} {-30 20} {-20 19.5} {-20 19.4} {0 17}}]]
} -returnCodes error -result {two steps share the input power -20.000 dBm}

test two-steps {a sweep of two steps fails} -body {
    linearity::p1db [linearity::read_records [sweep_file short.txt {{-40 20} {0 17}}]]
} -returnCodes error -result {a compression sweep needs at least three records, not 2}

test two-tones {a two-tone setting fails} -body {
    linearity::p1db [linearity::read_records [sweep_file tones.txt {{-40 20} {-30 20} {0 17}} {95e6 105e6}]]
} -returnCodes error -result {a compression sweep needs one tone_hz value}

test off-bin {a tone that misses the record's bins fails} -body {
    linearity::p1db [linearity::read_records [sweep_file offbin.txt {{-40 20} {-30 20} {0 17}} 105e6]]
} -returnCodes error -match glob -result {1.05e+08 Hz does not fall on a bin*}

test missing-file {a missing data file exits 1 with its name} -body {
    run_post [file join $cases nofile.txt]
} -match glob -result {1 {linearity p1db: data file missing: */nofile.txt}}

test empty-file {an empty data file exits 1} -body {
    run_post [file join $cases empty.txt]
} -match glob -result {1 {linearity p1db: data file empty: *}}

test garbled-file {a nan sample exits 1 with its line} -body {
    run_post [file join $cases garbled.txt]
} -match glob -result {1 {linearity p1db: *garbled.txt:6: unparsed line: *}}

test settings-only {a file without records exits 1} -body {
    run_post [file join $cases settings_only.txt]
} -match glob -result {1 {linearity p1db: *: no records}}

cleanupTests

# Two-tone IIP3 measurement

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches linearity.tcl]
source $script
set cases [file join $root tests cases ip3]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# Run the cubic deck with one a3 and return the post script's exit code and output
proc run_cubic {a3} {
    global cases script
    puts "running ngspice on the cubic two-tone deck, a3 = $a3"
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
        return [run_post ip3.txt]
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
}

# Run the post script as signoff does and return its exit code and output
proc run_post {args} {
    global script
    set code 0
    if {[catch {exec [info nameofexecutable] $script ip3 {*}$args 2>@1} output options]} {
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

# Write a 200 ns record of tones at 95 and 105 MHz and their IM3 products at 85 and 115 MHz
proc two_tone_file {name args} {
    set options [dict merge {-source {0.02 0.02} -output {0.2 0.2 2e-5 2e-5} -extra {}
        -tones {95e6 105e6} -points 201 -records 1 -jitter 0} $args]
    set source_frequencies {95e6 105e6}
    set output_frequencies [concat {95e6 105e6 85e6 115e6} [lmap {frequency amplitude} [dict get $options -extra] {set frequency}]]
    set output_amplitudes [concat [dict get $options -output] [lmap {frequency amplitude} [dict get $options -extra] {set amplitude}]]
    set count [dict get $options -points]
    set step [expr {200e-9 / ($count - 1)}]
    set text "source_ohms = 50\ntone_hz = [dict get $options -tones]\n"
    for {set record 0} {$record < [dict get $options -records]} {incr record} {
        append text "time v(src) v(rfout)\n"
        for {set index 0} {$index < $count} {incr index} {
            set time [expr {20e-9 + $index * $step}]
            if {$index == $count / 2} {
                set time [expr {$time + [dict get $options -jitter] * $step}]
            }
            set source 0.0
            foreach frequency $source_frequencies amplitude [dict get $options -source] {
                set source [expr {$source + $amplitude * sin(6.283185307179586 * $frequency * $time)}]
            }
            set output 0.0
            foreach frequency $output_frequencies amplitude $output_amplitudes {
                set output [expr {$output + $amplitude * cos(6.283185307179586 * $frequency * $time)}]
            }
            append text [format "%.12e %.12e %.12e\n" $time $source $output]
        }
    }
    return [makeFile $text $name]
}

# The cubic deck follows y = a1 x + a3 x^3 on the port voltage x behind a matched 50 ohm source.
# Its IIP3 per tone of available power is 10 log10(40/3 a1 / |a3|) dBm, so with a1 = 10 it is
# 1.249 dBm for a3 = -100, -9.720 dBm for a3 = -1250 and -10.212 dBm for a3 = -1400.
test cubic-reference {the cubic deck reads its hand IIP3 of 1.249 dBm within 0.3 dB} -body {
    lassign [run_cubic -100] code output
    set iip3 [figure $output iip3_dbm]
    expr {$code == 0 && abs($iip3 - 1.249) < 0.3 ? "ok" : "$code $output"}
} -result ok

test cubic-inside-limit {the cubic deck at a hand IIP3 of -9.720 dBm reads above -10 dBm} -body {
    lassign [run_cubic -1250] code output
    set iip3 [figure $output iip3_dbm]
    expr {$code == 0 && abs($iip3 + 9.720) < 0.3 && $iip3 > -10 ? "ok" : "$code $output"}
} -result ok

test cubic-past-limit {the cubic deck at a hand IIP3 of -10.212 dBm reads below -10 dBm} -body {
    lassign [run_cubic -1400] code output
    set iip3 [figure $output iip3_dbm]
    expr {$code == 0 && abs($iip3 + 10.212) < 0.3 && $iip3 < -10 ? "ok" : "$code $output"}
} -result ok

# Made-up records at -30 dBm per tone with 0.2 V output tones, where IM3 at 2e-5 V reads 10 dBm
test hand-record {-30 dBm tones with IM3 80 dB under the output tones read 10 dBm} -body {
    format %.4f [dict get [linearity::ip3 [linearity::read_records [two_tone_file hand.txt]]] iip3_dbm]
} -result 10.0000

test worse-im3-low {a larger lower IM3 product sets the IIP3} -body {
    set path [two_tone_file low.txt -output {0.2 0.2 2e-5 2e-6}]
    format %.4f [dict get [linearity::ip3 [linearity::read_records $path]] iip3_dbm]
} -result 10.0000

test worse-im3-high {a larger upper IM3 product sets the IIP3} -body {
    set path [two_tone_file high.txt -output {0.2 0.2 2e-6 2e-5}]
    format %.4f [dict get [linearity::ip3 [linearity::read_records $path]] iip3_dbm]
} -result 10.0000

test unequal-output-tones {unequal output tones are averaged in dB} -body {
    set path [two_tone_file tones.txt -output {0.2 0.1 2e-5 2e-5}]
    format %.3f [dict get [linearity::ip3 [linearity::read_records $path]] iip3_dbm]
} -result 8.495

test unequal-source-tones {source tones 0.2 dB apart fail} -body {
    linearity::ip3 [linearity::read_records [two_tone_file source.txt -source {0.02 0.01955}]]
} -returnCodes error -match glob -result {source tones differ by 0.198 dB}

test floor-close {IM3 products 15 dB over a free bin fail} -body {
    set path [two_tone_file floor.txt -extra {100e6 3.56e-6}]
    linearity::ip3 [linearity::read_records $path]
} -returnCodes error -match glob -result {IM3 products at * lie within 20 dB of the record floor*}

test floor-clear {IM3 products 25 dB over a free bin pass} -body {
    set path [two_tone_file clear.txt -extra {100e6 1.12e-6}]
    format %.4f [dict get [linearity::ip3 [linearity::read_records $path]] iip3_dbm]
} -result 10.0000

test no-im3 {a record without IM3 products fails} -body {
    linearity::ip3 [linearity::read_records [two_tone_file linear.txt -output {0.2 0.2 0 0}]]
} -returnCodes error -match glob -result {IM3 products at * lie within 20 dB of the record floor*}

test incoherent {tones that miss the record's bins fail} -body {
    linearity::ip3 [linearity::read_records [two_tone_file incoherent.txt -tones {96e6 105e6}]]
} -returnCodes error -match glob -result {9.6e+07 Hz does not fall on a bin*}

test uneven-grid {a record off its uniform grid fails} -body {
    linearity::ip3 [linearity::read_records [two_tone_file uneven.txt -jitter 0.3]]
} -returnCodes error -match glob -result {record is not on a uniform time grid*}

test one-tone {a single tone setting fails} -body {
    linearity::ip3 [linearity::read_records [two_tone_file single.txt -tones 95e6]]
} -returnCodes error -result {a two-tone record needs two tone_hz values}

test two-records {a file of two records fails} -body {
    linearity::ip3 [linearity::read_records [two_tone_file twice.txt -records 2]]
} -returnCodes error -result {a two-tone file needs exactly one record, not 2}

test missing-file {a missing data file exits 1 with its name} -body {
    run_post [file join $cases nofile.txt]
} -match glob -result {1 {linearity ip3: data file missing: */nofile.txt}}

test empty-file {an empty data file exits 1} -body {
    run_post [file join $cases empty.txt]
} -match glob -result {1 {linearity ip3: data file empty: *}}

test garbled-file {a garbled number exits 1 with its line} -body {
    run_post [file join $cases garbled.txt]
} -match glob -result {1 {linearity ip3: *garbled.txt:6: unparsed line: *}}

test two-columns {a header without the source column exits 1} -body {
    run_post [file join $cases two_columns.txt]
} -match glob -result {1 {linearity ip3: *:3: a header needs time, source and output columns*}}

test no-tones {a file without tone_hz exits 1} -body {
    run_post [file join $cases no_tones.txt]
} -match glob -result {1 {linearity ip3: *: no tone_hz setting}}

test header-only {a record without points exits 1} -body {
    run_post [file join $cases header_only.txt]
} -match glob -result {1 {linearity ip3: *: record 1 has fewer than 16 points}}

test usage {a missing argument exits 2} -body {
    run_post
} -result {2 {usage: tclsh linearity.tcl ip3|p1db DATA_FILE}}

cleanupTests

# Mismatch fit

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root oroma lib spice.tcl]
source [file join $root oroma lib mismatch.tcl]
set cases [file join $root tests cases mismatch_cases]
set committed [file join $root tests cases mismatch avt.tsv]
set work [file join $root build oroma mismatch]

# Round a list of numbers for comparison
proc rounded {values} {
    lmap value $values {format %.6g $value}
}

test sigma-hand {the sample standard deviation of 1 to 4} -body {
    rounded [mismatch::sigma {1 2 3 4}]
} -result {1.29099}

test sigma-one-value {one value has no standard deviation} -body {
    mismatch::sigma {1}
} -returnCodes error -match glob -result {*two or more values*}

test cubic-hand {a cubic through x^3 at 0 to 3 gives 1.5^3} -body {
    rounded [mismatch::cubic {0 1 2 3} {0 1 8 27} 1.5]
} -result {3.375}

test threshold-no-crossing {a curve that never reaches the criterion fails} -body {
    mismatch::threshold {0 0.1 0.2 0.3 0.4} {-20 -19 -18 -17 -16} -10
} -returnCodes error -match glob -result {criterion current not crossed*}

test threshold-hand {a log current rising 10 a volt crosses -15 at 0.5 V} -body {
    rounded [mismatch::threshold {0 0.2 0.4 0.6 0.8 1} {-20 -18 -16 -14 -12 -10} -15]
} -result {0.5}

test fit-exact {sigmas on one Pelgrom line give its AVT and no residual} -body {
    rounded [mismatch::fit [list {0.5 0.5 10} {1 1 5} {2 2 2.5} {4 4 1.25}]]
} -result {5 0}

test fit-hand {two points 10 % either side of AVT 5 give 5 and a residual of 0.1} -body {
    rounded [mismatch::fit [list [list 1 1 5.5] [list 4 1 2.25]]]
} -result {5 0.1}

test fit-hand-three {three points at 6, 4 and 5 mV um give 5 and a residual of 0.163299} -body {
    rounded [mismatch::fit [list [list 0.5 0.5 12] [list 2 2 2] [list 1 4 2.5]]]
} -result {5 0.163299}

test fit-one-point {one point is no fit} -body {
    mismatch::fit {{1 1 5}}
} -returnCodes error -match glob -result {*two or more points*}

test fit-zero-sigma {a zero sigma fails} -body {
    mismatch::fit {{1 1 5} {2 1 0}}
} -returnCodes error -match glob -result {*positive W, L and sigma*}

test fit-length-exact {sigmas on A (1 + Lc/L) / sqrt(W L) with A 5 and Lc 0.1 give both and no residual} -body {
    set points {}
    foreach {w l} {4 0.15 4 0.5 2 1 8 2} {
        lappend points [list $w $l [expr {5 * (1 + 0.1 / $l) / sqrt($w * $l)}]]
    }
    lassign [mismatch::fit_length $points] avt length residual
    list [rounded [list $avt $length]] [expr {$residual < 1e-9}]
} -result {{5 0.1} 1}

test fit-length-hand {points 10 % either side of 5 at L 1 and 6 at L 0.5 give A 4, Lc 0.25 and a residual of 0.1} -body {
    rounded [mismatch::fit_length [list {1 1 5.5} {4 1 2.25} {2 0.5 6.6} {8 0.5 2.7}]]
} -result {4 0.25 0.1}

test fit-length-one-length {points at one length can't give the length term} -body {
    mismatch::fit_length {{1 1 5} {4 1 2.5}}
} -returnCodes error -match glob -result {*two or more lengths, got 1}

test fit-length-zero-sigma {a zero sigma fails} -body {
    mismatch::fit_length {{1 1 5} {2 0.5 0}}
} -returnCodes error -match glob -result {*positive W, L and sigma*}

test correlation-hand {a falling line has correlation -1} -body {
    rounded [mismatch::correlation {1 2 3} {6 4 2}]
} -result {-1}

test read-good {a hand-written table reads back} -body {
    set table [mismatch::read [file join $cases good.tsv]]
    list [dict get $table nfet_01v8 avt_pair] [dict get $table pfet_01v8 avt_single] \
        [llength [dict get $table nfet_01v8 rows]] [dict get [lindex [dict get $table pfet_01v8 rows] 1] sigma_dvt] \
        [rounded [mismatch::predict $table nfet_01v8 4 1]] [rounded [mismatch::predict $table pfet_01v8 4 1]]
} -result {5 5.657 2 4 2.75 4}

test read-missing {a missing table fails} -body {
    mismatch::read [file join $cases nofile.tsv]
} -returnCodes error -match glob -result {mismatch table missing*}

test read-empty {an empty table fails} -body {
    mismatch::read [file join $cases empty.tsv]
} -returnCodes error -match glob -result {*not the fit-avt generator line}

test read-no-generator {a table without the generator line fails} -body {
    mismatch::read [file join $cases no_generator.tsv]
} -returnCodes error -match glob -result {*not the fit-avt generator line}

test read-garbled {a line with spaces for tabs fails} -body {
    mismatch::read [file join $cases garbled.tsv]
} -returnCodes error -match glob -result {*:7: unparsed line*}

test read-bad-number {a garbled number fails} -body {
    mismatch::read [file join $cases badnumber.tsv]
} -returnCodes error -match glob -result {*:7: sigma_dvt is not a number*}

test read-columns {a renamed column fails} -body {
    mismatch::read [file join $cases columns.tsv]
} -returnCodes error -match glob -result {*:6: unexpected columns*}

test read-truncated {a table cut inside a line fails} -body {
    mismatch::read [file join $cases truncated.tsv]
} -returnCodes error -match glob -result {*:9: unparsed line*}

test read-short {a table cut after a whole line fails on the point count} -body {
    mismatch::read [file join $cases short_points.tsv]
} -returnCodes error -match glob -result {*pfet_01v8 has 1 points, its fit line says 2}

test read-no-device {a table without pfet_01v8 fails} -body {
    mismatch::read [file join $cases no_pfet.tsv]
} -returnCodes error -match glob -result {*device pfet_01v8 missing}

test read-unknown-device {a row of an unknown device fails} -body {
    mismatch::read [file join $cases unknown_device.tsv]
} -returnCodes error -match glob -result {*unknown device 'nfet_01v8_lvt'}

test read-single {a single-device AVT that is not the pair AVT over sqrt 2 fails} -body {
    mismatch::read [file join $cases single.tsv]
} -returnCodes error -match glob -result {*avt_single is not avt_pair / sqrt(2)}

test read-committed {the committed table reads with every fit point} -body {
    set table [mismatch::read $committed]
    lmap device $mismatch::devices {llength [dict get $table $device rows]}
} -result [lrepeat [llength $mismatch::devices] [llength $mismatch::geometries]]

# The kit draws delvto = sw_mm_vth0 * AGAUSS / sqrt(W L) per device, and for nfet_01v8 multiplies it by
# (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999), with 3.356 mV um for nfet_01v8 and
# 5.856 mV um for pfet_01v8. A 100-pair sigma has about 7 % standard error, so 25 % is 3.5 of them.
test committed-against-kit {every committed pair sigma agrees with the kit's mismatch formula within 25 %} -body {
    set table [mismatch::read $committed]
    set problems {}
    foreach device $mismatch::devices {
        foreach row [dict get $table $device rows] {
            set w [dict get $row w]
            set l [dict get $row l]
            if {$device eq "nfet_01v8"} {
                set expected [expr {sqrt(2) * 3.356 * (0.064 / $l + 0.992) * (0.245 / $w + 0.965) \
                    * (0.056 / ($w * $l) + 0.999) / sqrt($w * $l)}]
            } else {
                set expected [expr {sqrt(2) * 5.856 / sqrt($w * $l)}]
            }
            set ratio [expr {[dict get $row sigma_dvt] / $expected}]
            puts [format "mismatch: %s %s/%s sigma(delta VT) %s mV, kit %.4g mV, ratio %.3f" \
                $device $w $l [dict get $row sigma_dvt] $expected $ratio]
            if {abs($ratio - 1) > 0.25} {
                lappend problems [format "%s %s/%s: %s mV against %.4g mV" $device $w $l [dict get $row sigma_dvt] $expected]
            }
        }
    }
    set problems
} -result {}

test extract-offset {a 10 mV gate offset on one device of a pair reads as delta VT 10 mV within 0.2 mV and no beta change} -body {
    set problems {}
    foreach device $mismatch::devices {
        puts "mismatch: offset pairs of $device at tt"
        set geometries [concat $mismatch::geometries {{1.5 0.3}}]
        foreach result [mismatch::simulate $device $geometries 1 1 tt [file join $work offset_$device] 0.010] {
            set dvt [lindex [dict get $result delta_vt] 0]
            set dbeta [lindex [dict get $result delta_beta] 0]
            puts [format "mismatch: %s %s/%s delta VT %.4f mV, delta beta/beta %.2e" \
                $device [dict get $result w] [dict get $result l] [expr {1e3 * $dvt}] $dbeta]
            if {abs($dvt - 0.010) > 0.2e-3 || abs($dbeta) > 1e-4} {
                lappend problems "$device [dict get $result w]/[dict get $result l]: delta VT $dvt V, delta beta/beta $dbeta"
            }
        }
    }
    set problems
} -result {}

test extract-offset-mismatch {the same seed with and without the 10 mV offset differs by 10 mV in every pair} -body {
    set problems {}
    puts "mismatch: nfet_01v8 pairs at tt_mm with and without offset"
    set plain [mismatch::simulate nfet_01v8 $mismatch::geometries 10 301 tt_mm [file join $work plain] 0]
    set shifted [mismatch::simulate nfet_01v8 $mismatch::geometries 10 301 tt_mm [file join $work shifted] 0.010]
    foreach first $plain second $shifted {
        foreach a [dict get $first delta_vt] b [dict get $second delta_vt] {
            if {abs($b - $a - 0.010) > 0.2e-3} {
                lappend problems "[dict get $first w]/[dict get $first l]: $a V without, $b V with the offset"
            }
        }
    }
    set problems
} -result {}

foreach {device seed} {nfet_01v8 203 pfet_01v8 204} {
    test direct-inside-$device "a direct 200-pair sigma of $device at 4/0.3, inside the fitted range, agrees with the fit within 20 %" -body {
        set table [mismatch::read $committed]
        set predicted [mismatch::predict $table $device 4 0.3]
        set measured [mismatch::direct $device 4 0.3 200 $seed $work]
        set deviation [expr {$measured / $predicted - 1}]
        puts [format "mismatch: %s 4/0.3 direct %.4g mV, from the fit %.4g mV, deviation %+.1f %%" \
            $device $measured $predicted [expr {100 * $deviation}]]
        expr {abs($deviation) <= 0.20 ? "" : [format "direct %.4g mV against %.4g mV" $measured $predicted]}
    } -result {}
}

foreach {device seed} {nfet_01v8 201 pfet_01v8 202} {
    test direct-$device "a direct 200-pair sigma of $device at 1.5/0.3 agrees with the committed AVT within 20 %" -body {
        set table [mismatch::read $committed]
        set predicted [mismatch::predict $table $device 1.5 0.3]
        set measured [mismatch::direct $device 1.5 0.3 200 $seed $work]
        set deviation [expr {$measured / $predicted - 1}]
        puts [format "mismatch: %s 1.5/0.3 direct %.4g mV, from AVT %.4g mV, deviation %+.1f %%" \
            $device $measured $predicted [expr {100 * $deviation}]]
        expr {abs($deviation) <= 0.20 ? "" : [format "direct %.4g mV against %.4g mV" $measured $predicted]}
    } -result {}
}

test regenerate-fit {fit-avt remakes the committed table byte for byte} -body {
    set out [file join $work regenerated]
    file delete -force $out
    mismatch::run $out [file join $work regenerated_runs]
    set channel [open [file join $out avt.tsv] rb]
    set fresh [::read $channel]
    close $channel
    set channel [open $committed rb]
    set kept [::read $channel]
    close $channel
    expr {$fresh eq $kept ? "same" : "differs"}
} -result same

cleanupTests

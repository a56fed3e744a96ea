# Parameter files

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root oroma lib params.tcl]
set cases [file join $root tests cases params]

test spice-number-suffixes {SI suffixes scale the mantissa} -body {
    lmap text {20m 1.9g 1.32n 2meg 1e-3 100f 50} {format %.6g [params::spice_number $text]}
} -result {0.02 1.9e+09 1.32e-09 2e+06 0.001 1e-13 50}

test spice-number-garbled {a garbled number fails} -body {
    params::spice_number 1.2.3k
} -returnCodes error -match glob -result {not a SPICE number*}

test design-files-agree {design/lna_params.tcl and .spice give the same sizes} -body {
    params::compare [params::read_tcl [file join $root design lna_params.tcl]] \
        [params::read_spice [file join $root design lna_params.spice]]
} -result {}

test design-units {the input row is built of equal units} -body {
    params::check_units [params::read_tcl [file join $root design lna_params.tcl]]
} -result {}

test tcl-missing-file {a missing file fails} -body {
    params::read_tcl [file join $cases nofile.tcl]
} -returnCodes error -match glob -result {parameter file missing*}

test spice-missing-file {a missing file fails} -body {
    params::read_spice [file join $cases nofile.spice]
} -returnCodes error -match glob -result {parameter file missing*}

test tcl-garbled-line {an unparsed Tcl line fails} -body {
    params::read_tcl [file join $cases garbled.tcl]
} -returnCodes error -match glob -result {*unparsed line*}

test spice-garbled-line {an unparsed SPICE line fails} -body {
    params::read_spice [file join $cases garbled.spice]
} -returnCodes error -match glob -result {*unparsed line*}

test spice-garbled-number {a garbled SPICE value fails} -body {
    params::read_spice [file join $cases badnumber.spice]
} -returnCodes error -match glob -result {*not a SPICE number*}

test empty-file {a file with no parameters fails} -body {
    params::read_spice [file join $cases empty.spice]
} -returnCodes error -match glob -result {*no parameters}

test compare-just-past {a size that differs by one part in 10^6 is reported} -body {
    params::compare {cf_w 9.0} {cf_w 9.000009}
} -result {{cf_w: 9.0 in Tcl, 9.000009 in SPICE}}

test compare-equal {equal sizes pass} -body {
    params::compare {cf_w 9.0 m0_l 0.15} {cf_w 9.0 m0_l 0.15 gm_dect 0.02}
} -result {}

test compare-missing {a size missing from the SPICE file is reported} -body {
    params::compare {cf_w 9.0 cx_w 10.3} {cf_w 9.0}
} -result {{cx_w: missing from the SPICE file}}

test units-broken {an M0 that is not N units is reported} -body {
    params::check_units {n_units 3 unit_nf 8 m0_wf 4.5 m0_nf 23 m0_w 103.5 ma_nf 8 ma_w 36
        m1_nf 24 m1_w 108 mac_nf 8 mac_w 36}
} -result {{m0_nf: 23, expected $n_units * $unit_nf = 24}}

test units-cascode-own-width {the cascodes may have wider fingers than the input row} -body {
    params::check_units {n_units 3 unit_nf 16 m0_wf 2.25 m0_nf 48 m0_w 108 ma_nf 16 ma_w 36
        m1_nf 24 m1_w 108 mac_nf 8 mac_w 36}
} -result {}

test units-cascode-width {a MAC finger other than M1's is reported} -body {
    params::check_units {n_units 3 unit_nf 16 m0_wf 2.25 m0_nf 48 m0_w 108 ma_nf 16 ma_w 36
        m1_nf 24 m1_w 108 mac_nf 8 mac_w 18}
} -result {{mac_w: 18, expected $mac_nf * double($m1_w) / $m1_nf = 36.0}}

test units-cascode-ratio {a MAC that is not one unit of M1 is reported} -body {
    params::check_units {n_units 3 unit_nf 16 m0_wf 2.25 m0_nf 48 m0_w 108 ma_nf 16 ma_w 36
        m1_nf 25 m1_w 112.5 mac_nf 8 mac_w 36}
} -result {{mac_nf: 8, expected double($m1_nf) / $n_units = 8.333333333333334}}

cleanupTests

# Noise breakdown of the schematic against second simulations and hand figures

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {spice limits params noisesim} {
    source [file join $root oroma lib $library.tcl]
}
source [file join $root benches nf.tcl]
set cases [file join $root tests cases noisesim]
file mkdir [file join $root build tests noisesim]
configure -tmpdir [file join $root build tests noisesim]

set corners [limits::corners [file join $root signoff lna.limits.toml]]
set typical [lindex $corners [lsearch -index 1 -exact $corners tt]]
set values [params::read_spice [file join $root design lna_params.spice]]
set kelvin [expr {[dict get $typical temp] + 273.15}]

# Run the typical DECT deck once for the cases that read it
puts "noisesim: tt DECT breakdown"
set started [clock milliseconds]
if {[catch {noisesim::run [makeDirectory tt_dect] $typical dect {}} typical_run]} {
    puts "noisesim: tt DECT run failed: $typical_run"
}
puts "noisesim: done in [expr {[clock milliseconds] - $started}] ms"

# Give a density table with one entry a group, shaped so that 1 + the terms misses F by a fraction
proc synthetic {miss} {
    set inoise 8.5e-10
    set onoise 5.0e-9
    set excess [expr {$inoise * $inoise / (4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    set factor [expr {1.0 + $excess}]
    set elements {
        m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8
        m.xdut.xcore.xma.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xmac.msky130_fd_pr__nfet_01v8
        r.xdut.xcore.xrd.rbody r.xdut.xcore.xrb.rbody m.xdut.xsw.xmsw.msky130_fd_pr__nfet_01v8
        r.xdut.xsw.xrp.rbody r.xdut.xrct.rbody r.xdut.xrcb.rbody rlg rls rcin
    }
    set power [expr {$onoise * $onoise * (1.0 + $factor * $miss / $excess) / [llength $elements]}]
    set densities [dict create frequency 1.9e9 inoise_spectrum $inoise onoise_spectrum $onoise]
    foreach element $elements {
        set separator [expr {[string index $element 0] eq "m" ? "." : "_"}]
        dict set densities onoise$separator$element [expr {sqrt($power)}]
    }

    # Split M0 into two parts and give the thermal part of a resistor
    set m0 onoise.m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8
    dict set densities $m0.id [expr {sqrt(0.75 * $power)}]
    dict set densities $m0.rg [expr {sqrt(0.25 * $power)}]
    dict set densities onoise_rlg_thermal [expr {sqrt($power)}]
    return $densities
}

# Sum of the terms and the figure of a plain inoise run

test sum-of-terms {1 + the sum of the terms equals the noise factor at tt in DECT mode} -body {
    set sum 1.0
    foreach share [dict values [dict get $typical_run terms]] {
        set sum [expr {$sum + $share}]
    }
    set factor [dict get $typical_run factor]
    puts [format "noisesim: NF %.3f dB, F %.4f, 1 + terms %.4f, gain %.2f dB" \
        [dict get $typical_run nf_db] $factor $sum [dict get $typical_run gain_db]]
    expr {abs($sum - $factor) <= 0.005 * $factor ? "ok" : "1 + terms $sum, F $factor"}
} -result ok

test plain-inoise {the figure agrees with benches/nf.tcl on a second run without the device summary} -body {
    puts "noisesim: tt DECT plain inoise run"
    set folder [makeDirectory tt_dect_plain]
    spice::prepare $folder
    set frequency [dict get $values f_dect]
    spice::run $folder [noisesim::deck $folder $typical dect {} $frequency 0] plain
    set points [nf::read_noise [file join $folder noise.txt]]
    set plain [nf::figure_db [lindex $points 0 1] 50]
    set summary [dict get $typical_run nf_db]
    puts [format "noisesim: plain %.4f dB, summary %.4f dB" $plain $summary]
    expr {abs($plain - $summary) < 0.05 ? "ok" : "plain $plain dB, summary $summary dB"}
} -result ok

# Series losses against hand figures

# In a single input mesh the noise voltage of Rls drives the same loop as the source, drain current
# included, so F = Rls / Rs * T / T0. At 1.9 GHz, 1.32 nH and Q 10 that is 1.576 / 50 * 300.15 / 290
# = 0.0326. CF, the switch branch and MA at RFSRC split the mesh, so ngspice gives somewhat less.
test rls-hand {the Rls term is within 20 % of Rls / Rs * T / T0} -body {
    set resistance [expr {2 * acos(-1) * [dict get $values f_dect] * [dict get $values ls] / [dict get $values q_ind]}]
    set hand [expr {$resistance / 50.0 * $kelvin / 290.0}]
    set simulated [dict get $typical_run terms ls]
    puts [format "noisesim: Rls %.3f ohm, hand %.4f, ngspice %.4f" $resistance $hand $simulated]
    expr {abs($simulated / $hand - 1.0) < 0.2 ? "ok" : "hand $hand, ngspice $simulated"}
} -result ok

# Rlg sits in the gate branch of the matched input, so F = Rlg / Rs * T / T0.
# At 1.9 GHz, 11.9 nH and Q 10 that is 14.21 / 50 * 300.15 / 290 = 0.294.
test rlg-hand {the Rlg term is within 20 % of Rlg / Rs * T / T0} -body {
    set resistance [expr {2 * acos(-1) * [dict get $values f_dect] * [dict get $values lg] / [dict get $values q_ind]}]
    set hand [expr {$resistance / 50.0 * $kelvin / 290.0}]
    set simulated [dict get $typical_run terms lg]
    puts [format "noisesim: Rlg %.3f ohm, hand %.4f, ngspice %.4f" $resistance $hand $simulated]
    expr {abs($simulated / $hand - 1.0) < 0.2 ? "ok" : "hand $hand, ngspice $simulated"}
} -result ok

test m0-parts {the parts of M0 add up to its total} -body {
    set sum 0.0
    foreach share [dict values [dict get $typical_run m0_parts]] {
        set sum [expr {$sum + $share}]
    }
    set total [dict get $typical_run terms m0]
    expr {abs($sum - $total) <= 1e-6 * $total && [dict exists $typical_run m0_parts id] ? "ok" : "parts $sum, total $total"}
} -result ok

test ideal-parts {lossless inductors and capacitors leave lg, ls and cin below 1e-3} -body {
    puts "noisesim: tt DECT run with ideal parts"
    set run [noisesim::run [makeDirectory tt_dect_ideal] $typical dect {q_ind 1e9 q_cap 1e9}]
    set terms [dict get $run terms]
    puts [format "noisesim: ideal lg %.2e, ls %.2e, cin %.2e" \
        [dict get $terms lg] [dict get $terms ls] [dict get $terms cin]]
    expr {max([dict get $terms lg], [dict get $terms ls], [dict get $terms cin]) < 1e-3 ? "ok" : $terms}
} -result ok

# Deck inputs

test unknown-override {an override name that the parameter file lacks fails} -body {
    noisesim::deck [makeDirectory unknown] $typical dect {nokit_l 1}
} -returnCodes error -match glob -result {unknown parameter nokit_l*}

test idle-override {an override that reaches neither the netlist nor the bench fails} -body {
    noisesim::deck [makeDirectory idle] $typical dect {n_units 4}
} -returnCodes error -match glob -result {override n_units reaches neither*}

test garbled-override {an override value that is not a SPICE number fails} -body {
    noisesim::deck [makeDirectory garbled_value] $typical dect {ls 1.0x}
} -returnCodes error -match glob -result {override ls: not a SPICE number*}

test unknown-mode {a mode other than dect or bt fails} -body {
    noisesim::deck [makeDirectory mode] $typical gsm {}
} -returnCodes error -result {unknown mode gsm: use dect or bt}

test missing-netlist {a missing schematic netlist fails} -body {
    set saved $noisesim::netlist
    set noisesim::netlist [file join $root build xschem nofile.spice]
    try {
        noisesim::deck [makeDirectory no_netlist] $typical dect {}
    } finally {
        set noisesim::netlist $saved
    }
} -returnCodes error -match glob -result {schematic netlist missing*run make netlists}

test size-override {a CF size override lands on the XCF line of the netlist copy} -body {
    set folder [makeDirectory sizes]
    set deck [noisesim::deck $folder $typical dect {cf_w 5.1 cf_l 5.1}]
    set channel [open [file join $folder lna_top.spice] r]
    set text [read $channel]
    close $channel
    list [lindex [regexp -line -inline {^XCF .*$} $text] 0] [regexp {\.include lna_top\.spice} $deck]
} -result {{XCF RFIN RFSRC sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1 m=1} 1}

test stale-netlist {a netlist size that differs from the parameter file fails} -body {
    set folder [makeDirectory stale]
    noisesim::write_netlist $noisesim::netlist [file join $folder lna_top.spice] \
        [dict replace $values cf_w 6.0] {}
} -returnCodes error -match glob -result {*XCF W=6.26, but cf_w is 6.0*run make netlists}

# Raw file reader

test raw-garbled {a garbled density fails} -body {
    noisesim::read_noise [file join $cases garbled.raw]
} -returnCodes error -match glob -result {*unparsed value '2.98430x0000000e-09'}

test raw-not-a-number {a density that is not a number fails} -body {
    noisesim::read_noise [file join $cases not_a_number.raw]
} -returnCodes error -match glob -result {*onoise_rlg is nan, not a density}

test raw-no-noise-plot {a raw file without the noise plot fails} -body {
    noisesim::read_noise [file join $cases ac_plot.raw]
} -returnCodes error -match glob -result {*no noise plot (plot is 'AC Analysis')}

test raw-no-onoise {a raw file without onoise_spectrum fails} -body {
    noisesim::read_noise [file join $cases no_onoise.raw]
} -returnCodes error -match glob -result {*onoise_spectrum missing}

test raw-missing-file {a missing raw file fails} -body {
    noisesim::read_noise [file join $cases nofile.raw]
} -returnCodes error -match glob -result {raw file missing*}

# Sum limit and grouping

test sum-inside {terms that miss F by 0.4 % pass} -body {
    set result [noisesim::breakdown [synthetic 0.004]]
    set sum 1.0
    foreach share [dict values [dict get $result terms]] {
        set sum [expr {$sum + $share}]
    }
    format %.4f [expr {$sum / [dict get $result factor]}]
} -result 1.0040

test sum-past-high {terms that miss F by 0.6 % above fail} -body {
    noisesim::breakdown [synthetic 0.006]
} -returnCodes error -match glob -result {1 + sum of the terms is *}

test sum-past-low {terms that miss F by 0.6 % below fail} -body {
    noisesim::breakdown [synthetic -0.006]
} -returnCodes error -match glob -result {1 + sum of the terms is *}

test parts-apart {parts count only in m0_parts, not again in the terms} -body {
    set result [noisesim::breakdown [synthetic 0.0]]
    list [lsort [dict keys [dict get $result m0_parts]]] [dict size [dict get $result devices]] \
        [format %.6f [expr {[dict get $result m0_parts id] / [dict get $result terms m0]}]]
} -result {{id rg} 13 0.750000}

test other-listed {an element that matches no group goes to other and is listed} -body {
    set densities [synthetic 0.0]
    set rlg [dict get $densities onoise_rlg]
    dict set densities onoise_rlg [expr {$rlg / sqrt(2.0)}]
    dict set densities onoise_rextra [expr {$rlg / sqrt(2.0)}]
    set result [noisesim::breakdown $densities]
    list [dict get $result other_devices] \
        [format %.6f [expr {[dict get $result terms other] / [dict get $result terms lg]}]]
} -result {rextra 1.000000}

test missing-group {a group without an onoise entry fails} -body {
    noisesim::breakdown [dict remove [synthetic 0.0] onoise_rls]
} -returnCodes error -result {no onoise entry for group ls}

test no-summary {densities without device entries fail} -body {
    noisesim::breakdown {frequency 1.9e9 inoise_spectrum 8.5e-10 onoise_spectrum 5e-9}
} -returnCodes error -match glob -result {no device entries*}

cleanupTests

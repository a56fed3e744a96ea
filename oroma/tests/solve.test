# LNA solver

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
foreach library {spice limits table params network passives solve noisesim swing study} {
    source [file join $root oroma lib $library.tcl]
}
source [file join $root benches gate_resistance.tcl]
set cases [file join $root tests cases solve]
set work [file join $root build tests solve]
file mkdir $work
configure -tmpdir $work

# Round a number for comparison
proc rounded {value {digits 4}} {
    format %.${digits}g $value
}

# Thesis equations

test thesis-hand {gm 20 mS, n 9 and 1.9 GHz give 530 fF, 1.32 nH and 11.9 nH (doc/first_sizing.md) within 1 %} -body {
    set thesis [solve::thesis 20e-3 9 1.9e9 50]
    list [expr {abs([dict get $thesis ct] / 530e-15 - 1) < 0.01}] \
        [expr {abs([dict get $thesis ls] / 1.32e-9 - 1) < 0.01}] \
        [expr {abs([dict get $thesis lg] / 11.9e-9 - 1) < 0.01}]
} -result {1 1 1}

test thesis-match {the thesis sizing gives gm Ls / Ct = 50 ohm and resonance at 1.9 GHz} -body {
    set thesis [solve::thesis 20e-3 9 1.9e9 50]
    set omega [expr {2 * acos(-1) * 1.9e9}]
    list [rounded [expr {20e-3 * [dict get $thesis ls] / [dict get $thesis ct]}]] \
        [rounded [expr {$omega ** 2 * ([dict get $thesis lg] + [dict get $thesis ls]) * [dict get $thesis ct]}]]
} -result {50 1}

# Appendix B quadratic and the CF bound.
# With Ct 530 and 332 fF and Cgg 135 and 130 fF, CF reaches zero at an off capacitance of
# (395^2 - 193 x 395) / 193 = 413.42 fF, since CX must then be 530 - 135 = 395 fF.

test quadratic-hand {the quadratic gives CX and CF that close both totals} -body {
    set split [solve::quadratic 530e-15 332e-15 135e-15 130e-15 50e-15]
    set cx [dict get $split cx]
    set cf [dict get $split cf]
    list [rounded [expr {(135e-15 + $cf + $cx) * 1e15}]] \
        [rounded [expr {(130e-15 + $cf + $cx * 50e-15 / ($cx + 50e-15)) * 1e15}]]
} -result {530 332}

test quadratic-bound-inside {an off capacitance just inside the CF bound passes} -body {
    set split [solve::quadratic 530e-15 332e-15 135e-15 130e-15 413.0e-15]
    solve::check_split $split
    expr {[dict get $split cf] > 0}
} -result 1

test quadratic-bound-past {an off capacitance just past the CF bound fails} -body {
    solve::check_split [solve::quadratic 530e-15 332e-15 135e-15 130e-15 413.9e-15]
} -returnCodes error -match glob -result {the sizing needs CF below zero*}

test quadratic-no-switch {totals that need no switched capacitor fail} -body {
    solve::quadratic 332e-15 332e-15 135e-15 130e-15 50e-15
} -returnCodes error -match glob -result {no switched capacitor fits*}

# Small-signal network

test network-divider {a 1 k over 3 k divider gives 0.75 of its drive} -body {
    set net [network::new 1e9]
    network::resistor net top r a b 1000 0
    network::resistor net bottom r b 0 3000 0
    network::resistor net drive r a 0 1e-3 0
    rounded [lindex [dict get [network::voltages $net {a {1000.0 0.0}}] b] 0] 6
} -result 0.75

test network-pad {a matched 3 dB pad between 50 ohm ends has NF 3.00 dB at 290 K} -body {
    set net [network::new 1e9]
    network::resistor net rs source in 0 50 290
    network::resistor net r1 pad in 0 292.40 290
    network::resistor net r2 pad in out 17.614 290
    network::resistor net r3 pad out 0 292.40 290
    network::resistor net rl load out 0 50 0
    set source 0.0
    set total 0.0
    foreach term [network::noise_at $net out] {
        lassign $term name group density
        set total [expr {$total + $density}]
        if {$group eq "source"} {
            set source [expr {$source + $density}]
        }
    }
    format %.2f [expr {10 * log10($total / $source)}]
} -result 3.00

test network-vccs-sign {a transconductance into a load inverts} -body {
    set net [network::new 1e9]
    network::resistor net input r g 0 1 0
    network::vccs net m d 0 g 0 0.01
    network::resistor net load r d 0 1000 0
    rounded [lindex [dict get [network::voltages $net {g {1.0 0.0}}] d] 0]
} -result -10

test network-singular {a floating node fails} -body {
    set net [network::new 1e9]
    network::capacitor net c a b 0.0
    network::resistor net r r a 0 50 0
    network::voltages $net {a {1.0 0.0}}
} -returnCodes error -match glob -result {singular network*}

# Inputs and tables

test inputs-read {the committed inputs read with their lists} -body {
    set inputs [solve::read_inputs oroma/inputs/lna.tcl]
    list [dict get $inputs n_units] [llength [dict get $inputs n_values]] [dict get $inputs headroom]
} -result {3 10 0.05}

foreach {name text message} {
    missing-name "set f_dect 1.9e9\n" {*: f_bt missing}
    garbled "set f_dect 1.9GHz\n" {*value of f_dect is not a number: 1.9GHz}
    unparsed "f_dect = 1.9e9\n" {*unparsed line: f_dect = 1.9e9}
    twice "set f_dect 1.9e9\nset f_dect 2e9\n" {*f_dect set twice}
} {
    test inputs-$name "solve inputs that are $name fail" -body {
        set path [makeFile $text inputs_$name.tcl]
        solve::read_inputs $path
    } -returnCodes error -match glob -result $message
}

test inputs-missing-file {a missing inputs file fails} -body {
    solve::read_inputs [file join $cases nofile.tcl]
} -returnCodes error -match glob -result {solve inputs missing*}

test inputs-unknown {an input the solver does not know fails} -body {
    set text [string map {"set headroom 0.05" "set headroom 0.05\nset headrom 0.05"} \
        [read [set channel [open oroma/inputs/lna.tcl]]]][close $channel]
    solve::read_inputs [makeFile $text inputs_unknown.tcl]
} -returnCodes error -match glob -result {*unknown input headrom}

set typical {name tt process tt vdd 1.8 temp 27}
foreach {name source message} {
    truncated truncated.tsv {*truncated*}
    garbled garbled.tsv {*is not a number*}
    no-noise small.tsv {*no sid_gm column, run make tables}
} {
    test table-$name "a $name table fails with a clear error" -body {
        set folder [makeDirectory tables_$name]
        file copy -force [file join $root tests cases table $source] [file join $folder nfet_01v8_tt_27.tsv]
        solve::load_table $folder nfet_01v8 $typical
    } -returnCodes error -match glob -result $message
}

test table-missing {a missing table fails} -body {
    solve::load_table [makeDirectory tables_none] nfet_01v8 $typical
} -returnCodes error -match glob -result {table missing*}

# Corner figures of the kit, for the switch of the committed design only
puts "measuring the kit for the solver tests in $work"
set corners [limits::corners signoff/lna.limits.toml]
set inputs [solve::read_inputs oroma/inputs/lna.tcl]
dict set inputs msw_widths [expr {int([dict get [params::read_tcl design/lna_params.tcl] msw_w])}]
set kit [solve::kit_figures $inputs $corners [file join $work kit]]
set tables [solve::tables tests/cases/gmid $corners]
set limits [solve::bars [limits::rows signoff/lna.limits.toml]]
set design [solve::from_params $inputs $kit [params::read_tcl design/lna_params.tcl] \
    [params::read_spice design/lna_params.spice]]

test bias-outside-vds {a supply that puts M0 below the table's drain voltages fails, not extrapolates} -body {
    set realised [solve::at_corner [dict merge $design {vcas_fraction 0.2}] $kit tt]
    solve::mode_point $realised $tables tt dect 1.8
} -returnCodes error -match glob -result {M0 drain voltage * lies outside the table*}

test bias-outside-gm {a gm that the device can't reach in the table fails} -body {
    set realised [solve::at_corner [dict merge $design {gm_dect 5.0}] $kit tt]
    solve::mode_point $realised $tables tt dect 1.8
} -returnCodes error -match glob -result {gm_w never reaches*}

test bench-gm {the bench gm of the DC point equals the target} -body {
    set realised [solve::at_corner $design $kit tt]
    set op [solve::mode_point $realised $tables tt dect 1.8]
    rounded [expr {[dict get $op gm_bench] / [dict get $design gm_dect]}] 3
} -result 1

test noise-lg-hand {the Lg term is close to Rlg / Rs times T / 290 K at the DECT centre} -body {
    set noise [solve::noise $design $tables $kit tt dect 1.8]
    set hand [expr {2 * acos(-1) * 1.9e9 * [dict get $design lg] / 10 / 50 * 300.15 / 290}]
    expr {abs([dict get $noise terms lg] / $hand - 1) < 0.1}
} -result 1

test centre-hits {centring puts both resonances within 1e-5 of their centres} -body {
    set realised [solve::at_corner $design $kit tt]
    set dect [solve::mode_point $realised $tables tt dect 1.8]
    set bt [solve::mode_point $realised $tables tt bt 1.8]
    set centred [solve::centre $realised $dect $bt]
    list [expr {abs([solve::resonance $centred $dect dect 1.9e9] / 1.9e9 - 1) < 1e-5}] \
        [expr {abs([solve::resonance $centred $bt bt 2.4e9] / 2.4e9 - 1) < 1e-5}]
} -result {1 1}

test headroom-rejects {a headroom the block can't leave fails the bias choice} -body {
    solve::bias [dict merge $design {headroom 0.5}] $tables $kit $limits
} -returnCodes error -match glob -result {no VCAS and RD leave 500 mV of headroom*}

test mim-side-bounds {a MiM side under the 2 um the layout draws fails} -body {
    solve::mim_side $kit tt 5e-15
} -returnCodes error -match glob -result {*outside the 2.0 to 30.0 um that the layout draws}

# Picks with unequal values in both orders

test least-first {the least NF is picked when it comes first} -body {
    dict get [solve::least {{status ok nf 2.0 id a} {status ok nf 3.0 id b}} nf] id
} -result a

test least-second {the least NF is picked when it comes second} -body {
    dict get [solve::least {{status ok nf 3.0 id a} {status ok nf 2.0 id b}} nf] id
} -result b

test least-skips-rejected {a rejected record with a lower NF is passed over} -body {
    dict get [solve::least {{status "needs CF below zero" nf 1.0 id a} {status ok nf 2.0 id b}} nf] id
} -result b

test least-none {no acceptable record fails} -body {
    solve::least {{status "needs CF below zero" nf 1.0}} nf
} -returnCodes error -match glob -result {no candidate meets*}

test margin-first {the least margin is picked when it comes first} -body {
    solve::least_margin {m0 {margin 0.03} m1 {margin 0.08}}
} -result {m0 0.03}

test margin-second {the least margin is picked when it comes second} -body {
    solve::least_margin {m0 {margin 0.08} m1 {margin 0.03}}
} -result {m1 0.03}

test supply-worst-orders {the supply row of the least margin is picked in both orders} -body {
    list [dict get [solve::worst_row {{mode bt margin_ma 0.1} {mode dect margin_ma 1.5}}] mode] \
        [dict get [solve::worst_row {{mode dect margin_ma 1.5} {mode bt margin_ma 0.1}}] mode]
} -result {bt bt}

test best-n-orders {the n of the least slow-corner NF is picked in both orders, skipping CF misses} -body {
    list [solve::best_n {{n 4 cf_ok 1 nf_ss_q 3.5} {n 9 cf_ok 1 nf_ss_q 3.2} {n 16 cf_ok 0 nf_ss_q 3.0}}] \
        [solve::best_n {{n 9 cf_ok 1 nf_ss_q 3.2} {n 4 cf_ok 1 nf_ss_q 3.5}}]
} -result {9 9}

test falls-orders {a falling list falls, a list with one rise does not} -body {
    list [study::falls {3 2 1}] [study::falls {3 1 2}] [study::falls {1 2 3}]
} -result {1 0 0}

# Budget against ngspice

puts "running the noise budget against ngspice at tt"
set point [study::check_point $design $tables $kit tt dect [file join $work noise_tt]]

test budget-ngspice {every noise term above 10 % of F - 1 agrees with ngspice within a factor of 1.4} -body {
    dict get $point misses
} -result {}

test budget-ngspice-total {the model's NF agrees with ngspice within 0.3 dB at tt} -body {
    expr {abs([dict get $point model nf_db] - [dict get $point ngspice nf_db]) < 0.3}
} -result 1

test budget-catches-double {a model with twice the M0 channel noise is caught} -body {
    set model [dict get $point model]
    dict set model terms m0 [expr {2 * [dict get $model terms m0]}]
    dict set model factor [expr {[dict get $model factor] + [dict get $model terms m0] / 2}]
    dict get [study::compare_terms $model [dict get $point ngspice]] misses
} -result m0

test budget-catches-half {a model with half the Lg loss is caught} -body {
    set model [dict get $point model]
    dict set model factor [expr {[dict get $model factor] - [dict get $model terms lg] / 2}]
    dict set model terms lg [expr {[dict get $model terms lg] / 2}]
    dict get [study::compare_terms $model [dict get $point ngspice]] misses
} -result lg

puts "running the n trend against ngspice"
set trend [study::check_trend $design $tables $kit [file join $work trend]]

test trend-ngspice {with ideal parts NF falls with n in the model and in ngspice} -body {
    list [study::falls [lmap row $trend {dict get $row model_db}]] [study::falls [lmap row $trend {dict get $row ngspice_db}]]
} -result {1 1}

test trend-agrees {the model and ngspice agree within 0.5 dB at each n} -body {
    lmap row $trend {expr {abs([dict get $row model_db] - [dict get $row ngspice_db]) < 0.5}}
} -result {1 1 1}

# Result file

test result-missing {a missing result fails} -body {
    solve::read_result [file join $cases nofile.tcl]
} -returnCodes error -match glob -result {solve result missing*}

test result-foreign {a result without the generator line fails} -body {
    solve::read_result [makeFile "design {}\n" result_foreign.tcl]
} -returnCodes error -match glob -result {*not written by oroma solve}

test result-truncated {a result cut before its budgets fails} -body {
    set path [file join $root build tests solve_results cut.tcl]
    solve::write_result {design {n 9} predictions {}} $path test
    solve::read_result $path
} -returnCodes error -match glob -result {*no budgets (truncated?)}

test result-garbled {a result with an unparsed line fails} -body {
    solve::read_result [file join $cases garbled_result.tcl]
} -returnCodes error -match glob -result {*unparsed line}

test result-round-trip {a written result reads back} -body {
    set path [file join $root build tests solve_results good.tcl]
    set result {design {n 9} predictions {} budgets {} supply {} headroom {} study {}}
    solve::write_result $result $path test
    dict get [solve::read_result $path] design n
} -result 9

cleanupTests

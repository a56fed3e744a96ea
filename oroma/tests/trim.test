# Match trim

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
foreach library {spice limits table params network passives solve noisesim swing study emit trim} {
    source [file join $root oroma lib $library.tcl]
}
source [file join $root benches gate_resistance.tcl]
set work [file join $root build tests trim]
file mkdir $work

# Least S11 of a sweep

test minimum-parabola {a minimum between samples is placed on the parabola through its neighbours} -body {
    # y = (f - 2.03)^2 sampled at 1, 2 and 3 has its vertex at 2.03
    set frequencies {1.0 2.0 3.0 4.0}
    set values [lmap f $frequencies {expr {($f - 2.03) ** 2}}]
    format %.4f [lindex [trim::s11_minimum $frequencies $values] 0]
} -result 2.0300

test minimum-edge {a minimum at the edge of the sweep fails} -body {
    trim::s11_minimum {1 2 3} {-30 -20 -10}
} -returnCodes error -match glob -result {the least S11 lies at the edge of the sweep*}

test minimum-short {a sweep of two points fails} -body {
    trim::s11_minimum {1 2} {-30 -20}
} -returnCodes error -match glob -result {an S11 sweep needs three*}

# Figures printed by signoff sim

test figures-read {the figures of one bench are read from the output of signoff sim} -body {
    trim::figures s11min_bt "s11min_bt tt: s11_min_db=-30.32, f_min_mhz=2399.9, f_min_edge=0\nNot a sign-off."
} -result {s11_min_db -30.32 f_min_mhz 2399.9 f_min_edge 0}

test figures-garbled {a garbled figure fails} -body {
    trim::figures gm_dect "gm_dect tt: vout_dc=1.2, gm_error_pct=-0.4x"
} -returnCodes error -result {signoff sim gm_dect: unparsed figure 'gm_error_pct=-0.4x'}

test figures-none {output without the bench's figures fails} -body {
    trim::figures gm_dect "gm_bt tt: vout_dc=1.2\nerror: netlist"
} -returnCodes error -match glob -result {signoff sim gm_dect printed no figures*}

# The committed design, its kit at tt and the model's slopes
puts "measuring the kit at tt"
set corners [limits::corners signoff/lna.limits.toml]
set typical [lsearch -inline -index 1 $corners tt]
set inputs [solve::read_inputs oroma/inputs/lna.tcl]
set switch [expr {int([dict get [params::read_tcl design/lna_params.tcl] msw_w])}]
set kit [solve::kit_figures [dict merge $inputs [list msw_widths $switch]] [list $typical] [file join $work kit]]
set tables [dict create tt [solve::load_table tests/cases/gmid nfet_01v8 $typical]]
set design [solve::from_params $inputs $kit [params::read_tcl design/lna_params.tcl] \
    [params::read_spice design/lna_params.spice]]
set slopes [trim::jacobian $design $tables $kit]
set vg [dict create dect [dict get [params::read_spice design/lna_params.spice] vg_dect] \
    bt [dict get [params::read_spice design/lna_params.spice] vg_bt]]

# Move CX by 6 % of its capacitance
proc off_by {design kit fraction} {
    set farads [expr {(1 + $fraction) * [solve::mim_farads $kit tt [dict get $design cx_side]]}]
    dict set design cx_side [solve::mim_side $kit tt $farads]
    return $design
}

# Fit of the extra capacitance

test extras-fit {extras put into the model are found again from its resonances} -body {
    set planted [dict merge $design {extra_gs 55e-15 extra_cxb 30e-15}]
    set minima [trim::model_measure $tables $kit $planted 0]
    set fitted [trim::fit_extras [dict merge $design {extra_gs 0 extra_cxb 0}] $tables $kit $minima]
    list [format %.1f [expr {[dict get $fitted extra_gs] * 1e15}]] [format %.1f [expr {[dict get $fitted extra_cxb] * 1e15}]]
} -result {55.0 30.0}

# Trim on the model's network

set model_targets [trim::model_measure $tables $kit $design 0]
set start [off_by $design $kit 0.06]
set counted [trim::centre $start $kit $slopes $model_targets [list trim::model_measure $tables $kit] 10 1e-6]
set needed [dict get $counted steps]
puts "the model trim from CX 6 % off needs $needed steps"

test model-limit-past {a step limit of exactly the steps needed passes} -body {
    dict get [trim::centre $start $kit $slopes $model_targets [list trim::model_measure $tables $kit] $needed 1e-6] steps
} -result $needed

test model-limit-short {a step limit one short of the steps needed fails with its figures} -body {
    trim::centre $start $kit $slopes $model_targets [list trim::model_measure $tables $kit] [expr {$needed - 1}] 1e-6
} -returnCodes error -match glob -result "the trim did not converge in [expr {$needed - 1}] steps: the minima sit at * MHz*"

test model-unreachable {a Bluetooth target the capacitors can't reach fails with its figures} -body {
    trim::centre $design $kit $slopes [dict replace $model_targets bt 3.6e9] [list trim::model_measure $tables $kit] 10 0.001
} -returnCodes error -match glob -result {the trim needs CF*MHz*}

# Trim on the schematic

puts "measuring the schematic minima of the committed design"
set targets [trim::schematic $design $kit $vg [file join $work target]]
puts [format "  %.1f and %.1f MHz" [expr {[dict get $targets dect] / 1e6}] [expr {[dict get $targets bt] / 1e6}]]

test schematic-converges {the trim on the schematic converges from CX 6 % off in fewer steps than its limit} -body {
    set limit 6
    set trimmed [trim::centre $start $kit $slopes $targets [list trim::schematic_measure $kit $vg [file join $work converge]] \
        $limit 0.003]
    set history [dict get $trimmed history]
    puts [format "  from %.2f MHz off in DECT, %d steps" [expr {([dict get [lindex $history 0] minima dect] - [dict get $targets dect]) / 1e6}] \
        [dict get $trimmed steps]]
    list [expr {[dict get $trimmed steps] < $limit}] [expr {[dict get $trimmed steps] > 0}] \
        [expr {abs([dict get $trimmed design cx_side] - [dict get $design cx_side]) <= 0.1}]
} -result {1 1 1}

cleanupTests

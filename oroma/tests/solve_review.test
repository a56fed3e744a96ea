# Review cases of oroma solve

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
foreach library {spice limits table params network passives solve noisesim swing study} {
    source [file join $root oroma lib $library.tcl]
}
source [file join $root benches gate_resistance.tcl]
set work [file join $root build tests solve_review]
file mkdir $work

puts "review: measuring the kit figures"
set corners [limits::corners signoff/lna.limits.toml]
set inputs [solve::read_inputs oroma/inputs/lna.tcl]
set committed_switch [expr {int([dict get [params::read_tcl design/lna_params.tcl] msw_w])}]
set kit [solve::kit_figures [dict merge $inputs [list msw_widths [lsort -unique -integer [list 72 $committed_switch]]]] \
    $corners [file join $work kit]]
set tables [solve::tables tests/cases/gmid $corners]
set limits [solve::bars [limits::rows signoff/lna.limits.toml]]
foreach corner $corners {
    dict set limits vdd_[dict get $corner name] [dict get $corner vdd]
}
set design [solve::from_params $inputs $kit [params::read_tcl design/lna_params.tcl] \
    [params::read_spice design/lna_params.spice]]

# Run a sizing on a small candidate set, so that the whole solve::run takes seconds
set small [dict merge $inputs {finger_widths 2.25 unit_fingers 16 n_values {4 9} msw_widths 72
    vcas_fractions {0.76 0.77 0.78 0.80 0.82}}]
puts "review: sizing the small candidate set with solve::run"
set small_run [solve::run $small $tables $kit $limits [file join $work small]]
set sized [dict get $small_run design]

# Run the sizing in ngspice at ss, DECT mode, with the model's VG, as study::check_sized does
puts "review: running the small sizing in ngspice at ss"
set sized_model [study::model_point $sized $tables $kit ss dect]
set overrides [dict create vg_dect [format %.5f [dict get $sized_model vg]]]
foreach name {m0_w m0_nf ma_w ma_nf m1_w m1_nf mac_w mac_nf msw_w msw_nf rd_l rcas_top_l rcas_bot_l ls lg cin} {
    dict set overrides $name [dict get $sized $name]
}
foreach {name side} {cf_w cf_side cf_l cf_side cx_w cx_side cx_l cx_side} {
    dict set overrides $name [dict get $sized $side]
}
set sized_spice [noisesim::run [file join $work sized] [dict get $kit corners ss] dect $overrides]

# Corner figures

test corner-restated {a design already taken to tt and then asked for ss carries the ss figures} -body {
    set at_tt [solve::at_corner $design $kit tt]
    set at_ss [solve::at_corner $at_tt $kit ss]
    set hand [solve::poly_ohms $kit ss [dict get $design rd_w] [dict get $design rd_l]]
    list [dict get $at_ss corner] [format %.1f [dict get $at_ss rd_ohms]] [format %.1f $hand]
} -result {ss 268.8 268.8}

test sized-vout-ngspice {the ss DECT output voltage the solver uses for its own sizing agrees with ngspice within 30 mV} -body {
    set result [solve::margins $sized $tables $kit ss dect [dict get $kit vdd ss] [dict get $limits p1db_dect]]
    set model [dict get $result op vout]
    set spice [dict get $sized_spice vout_dc]
    puts [format "    solver %.3f V, ngspice %.3f V" $model $spice]
    expr {abs($model - $spice) < 0.030}
} -result 1

test sized-headroom-ss {the solver's own sizing keeps 50 mV of headroom at ss in DECT mode with ss figures} -body {
    set result [solve::margins [dict remove $sized corner] $tables $kit ss dect [dict get $kit vdd ss] \
        [dict get $limits p1db_dect]]
    puts [format "    least margin %s %.0f mV" [lindex [dict get $result worst] 0] [expr {[lindex [dict get $result worst] 1] * 1e3}]]
    expr {[lindex [dict get $result worst] 1] >= [dict get $inputs headroom]}
} -result 1

# Rows the solver predicts but does not enforce

test nf-bar-enforced {a sizing whose predicted ss DECT noise figure breaks the nf_dect bar fails} -body {
    solve::run $small $tables $kit [dict merge $limits {nf_dect 3.0}] [file join $work small_bar]
} -returnCodes error -match glob -result {*nf_dect*}

test rank-score-holds {the ss DECT noise figure that ranked the pick is within 0.1 dB of the final budget} -body {
    set ranked [dict get $small_run pick nf_ss_dect]
    set final [dict get $small_run budgets ss dect nf_db]
    puts [format "    ranked %.2f dB, final %.2f dB" $ranked $final]
    expr {abs($ranked - $final) < 0.1}
} -result 1

# Picks that depend on the order of the inputs

test bias-order {VCAS and RD do not depend on the order of rd_lengths} -body {
    set rising [solve::bias $design $tables $kit $limits]
    set falling [solve::bias [dict replace $design rd_lengths [lreverse [dict get $design rd_lengths]]] $tables $kit $limits]
    expr {[dict get $rising vcas_fraction] == [dict get $falling vcas_fraction] &&
        [dict get $rising rd_l] == [dict get $falling rd_l]}
} -result 1

# Headroom with gm at the tolerance the supply rows already use

test headroom-gm-tolerance {the chosen VCAS and RD keep 50 mV at ss with gm at its upper tolerance} -body {
    set chosen [solve::bias $design $tables $kit $limits]
    set high [dict get $chosen gm_dect]
    dict set chosen gm_dect [expr {$high * (1.0 + [dict get $chosen gm_tolerance])}]
    set result [solve::margins $chosen $tables $kit ss dect [dict get $kit vdd ss] [dict get $limits p1db_dect]]
    puts [format "    least margin %s %.0f mV at %.2f mS" [lindex [dict get $result worst] 0] \
        [expr {[lindex [dict get $result worst] 1] * 1e3}] [expr {[dict get $chosen gm_dect] * 1e3}]]
    expr {[lindex [dict get $result worst] 1] >= [dict get $inputs headroom]}
} -result 1

# A candidate that fails a later step is rejected, not fatal

test rank-rejects {a candidate whose ss DC point can't reach its gm is recorded as rejected} -body {
    set few [dict merge $inputs {finger_widths 2.0 unit_fingers 12 n_values 9 msw_widths 96}]
    set records [solve::rank $few $tables $kit $limits]
    lmap record $records {expr {[dict get $record status] ne "ok"}}
} -result 1

# Centring

test centre-unconverged {centring fails when the resonance can't reach the centre} -setup {
    rename solve::resonance review_resonance
    proc solve::resonance {design op mode centre} {
        set name [expr {$mode eq "bt" ? "cf" : "cx"}]
        set x [expr {([dict get $design $name] - 100e-15) / 100e-15}]
        set root [expr {$x < 0 ? -pow(-$x, 1.0 / 3) : pow($x, 1.0 / 3)}]
        return [expr {$centre * (1.0 - 0.1 * $root)}]
    }
} -body {
    set realised [solve::at_corner $design $kit tt]
    if {[catch {solve::centre $realised {} {}} message]} {
        return failed
    }
    format "returned %.3g off the DECT centre" [expr {[solve::resonance $message {} dect 1.9e9] / 1.9e9 - 1}]
} -cleanup {
    rename solve::resonance {}
    rename review_resonance solve::resonance
} -result failed

test cf-allowance {a final CF below the wiring allowance fails the split check} -body {
    solve::check_split [dict create cf 10e-15 cx 300e-15 cf_allowance [dict get $inputs cf_allowance]]
} -returnCodes error -match glob -result {*CF*}

# ngspice checks that report but never fail

puts "review: running the committed design's one-tone transient at ss"
set swing_check [study::check_swing $design $tables $kit $limits [file join $work swing]]

test swing-agrees {the tables' ss DECT margins with swing are at most 20 mV above the transient's least margins} -body {
    lmap device {m0 m1} {
        set tables_margin [dict get $swing_check tables $device margin]
        set least [dict get $swing_check transient $device min_margin]
        puts [format "    %s tables %.0f mV, transient %.0f mV" $device [expr {$tables_margin * 1e3}] [expr {$least * 1e3}]]
        expr {$tables_margin - $least <= 0.020}
    }
} -result {1 1}

test swing-check-fails {the swing check fails when the transient leaves less than the headroom} -body {
    set least [dict get $swing_check transient m1 min_margin]
    puts [format "    transient M1 margin %.0f mV" [expr {$least * 1e3}]]
    if {[catch {study::check_swing $design $tables $kit $limits [file join $work swing_again]}]} {
        return failed
    }
    return accepted
} -result failed

test sized-check-reported {the report gives the ngspice noise figure of the solver's own sizing} -body {
    puts [format "    ngspice NF of the sizing %.2f dB, planted in the result as 7.654 dB to find it" [dict get $sized_spice nf_db]]
    set sized_check [dict create model_db [dict get $sized_model nf_db] ngspice_db 7.654 \
        model_gm [dict get $sized_model gm] ngspice_gm [dict get $sized_spice m0_gm] vg [dict get $sized_model vg]]
    set result [dict create design $sized study {} records {} \
        budgets [dict create tt [dict create dect [solve::noise $sized $tables $kit tt dect 1.8] \
            bt [solve::noise $sized $tables $kit tt bt 1.8]] \
            ss [dict create dect [solve::noise $sized $tables $kit ss dect 1.62] bt [solve::noise $sized $tables $kit ss bt 1.62]]] \
        headroom [dict create dect [dict get $swing_check tables] bt [dict get $swing_check tables]] \
        supply {rows {}} study_n [dict get $sized n] \
        transient [dict create device m1 margin 0.1] \
        checks [dict create points {} trend {} swing $swing_check sized [dict merge $sized_check {misses {}}]]]
    set text [study::markdown $result $limits test]
    expr {[string first 7.65 $text] >= 0}
} -result 1

# DC drop at RFSRC

test rfsrc-drop {the DC voltage at RFSRC counts the replica's current as well as M0's} -body {
    set op [solve::mode_point [solve::at_corner $design $kit ss] $tables ss dect [dict get $kit vdd ss]]
    set raw [spice::read_raw [file join $work swing op.raw]]
    set spice [lindex [spice::column $raw v(rfsrc)] 0]
    set rls [solve::series_ohms inductor [dict get $design ls] [dict get $design q_ind] [dict get $design f_dect]]
    set hand [expr {[dict get $op current] * (1.0 + 1.0 / [dict get $design n_units]) * $rls}]
    puts [format "    model %.2f mV, hand %.2f mV, ngspice %.2f mV" [expr {[dict get $op vs] * 1e3}] \
        [expr {$hand * 1e3}] [expr {$spice * 1e3}]]
    list [expr {abs([dict get $op vs] / $spice - 1) < 0.05}] [expr {abs($hand / $spice - 1) < 0.05}]
} -result {1 1}

cleanupTests

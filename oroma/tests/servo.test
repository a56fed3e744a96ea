# gm servo study

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
foreach library {spice limits characterise mismatch table params network passives solve noisesim swing study check_solver emit trim servo opamp} {
    source [file join $root oroma lib $library.tcl]
}
source [file join $root benches gate_resistance.tcl]
set cases [file join $root tests cases servo]
set work [file join $root build tests servo]
file delete -force $work
file mkdir $work
set failures [dict create]

# Compare a value with a reference within a relative tolerance, giving both when it misses
proc near {value reference tolerance} {
    if {abs($value - $reference) <= $tolerance * abs($reference)} {
        return near
    }
    return [format "%.6g against %.6g, off by %.3g %%" $value $reference [expr {100.0 * ($value / $reference - 1)}]]
}

# Compare a value with a reference within an absolute tolerance, giving both when it misses
proc within {value reference tolerance} {
    if {abs($value - $reference) <= $tolerance} {
        return within
    }
    return [format "%.6g against %.6g, off by %.3g" $value $reference [expr {$value - $reference}]]
}

# Run one step of the set-up at the top level, noting a failure for the tests that need it
proc step {name title script} {
    puts "servo: $title"
    set started [clock milliseconds]
    if {[catch {uplevel #0 $script} message]} {
        puts "servo: $title failed: $message"
        dict set ::failures $name $message
    }
    puts "servo: $title took [expr {[clock milliseconds] - $started}] ms"
}

# Fail a test whose set-up steps failed
proc needs {args} {
    foreach name $args {
        if {[dict exists $::failures $name]} {
            error "the set-up step '$name' failed: [dict get $::failures $name]"
        }
    }
}

# Give the solve result when it is newer than all it is made from, or else solve afresh into the work folder
proc solve_result {} {
    set path build/oroma/solve/lna.tcl
    set sources [concat {oroma/inputs/lna.tcl signoff/lna.limits.toml design/lna_params.tcl design/lna_params.spice
        oroma/lib/solve.tcl} [glob tests/cases/gmid/*.tsv]]
    if {[file exists $path]} {
        set newer [lmap source $sources {expr {[file mtime $source] > [file mtime $path] ? $source : [continue]}}]
        if {[llength $newer] == 0} {
            puts "servo: taking the solve result $path"
            return $path
        }
        puts "servo: $path is older than [lindex $newer 0]"
    }
    puts "servo: running oroma solve on the committed inputs, about a minute"
    set out [file join $::work solve lna.tcl]
    if {[catch {exec [info nameofexecutable] oroma/oroma.tcl solve --out $out --work [file join $::work solve] \
        --doc "" 2>@1} output]} {
        error "oroma solve failed: [lindex [split $output \n] end]"
    }
    puts [lindex [split $output \n] end]
    return $out
}

# Give the deck row of one mode and offset
proc deck_row {mode vos} {
    foreach row $::decks {
        if {[dict get $row mode] eq $mode && [dict get $row vos] == $vos} {
            return $row
        }
    }
    error "no deck row in $mode mode at offset $vos"
}

# Give one term of a budget
proc term {budget key} {
    foreach term [dict get $budget terms] {
        if {[dict get $term key] eq $key} {
            return $term
        }
    }
    error "no $key term in the budget"
}

# Give the slope of a body shift list around one source voltage, over a window of 20 mV
proc body_slope {shifts vsb} {
    set low [expr {max(0.0, $vsb - 0.01)}]
    set high [expr {min(0.79, $vsb + 0.01)}]
    return [expr {([passives::shift_at $shifts $high] - [passives::shift_at $shifts $low]) / ($high - $low)}]
}

# Give a table of a square-law nfet, ID / W = kp / 2 (VGS - VT)^2, with no drain dependence.
# The gate axis runs in log steps of the overdrive from 1 mV, so that the cubics of
# servo::point follow the square law down to the least current the loop search tries.
proc square_law_table {kp vt top} {
    set overdrives {}
    for {set index 0} {$index < 100} {incr index} {
        lappend overdrives [expr {0.001 * ($top / 0.001) ** ($index / 99.0)}]
    }
    set data [dict create id_w {} gm_id {} gds_id {} vdsat {} sid_gm {} cgg_w {}]
    foreach vds {0.0 1.8} {
        foreach overdrive $overdrives {
            dict lappend data id_w [expr {$kp / 2 * $overdrive ** 2}]
            dict lappend data gm_id [expr {2.0 / $overdrive}]
            dict lappend data gds_id 0.0
            dict lappend data vdsat $overdrive
            dict lappend data sid_gm [expr {2.0 / 3}]
            dict lappend data cgg_w 1e-15
        }
    }
    set gates [lmap overdrive $overdrives {expr {$vt + $overdrive}}]
    return [dict create path square_law meta {temp 27} columns {l vds vgs id_w gm_id gds_id vdsat sid_gm cgg_w} \
        axes [dict create l {0.15} vds {0.0 1.8} vgs $gates] data $data]
}

# Give a sizing with branch B's body effect taken out at every corner and mode
proc without_body {sizing} {
    foreach corner [dict keys [dict get $sizing body]] {
        foreach mode {dect bt} {
            dict set sizing body $corner $mode {{0 0.0} {0.8 0.0}}
        }
    }
    return $sizing
}

# Give the fit row of one device in the AVT file, read straight from its columns
proc avt_row {device} {
    set channel [open tests/cases/mismatch/avt.tsv r]
    set lines [split [read $channel] \n]
    close $channel
    set header [split [lsearch -inline -glob $lines "fit\tdevice\t*"] \t]
    set row [split [lsearch -inline -glob $lines "fit\t$device\t*"] \t]
    if {[llength $row] != [llength $header]} {
        error "tests/cases/mismatch/avt.tsv: no fit row of $device"
    }
    set fields [dict create]
    foreach name $header value $row {
        dict set fields $name $value
    }
    return $fields
}

# Give sigma of VT in mV by the Pelgrom form with its length term, W and L in um
proc hand_vt_sigma {device w l} {
    set fit [avt_row $device]
    return [expr {[dict get $fit avt_single] * (1 + [dict get $fit avt_length] / $l) / sqrt($w * $l)}]
}

# Give sigma of one res_high_po unit in percent at tt from the kit's own mismatch terms.
# The kit subcircuit sky130_fd_pr__res_high_po (combined/continuous/models_resistors.spice,
# line 212) is a head of sheet rhead_ps = 345.8312 ohm over a width weff + 0.1558 um and length 1,
# in series with a body of sheet sw_sky130_fd_pr__res_high_po_rs = 325 ohm (parameters_res_nom.spice,
# line 17) over weff = w - 0.001 um and leff = l + 0.247 um, sw_polycd being 0 at tt.
# The body sheet varies by sw_mm_sky130_fd_pr__res_high_po = 0.0206 / sqrt(w l) and the head sheet
# by sw_mm_sky130_fd_pr__res_generic_po_head = 0.063 / sqrt(w) (models_global.spice, lines 81 and 83),
# both with AGAUSS(0, 1, 1), so one sigma each. The w and l of those model cards are the
# subcircuit's own, not the element widths: ngspice reads a model card inside a subcircuit in the
# subcircuit's parameter scope, so the head term takes sqrt(w), not sqrt(w + 0.1558).
proc kit_resistor_sigma {w l} {
    set weff [expr {$w - 0.001}]
    set body [expr {325.0 * ($l + 0.247) / $weff}]
    set head [expr {345.8312 / ($weff + 0.1558)}]
    set spread [expr {hypot($body * 0.0206 / sqrt($w * $l), $head * 0.063 / sqrt($w))}]
    return [expr {100.0 * $spread / ($body + $head)}]
}

# Give the budget sensitivities of the direct core by linearising its loop at the operating point.
# The loop holds VGS_A(I) + d0 = VGS_B(I_B) + dB + I_B R_B with I_B = (I RD (1 + eRD) + vos) / (M RD (1 + eRep)).
# A device's VGS rises by 1/gm an ampere, and by gds/gm for each volt its drain falls; the drain
# falls by 1/gm of the cascode an ampere, and branch B's drain-source also by its source drop
# I_B R_B, whose volt raises VGS_B by the body slope eta as well. gm of the bench follows the current
# to the power alpha, taken from the table at the operating point.
proc hand_sensitivities {op sizing tbl design} {
    set m [dict get $sizing m]
    set current [dict get $op current0]
    set rb [dict get $op rb]
    set rd [dict get $op rd]
    set a [dict get $op a device]
    set a_cascode [dict get $op a cascode]
    set b [dict get $op b device]
    set b_cascode [dict get $op b cascode]
    set eta [body_slope [dict get $sizing body tt [dict get $op mode]] [dict get $op vsb]]
    set ohms_a [expr {(1 + [dict get $a gds] / [dict get $a_cascode gm]) / [dict get $a gm]}]
    set ohms_b [expr {(1 + [dict get $b gds] / [dict get $b_cascode gm]) / [dict get $b gm] \
        + $rb * (1 + $eta + [dict get $b gds] / [dict get $b gm])}]
    set slope [expr {$ohms_a - $ohms_b / $m}]

    # Take alpha from the bench gm of M0 under M1, each at its own drain voltage, 1 % either side
    set bench {}
    foreach scale {1.01 0.99} {
        set device [servo::point $tbl [expr {$scale * $current}] [dict get $design m0_w] [dict get $design m0_l] [dict get $a vds]]
        set cascode [servo::point $tbl [expr {$scale * $current}] [dict get $design m1_w] [dict get $design m1_l] \
            [dict get $a_cascode vds]]
        lappend bench [expr {[dict get $device gm] / (1 + [dict get $device gds] / ([dict get $cascode gm] + [dict get $cascode gds]))}]
    }
    set alpha [expr {log([lindex $bench 0] / [lindex $bench 1]) / log(1.01 / 0.99)}]

    # Give each source's loop voltage per unit, then its share of gm per mV or per %
    set loop [dict create d0 1.0 dB -1.0 eRD [expr {-$ohms_b * $current / $m}] eRep [expr {$ohms_b * $current / $m}] \
        vos [expr {-$ohms_b / ($m * $rd)}]]
    set result [dict create]
    dict for {key volts} $loop {
        set unit [expr {$key in {eRD eRep} ? 1e-2 : 1e-3}]
        dict set result $key [expr {100.0 * $alpha * (-$volts / ($slope * $current)) * $unit}]
    }
    return $result
}

# Give the noise factor at RFOUT of a network
proc noise_factor {net} {
    set source 0.0
    set total 0.0
    foreach term [network::noise_at $net rfout] {
        lassign $term name group density
        set total [expr {$total + $density}]
        if {$group eq "source"} {
            set source [expr {$source + $density}]
        }
    }
    return [expr {$total / $source}]
}

# Give the noise share of the direct core at ss by a second route: branch B's path, both references
# and the switches' capacitances built apart and folded into their Norton equivalent at RFSRC, the
# admittance they show there and the short-circuit current of their noise, then put on the block
# with the isolation resistor at RFOUT. Branch B is gm (1 + eta) and Cgg from its source to the AC
# ground of the gate line, with channel noise 4kT sid_gm gm.
proc norton_share {ctx sizing mode} {
    set design [solve::at_corner [dict get $ctx design] [dict get $ctx kit] ss]
    set vdd [dict get $ctx corners ss vdd]
    set kelvin [solve::kelvin [dict get $ctx tables] ss]
    set op [solve::mode_point $design [dict get $ctx tables] ss $mode $vdd]
    dict set op ma {gm 0.0 gds 1e-9 cgg 0.0 sid_gm 0.0}
    dict set op mac {gm 1e-9 gds 1e-9 cgg 0.0 sid_gm 0.0}
    set centre [dict get $design f_$mode]
    set omega [expr {2 * acos(-1.0) * $centre}]
    set net [solve::network $design $op $mode $centre $kelvin 1]
    set base [noise_factor $net]

    # Take branch B at its ss operating point and both switches from their own AC runs
    set servo [servo::dc $ctx $sizing ss $mode $vdd]
    set b [dict get $servo b device]
    set eta [body_slope [dict get $sizing body ss $mode] [dict get $servo vsb]]
    set idle [expr {$mode eq "dect" ? "bt" : "dect"}]
    foreach which [list $mode $idle] {
        set switch($which) [passives::switch [file join $::work norton ${mode}_$which] [dict get $ctx corners ss] \
            [dict get $sizing sw_${which}_w] [dict get $sizing sw_${which}_nf] [dict get $design msw_l] $centre]
    }

    # Build the path: the active reference, its switch on, branch B, and the idle reference behind its switch off
    set path [network::new $omega]
    network::resistor path rref rref rfsrc nref [dict get $sizing rref_$mode] $kelvin
    network::capacitor path on nref 0 [dict get $switch($mode) c_ground_on]
    network::resistor path ron switch nref sb [dict get $sizing ron ss $mode] $kelvin
    network::admittance path gb sb 0 [expr {[dict get $b gm] * (1 + $eta)}] [expr {$omega * [dict get $b cgg]}]
    network::noise path mb branch_b sb 0 [expr {4 * $solve::boltzmann * $kelvin * [dict get $b sid_gm] * [dict get $b gm]}]
    network::resistor path idle rref rfsrc nidle [dict get $sizing rref_$idle] $kelvin
    network::admittance path off nidle sb 0.0 [expr {$omega * [dict get $switch($idle) c_drain_source]}]
    network::capacitor path off_ground nidle 0 [dict get $switch($idle) c_drain_ground]

    # Fold it into its admittance at RFSRC and the short-circuit current of its open-circuit noise
    lassign [dict get [network::voltages $path {rfsrc {1.0 0.0}}] rfsrc] z_re z_im
    set magnitude [expr {$z_re ** 2 + $z_im ** 2}]
    set open 0.0
    foreach term [network::noise_at $path rfsrc] {
        set open [expr {$open + [lindex $term 2]}]
    }
    network::admittance net path rfsrc 0 [expr {$z_re / $magnitude}] [expr {-$z_im / $magnitude}]
    network::noise net path servo rfsrc 0 [expr {$open / $magnitude}]
    network::resistor net riso isolation rfout 0 $servo::isolation_ohms $kelvin

    # Give the load of the whole path by hand: fold branch B's node into a triangle, the triangle on RFSRC
    # into a star, and sum the star's arms in series and parallel
    set y1 [list [expr {1.0 / [dict get $sizing ron ss $mode]}] 0.0]
    set y2 [list 0.0 [expr {$omega * [dict get $switch($idle) c_drain_source]}]]
    set yb [list [expr {[dict get $b gm] * (1 + $eta)}] [expr {$omega * [dict get $b cgg]}]]
    set sum [cadd $y1 $y2 $yb]
    set across [cinv [cdiv [cmul $y1 $y2] $sum]]
    set ref_ground [cinv [cadd [list 0.0 [expr {$omega * [dict get $switch($mode) c_ground_on]}]] [cdiv [cmul $y1 $yb] $sum]]]
    set idle_ground [cinv [cadd [list 0.0 [expr {$omega * [dict get $switch($idle) c_drain_ground]}]] [cdiv [cmul $y2 $yb] $sum]]]
    set za [list [dict get $sizing rref_$mode] 0.0]
    set zb [list [dict get $sizing rref_$idle] 0.0]
    set star [cadd $za $zb $across]
    set arm_in [cdiv [cmul $za $zb] $star]
    set arm_ref [cadd [cdiv [cmul $za $across] $star] $ref_ground]
    set arm_idle [cadd [cdiv [cmul $zb $across] $star] $idle_ground]
    lassign [cadd $arm_in [cdiv [cmul $arm_ref $arm_idle] [cadd $arm_ref $arm_idle]]] load_re load_im
    return [dict create share [expr {[noise_factor $net] - $base}] load_re $load_re load_im $load_im]
}

# Complex sum, product, quotient and inverse of {re im} pairs, for the hand load
proc cadd {args} {
    set re 0.0
    set im 0.0
    foreach value $args {
        set re [expr {$re + [lindex $value 0]}]
        set im [expr {$im + [lindex $value 1]}]
    }
    return [list $re $im]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc cdiv {a b} {
    lassign $b br bi
    set magnitude [expr {$br ** 2 + $bi ** 2}]
    return [cmul $a [list [expr {$br / $magnitude}] [expr {-$bi / $magnitude}]]]
}

proc cinv {a} {
    return [cdiv {1.0 0.0} $a]
}

# Give the supply rows with the op-amp current raised so that the worst row of one mode sits a step in mA past its limit
proc supply_at {mode step} {
    set rows [lmap row [servo::supply $::ctx $::sizing] {expr {[dict get $row mode] eq $mode ? $row : [continue]}}]
    set worst [servo::worst_supply $rows]
    set changed $::ctx
    dict set changed design opamp_current [expr {[dict get $::ctx design opamp_current] + ([dict get $worst margin] + $step) * 1e-3}]
    return [servo::supply $changed $::sizing]
}

# Run the core deck of both modes at tt with its raw file damaged by a command after ngspice writes it
proc damaged_run {name damage} {
    set ::damage $damage
    rename ::spice::run ::spice::run_whole
    proc ::spice::run {folder deck {name run}} {
        set log [::spice::run_whole $folder $deck $name]
        if {$name eq "cores"} {
            {*}$::damage [file join $folder cores.raw]
        }
        return $log
    }
    try {
        servo::run_cores $::ctx $::sizing [file join $::work $name] $::typical 27 [lrange $::copies 0 1]
    } finally {
        rename ::spice::run {}
        rename ::spice::run_whole ::spice::run
    }
}

# Rewrite a file through a script on its text
proc rewrite {path script} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [apply [list text $script] $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Rename the M0 current of the first core in a raw file, so that the vector goes missing
proc drop_vector {path} {
    rewrite $path {string map {i(@m.xm0_0.msky130_fd_pr__nfet_01v8[id]) i(@m.xm0_0.mnokit[id])} $text}
}

# Cut a raw file a few lines into its values
proc cut_values {path} {
    rewrite $path {
        set lines [split $text \n]
        join [lrange $lines 0 [expr {[lsearch -exact $lines Values:] + 5}]] \n
    }
}

# Give a record for the pick
proc record {label predicted_bt {mc_ok 1} {supply_ok 1} {spread_ok 1} {nf_ok 1}} {
    dict create label $label mc_ok $mc_ok supply_ok $supply_ok spread_ok $spread_ok nf_ok $nf_ok \
        predicted [dict create dect 1.0 bt $predicted_bt]
}

# Give a record whose budget sigma over its sampled sigma is one ratio in each mode
proc ratio_record {label dect bt} {
    set samples [dict create sigma 2.0 samples $servo::samples]
    dict create label $label budget [dict create dect [dict create sigma_core [expr {2.0 * $dect}]] \
        bt [dict create sigma_core [expr {2.0 * $bt}]]] mc [dict create dect $samples bt $samples]
}

# Give budget terms of keys and values
proc terms {args} {
    lmap {key value} $args {dict create key $key name $key term $value sensitivity 1.0}
}

# Set-up: the solve result, one direct core, its decks at tt, 27 C and its budgets
step context "reading the context" {
    set ctx [servo::context [solve_result] [file join $work context]]
    set typical [dict get $ctx corners tt]
    set vdd [dict get $ctx kit vdd tt]
}
step sizing "sizing the direct core, K = 4 and M = 3" {
    set sizing [servo::size ctx {core direct k 4 m 3}]
    dict set sizing label test
    set ops [dict create]
    foreach mode {dect bt} {
        dict set ops $mode [dict merge [servo::dc $ctx $sizing tt $mode $vdd] [dict create mode $mode]]
    }
}
step decks "running the core decks at tt, 27 C" {
    set copies {}
    foreach vos [list 0 [expr {-$servo::probe}]] {
        foreach mode {dect bt} {
            lappend copies [list $mode $vos [dict get $ops $mode vg]]
        }
    }
    set decks [servo::run_cores $ctx $sizing [file join $work cores] $typical 27 $copies]
}
step budgets "budgeting both modes" {
    set budgets [dict create]
    foreach mode {dect bt} {
        dict set budgets $mode [servo::budget ctx $sizing $mode]
    }
}

# Compare the loop model with the core deck

foreach mode {dect bt} {
    test dc-deck-$mode "the bench gm of M0 from servo::dc at tt lies within 1 % of the core deck in $mode mode" -body {
        needs sizing decks
        set deck [deck_row $mode 0]
        puts [format "servo: %s gm %.4f mS model, %.4f mS deck" $mode [expr {[dict get $ops $mode gm_bench] * 1e3}] \
            [expr {[dict get $deck gm_bench] * 1e3}]]
        near [dict get $ops $mode gm_bench] [dict get $deck gm_bench] 0.01
    } -result near
}

test corner-errors {the references set gm on its target at tt, and every corner and mode gives a row} -body {
    needs sizing
    set rows [servo::corner_errors $ctx $sizing]
    list [llength $rows] {*}[lmap row $rows {
        expr {[dict get $row corner] eq "tt" ? [within [dict get $row error] 0.0 1e-4] : [continue]}
    }]
} -result {6 within within}

# Compare the loop with a square law.
# With the body effect left out, branch A at I over width W and branch B at I / M over K W / M
# have overdrives V and V / sqrt(K), since I / W = kp / 2 V^2. The loop sets V (1 - 1 / sqrt(K)) = I R_B / M,
# and gm_A = 2 I / V, so gm_A R_B / M = 2 (1 - 1 / sqrt(K)), which is 1 at K = 4.
# On the kit tables at the design point this product reads 1.07 (DECT) and 1.14 (Bluetooth) with
# the body effect left out, since M0 sits in moderate inversion, so the case runs on a square-law table.

test square-law-point {servo::point on the square-law table gives VGS and gm of the square law within 0.1 %} -body {
    set tbl [square_law_table 4e-4 0.45 1.4]
    set point [servo::point $tbl 2e-3 108.0 0.15 0.5]
    set overdrive [expr {sqrt(2 * 2e-3 / (4e-4 * 108.0))}]
    list [near [dict get $point vgs] [expr {0.45 + $overdrive}] 1e-3] [near [dict get $point gm] [expr {2 * 2e-3 / $overdrive}] 1e-3]
} -result {near near}

foreach mode {dect bt} {
    test square-law-$mode "on a square-law table the direct core gives gm_A R_B / M = 2 (1 - 1 / sqrt(K)) within 3 % in $mode mode" -body {
        needs sizing
        set square $ctx
        dict set square tables tt [square_law_table 4e-4 0.45 1.4]
        set op [servo::dc $square [without_body $sizing] tt $mode $vdd]
        set k [dict get $sizing k]
        near [expr {[dict get $op gm0] * [dict get $op rb] / [dict get $sizing m]}] [expr {2 * (1 - 1 / sqrt($k))}] 0.03
    } -result near
}

# Take out the body effect of branch B (finding 17)

step flat "setting the references without the body effect" {
    set flat [servo::set_references $ctx [without_body $sizing]]
}

test body-moves-references {branch B's body effect moves RREF by more than 5 % in both modes} -body {
    needs sizing flat
    lmap mode {dect bt} {
        set ratio [expr {[dict get $sizing rref_$mode] / [dict get $flat rref_$mode]}]
        puts [format "servo: %s RREF %.1f ohm with the body effect, %.1f ohm without" $mode \
            [dict get $sizing rref_$mode] [dict get $flat rref_$mode]]
        expr {abs($ratio - 1) > 0.05 ? "moved" : [format "moved by %.2f %%" [expr {100 * ($ratio - 1)}]]}
    }
} -result {moved moved}

# Compare the offset sensitivity with the 5 mV deck run (finding 16)

foreach mode {dect bt} {
    test offset-deck-$mode "the budget's offset sensitivity lies within a factor of 2 of the 5 mV deck run in $mode mode" -body {
        needs decks budgets
        set grid [lmap row $decks {dict merge $row {corner tt temp 27}}]
        set deck [dict get [servo::offset_sensitivity $grid] $mode]
        set budget [dict get [term [dict get $budgets $mode] vos] sensitivity]
        puts [format "servo: %s offset %+.3f %% per mV budget, %+.3f %% per mV deck" $mode $budget $deck]
        set ratio [expr {$budget / $deck}]
        expr {$ratio >= 0.5 && $ratio <= 2.0 ? "inside" : [format "ratio %.3g" $ratio]}
    } -result inside
}

step grid "running the corner grid" {
    set grid [servo::run_grid $ctx $sizing [file join $work grid]]
}

test grid-rows {the grid holds both modes at every corner and temperature, and the offset probe only at tt, 27 C, as the direct run gives} -body {
    needs decks grid
    set probes [lmap row $grid {expr {[dict get $row vos] != 0 ? "[dict get $row corner] [dict get $row temp]" : [continue]}}]
    set same [lmap row $grid {
        if {[dict get $row corner] ne "tt" || [dict get $row temp] != 27} {
            continue
        }
        within [dict get $row error] [dict get [deck_row [dict get $row mode] [dict get $row vos]] error] 1e-9
    }]
    list [llength $grid] [join [lsort -unique $probes] ,] {*}$same
} -result {20 {tt 27} within within within within}

test grid-spec-rows {the spec rows of the grid are those at each corner's own temperature, without the probe} -body {
    needs grid
    lsort [lmap row [servo::spec_rows $ctx $grid] {list [dict get $row corner] [dict get $row temp] [dict get $row mode]}]
} -result {{ff -40 bt} {ff -40 dect} {ss 85 bt} {ss 85 dect} {tt 27 bt} {tt 27 dect}}

# Hold the supply rows

test supply-hand-sum {every supply row totals M0, M0 / M, M0 WF / W, the op-amp and the bias, M0 from the solver at gm 5 % high} -body {
    needs sizing
    regexp {vdd\s*=\s*([0-9.]+)} [dict get $ctx rows idd_dect at] -> supply_vdd
    set design [dict get $ctx design]
    lmap row [servo::supply $ctx $sizing] {
        set op [servo::solve_point $ctx [dict get $row corner] [dict get $row mode] $supply_vdd 1.05]
        set m0 [expr {[dict get $op current] * 1e3}]
        set hand [expr {$m0 * (1 + 1.0 / [dict get $sizing m] + [dict get $design m0_wf] / [dict get $design m0_w]) \
            + ([dict get $design opamp_current] + [dict get $design bias_current]) * 1e3}]
        set legs [expr {[dict get $row m0] + [dict get $row branches] + [dict get $row startup] + [dict get $row opamp] + [dict get $row bias]}]
        list [near [dict get $row total] $hand 1e-9] [near $legs $hand 1e-9]
    }
} -result {{near near} {near near} {near near} {near near} {near near} {near near}}

test supply-legs-deck {the M0 leg at tt with gm on target lies within 2 % of the deck, branch B carries 1 / M of it in the deck, and gm 5 % high takes 5 to 10 % more} -body {
    needs sizing decks
    set rows [servo::supply $ctx $sizing]
    lmap mode {dect bt} {
        set deck [deck_row $mode 0]
        set target [dict get [servo::solve_point $ctx tt $mode $vdd 1.0] current]
        set row [lindex [lmap row $rows {expr {[dict get $row corner] eq "tt" && [dict get $row mode] eq $mode ? $row : [continue]}}] 0]
        set rise [expr {[dict get $row m0] * 1e-3 / $target}]
        list [near $target [dict get $deck current0] 0.02] \
            [near [expr {[dict get $deck current_b] / [dict get $deck current0]}] [expr {1.0 / [dict get $sizing m]}] 0.01] \
            [expr {$rise > 1.05 && $rise < 1.1025 ? "rises" : $rise}]
    }
} -result {{near near rises} {near near rises}}

test supply-bt-inside {with the Bluetooth block 1 uA below 2 mA at its worst corner the worst row is met} -body {
    needs sizing
    set worst [servo::worst_supply [supply_at bt -0.001]]
    list [dict get $worst mode] [dict get $worst corner] [within [dict get $worst margin] 0.001 1e-9]
} -result {bt ss within}

test supply-bt-past {with the Bluetooth block 1 uA above 2 mA at its worst corner the worst row is broken} -body {
    needs sizing
    set worst [servo::worst_supply [supply_at bt 0.001]]
    list [dict get $worst mode] [dict get $worst corner] [within [dict get $worst margin] -0.001 1e-9]
} -result {bt ss within}

test supply-dect-inside {with the DECT block 1 uA below 5 mA at its worst corner the DECT row is met, and the Bluetooth row, broken, is the worst} -body {
    needs sizing
    set rows [supply_at dect -0.001]
    set dect [servo::worst_supply [lmap row $rows {expr {[dict get $row mode] eq "dect" ? $row : [continue]}}]]
    set worst [servo::worst_supply $rows]
    list [dict get $dect corner] [within [dict get $dect margin] 0.001 1e-9] [dict get $worst mode] [expr {[dict get $worst margin] < 0}]
} -result {ss within bt 1}

test supply-dect-past {with the DECT block 1 uA above 5 mA at its worst corner the DECT row is broken} -body {
    needs sizing
    set rows [supply_at dect 0.001]
    set dect [servo::worst_supply [lmap row $rows {expr {[dict get $row mode] eq "dect" ? $row : [continue]}}]]
    list [dict get $dect corner] [within [dict get $dect margin] -0.001 1e-9] [dict get $dect limit]
} -result {ss within 5}

test supply-no-vdd {a supply row that gives no supply in its at fails} -body {
    needs sizing
    set changed $ctx
    dict set changed rows idd_dect at {{temp = 27}}
    servo::supply $changed $sizing
} -returnCodes error -result {spec row idd_dect gives no supply in its at}

# Pick the largest and the worst

test largest-both-orders {the largest term is picked whichever comes first} -body {
    list [dict get [servo::largest [terms d0 1.3 eRD 3.0]] key] [dict get [servo::largest [terms eRD 3.0 d0 1.3]] key]
} -result {eRD eRD}

test largest-skip {the largest term but the skipped one is picked, and nothing left to pick fails} -body {
    list [dict get [servo::largest [terms vos 5.0 d0 1.3 eRD 3.0] {vos}] key] \
        [catch {servo::largest [terms vos 5.0] {vos}} message] $message
} -result {eRD 1 {no budget terms to pick from}}

test worst-supply-both-orders {the row with the least margin is picked whichever comes first} -body {
    set rows [list {corner tt mode dect margin 0.4} {corner ss mode bt margin -0.1}]
    list [dict get [servo::worst_supply $rows] corner] [dict get [servo::worst_supply [lreverse $rows]] corner] \
        [catch {servo::worst_supply {}} message] $message
} -result {ss ss 1 {no supply rows to pick from}}

test range-both-orders {the range spans the least and greatest value whichever comes first, over every key} -body {
    set rows {{error -1.2 sense_a 1.39 sense_b 1.41} {error 3.4 sense_a 1.59 sense_b 1.38}}
    list [servo::range $rows error] [servo::range [lreverse $rows] error] [servo::range $rows {sense_a sense_b}] \
        [catch {servo::range {} error} message] $message
} -result {{-1.2 3.4} {-1.2 3.4} {1.38 1.59} 1 {no rows to take a range from}}

test pick-both-orders {the attempt with the least Bluetooth figure is picked whichever comes first} -body {
    set records [list [record 1 3.2] [record 2a 2.8]]
    list [servo::pick $records] [servo::pick [lreverse $records]]
} -result {{2a {}} {2a {}}}

test pick-skips-broken {an attempt that breaks a Monte Carlo or a supply row is neither picked nor taken forward, however small its figure} -body {
    list [servo::pick [list [record 1 3.2] [record 2a 1.0 0 1] [record 2b 0.9 1 0]]] \
        [servo::pick [list [record 2a 1.0 0 1] [record 2b 0.9 1 0]]]
} -result {{1 {}} {{} {}}}

test pick-forward {with the spread or the noise row broken nothing is picked, and the least Bluetooth figure is taken forward whichever comes first} -body {
    set records [list [record 1 3.2 1 1 0 1] [record 2a 2.8 1 1 1 0]]
    list [servo::pick $records] [servo::pick [lreverse $records]]
} -result {{{} 2a} {{} 2a}}

test cut-resistor {RD as the largest term but the offset is cut with four times the units} -body {
    set record [dict create spec {core direct k 4 m 3} budget [dict create bt [dict create terms [terms vos 5.0 d0 1.3 eRD 3.0]]]]
    lrange [servo::cut $record] 0 1
} -result {{core direct k 4 m 3 rd_units 4} eRD}

test cut-branch {a threshold as the largest term is cut with twice the units of branch B} -body {
    set record [dict create spec {core direct k 4 m 3} budget [dict create bt [dict create terms [terms eRD 1.0 d0 1.3]]]]
    lindex [servo::cut $record] 0
} -result {core direct k 8 m 3}

test cut-none {a cascode as the largest term has no cut and fails} -body {
    servo::cut [dict create spec {core direct k 4 m 3} budget [dict create bt [dict create terms [terms eRD 1.0 dC0 1.3]]]]
} -returnCodes error -result {no cut for the term dC0}

test totals-hand {the terms add in quadrature to 5 with the offset and 4 without} -body {
    set totals [servo::totals [terms d0 2.4 eRD 3.2 vos 3.0]]
    list [within [dict get $totals sigma] 5.0 1e-12] [within [dict get $totals sigma_core] 4.0 1e-12]
} -result {within within}

# The room of a mean of 0.5 % and a core sigma of 0.9 % under a 5 % bar is
# sqrt(((5 - 0.5) / 3)^2 - 0.9^2) = 1.2 %, which at 0.6 % per mV is 2 mV. With samples of mean -1.1 %
# and sigma 1.2 % the larger of each is taken, sqrt(((5 - 1.1) / 3)^2 - 1.2^2) = 0.5 %, so 0.5 / 0.6 mV.
test offset-room-hand {the offset room is what the rest leaves of the bar, the larger of budget and samples taken, and nothing when the rest fills it} -body {
    set budget [dict create mean -0.5 sigma_core 0.9 terms [list {key vos term 0.9 sensitivity -0.6}]]
    set full [dict create mean 0.5 sigma_core 1.6 terms [list {key vos term 0.9 sensitivity -0.6}]]
    list [within [servo::offset_room $budget 5.0] 2.0 1e-12] \
        [within [servo::offset_room $budget 5.0 {mean -1.1 sigma 1.2}] [expr {0.5 / 0.6}] 1e-12] \
        [within [servo::offset_room $budget 5.0 {mean 0.2 sigma 0.3}] 2.0 1e-12] [servo::offset_room $full 5.0]
} -result {within within within 0.0}

test offset-room-no-term {a budget without the offset term gives no room} -body {
    servo::offset_room [dict create mean 0.5 sigma_core 0.9 terms [list {key d0 term 0.9 sensitivity 0.8}]] 5.0
} -returnCodes error -result {the budget has no offset term}

test area-hand {RD in four units of 3.6 um against one of 0.8 um takes 18 times the area} -body {
    within [servo::area_ratio {rd_units 1 rd_w 2.85 rd_l 0.8} {rd_units 4 rd_w 2.85 rd_l 3.6}] 18.0 1e-12
} -result within

test geometry-units {RD in four units in parallel keeps the resistance of one unit within 0.5 % at tt} -body {
    needs sizing
    set four [servo::geometry ctx {core direct k 4 m 3 rd_units 4}]
    set design [dict get $ctx design]
    near [servo::resistor_ohms $ctx tt [dict get $four rd_w] [dict get $four rd_l] 4] \
        [servo::resistor_ohms $ctx tt [dict get $design rd_w] [dict get $design rd_l] 1] 0.005
} -result near

test mc-figure-hand {the Monte Carlo figure is |mean| + 3 sqrt(sigma^2 + offset^2)} -body {
    within [servo::mc_figure -0.4 1.2 0.5] [expr {0.4 + 3 * 1.3}] 1e-12
} -result within

# Check the budget against its samples within a factor of 1.5

test check-budget-high {a budget 1.49 times its samples passes, 1.51 times fails} -body {
    lmap row [servo::check_budget [list [ratio_record 2a 1.49 1.51]] 1.5] {dict get $row ok}
} -result {1 0}

test check-budget-low {a budget 1 / 1.49 of its samples passes, 1 / 1.51 fails} -body {
    lmap row [servo::check_budget [list [ratio_record 2a [expr {1 / 1.49}] [expr {1 / 1.51}]]] 1.5] {dict get $row ok}
} -result {1 0}

test check-budget-missing {an attempt without its sampled sigma fails the check} -body {
    set record [ratio_record 2b 1.0 1.0]
    dict unset record mc bt
    servo::check_budget [list $record] 1.5
} -returnCodes error -result {attempt 2b has no mc bt sigma above zero}

test check-budget-short {an attempt with fewer samples than the study takes fails the check} -body {
    set record [ratio_record 2b 1.0 1.0]
    dict set record mc dect samples 20
    servo::check_budget [list $record] 1.5
} -returnCodes error -result "attempt 2b has 20 samples in dect mode, not $servo::samples"

test check-budget-none {a study without attempts fails the check} -body {
    servo::check_budget {} 1.5
} -returnCodes error -result {no attempts to check}

# Write a study result of attempts, each at one budget-to-samples ratio in both modes
proc study_file {name ratios} {
    set records [lmap {label ratio} $ratios {ratio_record $label $ratio $ratio}]
    set path [file join $::work $name.tcl]
    servo::write_result [dict create records $records pick {} forward {}] $path "servo.test $name"
    return $path
}

test check-main-inside {check-servo passes a study whose four attempts lie within the bar} -body {
    servo::check_main [dict create study [study_file inside {1 1.2 2a 0.9 2b 1.49 3 0.7}]]
} -result {}

test check-main-outside {check-servo fails a study with one attempt outside the bar} -body {
    servo::check_main [dict create study [study_file outside {1 1.2 2a 0.9 2b 1.51 3 0.7}]]
} -returnCodes error -result {2 budgets outside a factor of 1.5 of their samples}

test check-main-attempts {check-servo fails a study without every attempt} -body {
    servo::check_main [dict create study [study_file short {1 1.2 2a 0.9}]]
} -returnCodes error -result {the study holds the attempts 1, 2a, not 1, 2a, 2b, 3}

# Fail on missing and garbled inputs

test result-round-trip {a written result reads back the same} -body {
    set study [dict create pick 2a records {{label 1 predicted {dect 1.5 bt 2.5}} {label 2a predicted {dect 1.0 bt 2.0}}}]
    servo::write_result $study [file join $work result.tcl] "servo.test"
    expr {[servo::read_result [file join $work result.tcl]] eq $study}
} -result 1

test result-missing {a missing servo result fails} -body {
    servo::read_result [file join $cases nofile.tcl]
} -returnCodes error -match glob -result {servo result missing: */nofile.tcl, run make servo}

test result-garbled {a servo result cut inside a brace fails} -body {
    servo::read_result [file join $cases garbled_result.tcl]
} -returnCodes error -match glob -result {*garbled_result.tcl:3: unparsed line}

test result-no-attempts {a servo result without attempts fails} -body {
    servo::read_result [file join $cases no_attempts.tcl]
} -returnCodes error -match glob -result {*no_attempts.tcl: no attempts}

test result-foreign {a file that oroma servo did not write fails} -body {
    servo::read_result [file join $root design lna_params.tcl]
} -returnCodes error -match glob -result {*lna_params.tcl:1: not written by oroma servo}

test context-missing {a missing solve result fails the context} -body {
    servo::context [file join $cases nofile.tcl] [file join $work missing]
} -returnCodes error -match glob -result {solve result missing: *nofile.tcl, run make solve}

test context-garbled {a garbled solve result fails the context} -body {
    servo::context [file join $root tests cases solve garbled_result.tcl] [file join $work garbled]
} -returnCodes error -match glob -result {*unparsed line}

test context-other-design {a solve result of other sizes than the committed parameters fails} -body {
    needs context
    servo::check_design [dict replace [dict get $ctx design] m0_w 100.0]
} -returnCodes error -match glob -result {the solve result has m0_w 100.0, design/lna_params.tcl *: run make solve}

test table-missing {a device table that is not there fails} -body {
    solve::load_table tests/cases/gmid nokit [dict create name tt process tt temp 27]
} -returnCodes error -match glob -result {table missing: tests/cases/gmid/nokit_tt_27.tsv}

test table-short {a table that ends below the loop's current fails the core} -body {
    needs sizing
    set short $ctx
    dict set short tables tt [square_law_table 4e-4 0.45 0.1]
    servo::dc $short [without_body $sizing] tt bt $vdd
} -returnCodes error -match glob -result {the direct core at tt, bt leaves the tables at *}

test perturbation-garbled {a perturbation that is not a number, or of no known source, fails} -body {
    list [catch {servo::perturbation {vos 1.5m}} message] $message [catch {servo::perturbation {dX 1e-3}} message] $message
} -result {1 {perturbation vos is not a number: '1.5m'} 1 {unknown perturbation dX}}

test statistics-garbled {mismatch samples with one that is not a number fail} -body {
    servo::statistics {0.5 -1.2 nan? 0.3}
} -returnCodes error -result {mismatch sample is not a number: 'nan?'}

test statistics-one {a single mismatch sample fails} -body {
    servo::statistics {0.5}
} -returnCodes error -result {mismatch statistics need two samples or more, not 1}

test statistics-hand {the statistics of 1, 2, 3 and 4 give mean 2.5 and sigma sqrt(5 / 3)} -body {
    set result [servo::statistics {1 2 3 4}]
    list [within [dict get $result mean] 2.5 1e-12] [within [dict get $result sigma] [expr {sqrt(5.0 / 3)}] 1e-12] \
        [within [dict get $result high] [expr {2.5 + 3 * sqrt(5.0 / 3)}] 1e-12]
} -result {within within within}

test vt-sigma-unknown {a device missing from the AVT fit fails} -body {
    needs context
    servo::vt_sigma [dict get $ctx avt] nokit 108.0 0.15
} -returnCodes error -result {device nokit missing from the mismatch table}

test vt-sigma-zero {a device of no width fails} -body {
    needs context
    servo::vt_sigma [dict get $ctx avt] nfet_01v8 0 0.15
} -returnCodes error -result {device nfet_01v8 needs a width and length above zero, not 0 by 0.15}

test deck-vector-missing {a core deck whose raw file lacks M0's current fails} -body {
    needs sizing decks
    damaged_run vector_missing drop_vector
} -returnCodes error -match glob -result {*cores.raw: i(@m.xm0_0.*) missing}

test deck-raw-cut {a core deck whose raw file is cut in its values fails} -body {
    needs sizing decks
    damaged_run raw_cut cut_values
} -returnCodes error -match glob -result {*cores.raw: * value fields for 1 points of * variables}

test deck-unsettled {a core deck whose op-amp cannot reach the loop's gate voltage fails} -body {
    needs sizing decks
    set far [list [list bt 0 [expr {[dict get $ops bt vg] + 0.4}]]]
    servo::run_cores $ctx $sizing [file join $work unsettled] $typical 27 $far
} -returnCodes error -match glob -result {*cores.raw: core 0 did not settle*}

test geometry-split {a core whose M does not split M0's fingers, or of no known kind, fails} -body {
    needs sizing
    list [catch {servo::geometry ctx {core direct k 4 m 5}} message] $message \
        [catch {servo::geometry ctx {core nokit k 4 m 3}} message] $message
} -result {1 {M0 of 48 fingers does not split into 5 units} 1 {unknown core 'nokit', expected replica or direct}}

# Hand-calculate the Bluetooth budget of the direct core, K = 4 and M = 3, as check-servo's reference point

test vt-sigma-hand {sigma of VT of M0 (108 by 0.15 um) and branch B (144 by 0.15 um) follows the Pelgrom form of avt.tsv} -body {
    needs sizing
    set avt [dict get $ctx avt]
    list [dict get $sizing mb_w] [near [servo::vt_sigma $avt nfet_01v8 108.0 0.15] [hand_vt_sigma nfet_01v8 108.0 0.15] 1e-6] \
        [near [servo::vt_sigma $avt nfet_01v8 144.0 0.15] [hand_vt_sigma nfet_01v8 144.0 0.15] 1e-6]
} -result {144.0 near near}

test resistor-sigma-kit {sigma of one RD unit (2.85 by 0.8 um) over 200 instances lies within 10 % of the kit's mismatch terms} -body {
    set measured [servo::resistor_sigma [file join $work resistor] 2.85 0.8]
    puts [format "servo: RD unit sigma %.3f %% from 200 instances, %.3f %% from the kit's terms" $measured [kit_resistor_sigma 2.85 0.8]]
    near $measured [kit_resistor_sigma 2.85 0.8] 0.10
} -result near

test budget-hand-bt {each Bluetooth term is its hand sensitivity times its hand sigma, within 3 % for thresholds and the offset and 10 % for RD} -body {
    needs sizing budgets
    set budget [dict get $budgets bt]
    set hand [hand_sensitivities [dict get $ops bt] $sizing [dict get $ctx tables tt] [dict get $ctx design]]
    set m [dict get $sizing m]
    set sigmas [dict create d0 [hand_vt_sigma nfet_01v8 108.0 0.15] dB [hand_vt_sigma nfet_01v8 144.0 0.15] \
        eRD [kit_resistor_sigma 2.85 0.8] eRep [expr {[kit_resistor_sigma 2.85 0.8] / sqrt($m)}] vos $servo::offset_sigma]
    set result {}
    dict for {key sigma} $sigmas {
        set term [term $budget $key]
        puts [format "servo: bt %s sensitivity %+.3f budget, %+.3f hand; term %.3f %% budget, %.3f %% hand" $key \
            [dict get $term sensitivity] [dict get $hand $key] [dict get $term term] [expr {abs([dict get $hand $key]) * $sigma}]]
        lappend result $key [near [dict get $term sensitivity] [dict get $hand $key] 0.03] \
            [near [dict get $term term] [expr {abs([dict get $hand $key]) * $sigma}] [expr {$key in {eRD eRep} ? 0.10 : 0.03}]]
    }
    set result
} -result {d0 near near dB near near eRD near near eRep near near vos near near}

test budget-sampled-bt {the Bluetooth budget sigma without the offset lies within a factor of 1.5 of 20 fixed-seed mismatch samples} -body {
    needs sizing budgets
    set saved $servo::samples
    set servo::samples 20
    try {
        set sampled [servo::run_mc $ctx $sizing [file join $work mc] bt]
    } finally {
        set servo::samples $saved
    }
    set ratio [expr {[dict get $budgets bt sigma_core] / [dict get $sampled sigma]}]
    puts [format "servo: bt sigma %.3f %% budget, %.3f %% from 20 samples" [dict get $budgets bt sigma_core] [dict get $sampled sigma]]
    list [llength [lsort -unique -real [dict get $sampled errors]]] \
        [expr {$ratio <= 1.5 && $ratio >= 1 / 1.5 ? "inside" : [format "ratio %.3g" $ratio]}]
} -result {20 inside}

# Compare the figures that sign-off does not simulate with a second route

foreach mode {dect bt} {
    test noise-share-$mode "the noise share of the core at ss follows the Norton equivalent of its path within 0.5 %, and its RFSRC load the hand fold of the whole path (active and idle reference), in $mode mode" -body {
        needs sizing
        set row [lindex [lmap row [servo::rf ctx $sizing] {expr {[dict get $row mode] eq $mode ? $row : [continue]}}] 0]
        set hand [norton_share $ctx $sizing $mode]
        puts [format "servo: %s noise share %.4f from servo::rf, %.4f by the Norton route" $mode [dict get $row share] [dict get $hand share]]
        list [expr {[dict get $row share] > 0}] [near [dict get $row share] [dict get $hand share] 0.005] \
            [near [dict get $row load_re] [dict get $hand load_re] 0.005] [near [dict get $row load_im] [dict get $hand load_im] 0.005]
    } -result {1 near near near}
}

test switch-ron-ac {the switch resistance per micron of servo::switch_ron lies within 2 % of the AC ron of passives::switch, source at 0 V} -body {
    needs context
    set ohms_um [servo::switch_ron [file join $work switch_dc] $typical 0.0 0.15]
    set ac [passives::switch [file join $work switch_ac] $typical 30.0 10 0.15 100e6 junctions 0]
    puts [format "servo: switch %.1f ohm um by servo::switch_ron, %.1f ohm um by passives::switch" $ohms_um [expr {[dict get $ac ron] * 30.0}]]
    near $ohms_um [expr {[dict get $ac ron] * 30.0}] 0.02
} -result near

foreach mode {dect bt} {
    test sensed-$mode "the sensed nodes of the deck sit at VDD less the drop on RD and its replica, and the model within 5 mV of them, in $mode mode" -body {
        needs sizing decks
        set deck [deck_row $mode 0]
        set rd [dict get $ops $mode rd]
        list [within [dict get $deck sense_a] [expr {$vdd - [dict get $deck current0] * $rd}] 2e-3] \
            [within [dict get $deck sense_b] [expr {$vdd - [dict get $deck current_b] * [dict get $sizing m] * $rd}] 2e-3] \
            [within [dict get $ops $mode sense_a] [dict get $deck sense_a] 5e-3] \
            [within [dict get $ops $mode sense_b] [dict get $deck sense_b] 5e-3]
    } -result {within within within within}
}

cleanupTests

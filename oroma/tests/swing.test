# Saturation margins under a large signal

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {spice limits swing} {
    source [file join $root oroma lib $library.tcl]
}
set cases [file join $root tests cases swing]
file mkdir [file join $root build tests swing]
configure -tmpdir [file join $root build tests swing]

# Give one corner of the limits file
proc corner {name} {
    global root
    foreach corner [limits::corners [file join $root signoff lna.limits.toml]] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# Copy a case file with some text replaced
proc edited {name edits} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    set changed [string map $edits $text]
    if {$changed eq $text} {
        error "edit of $name changed nothing"
    }
    return [makeFile $changed edited_$name]
}

# Round the margins of a result to the microvolt
proc rounded {result} {
    set figures {}
    foreach device {m0 m1 ma mac} {
        foreach key {dc_margin min_margin time} {
            lappend figures [format %.6g [dict get $result $device $key]]
        }
    }
    lappend figures [format %.6g [dict get $result rfout_swing]]
    return $figures
}

# Pick the least

test least-first-order {the least of unequal values is picked with it last} -body {
    swing::least {a b c} {0.3 0.2 0.1}
} -result {0.1 c}

test least-second-order {the least of the same values is picked with it first} -body {
    swing::least {c b a} {0.1 0.2 0.3}
} -result {0.1 c}

test least-negative {a negative margin is less than a small positive one} -body {
    swing::least {m0 m1} {0.002 -0.04}
} -result {-0.04 m1}

test least-empty {an empty list fails} -body {
    swing::least {} {}
} -returnCodes error -result {no values to pick the least from}

test worst-first-order {the worst device is M1 when its margin is least} -body {
    swing::worst {m0 {min_margin 0.05} m1 {min_margin -0.08} ma {min_margin 0.2} mac {min_margin 1.08}}
} -result {m1 -0.08}

test worst-second-order {the worst device is MAC when the margins are swapped} -body {
    swing::worst {m0 {min_margin 1.08} m1 {min_margin 0.2} ma {min_margin 0.05} mac {min_margin -0.08}}
} -result {mac -0.08}

test worst-missing-device {a result without a device fails} -body {
    swing::worst {m0 {min_margin 0.05} m1 {min_margin 0.1} ma {min_margin 0.2}}
} -returnCodes error -result {result has no min_margin of mac}

# Measure hand-made raw files

test measure-hand {the margins of the hand case equal the hand figures} -body {
    puts "measuring the hand case"
    rounded [swing::measure [file join $cases op.raw] [file join $cases tran.raw] 1e10 0 1e-11]
} -result {0.3 0.23 2e-12 0.48 0.12 4e-12 0.34 0.32 6e-12 1.26 1.25 8e-12 0.4}

test measure-hand-worst {the worst device of the hand case is M1} -body {
    swing::worst [swing::measure [file join $cases op.raw] [file join $cases tran.raw] 1e10 0 1e-11]
} -result {m1 0.12}

test measure-short {a transient that ends 10 fs before the window ends fails} -body {
    swing::measure [file join $cases op.raw] [file join $cases tran_short.raw] 1e10 0 1e-11
} -returnCodes error -match glob -result {*tran_short.raw: the transient ends at 9.99e-12 s, before the window ends at 1e-11 s}

test measure-non-number {a nan in the transient fails} -body {
    swing::measure [file join $cases op.raw] [file join $cases tran_nan.raw] 1e10 0 1e-11
} -returnCodes error -match glob -result {*tran_nan.raw: v(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8\[vdsat\]) has the non-number 'nan' at point 2}

test measure-missing-vector {a transient without the vdsat of MAC fails} -body {
    swing::measure [file join $cases op.raw] [file join $cases tran_no_vdsat.raw] 1e10 0 1e-11
} -returnCodes error -match glob -result {*tran_no_vdsat.raw: variable v(@m.xdut.xcore.xmac.msky130_fd_pr__nfet_01v8\[vdsat\]) missing*}

test measure-missing-file {a missing raw file fails} -body {
    swing::measure [file join $cases op.raw] [file join $cases nofile.raw] 1e10 0 1e-11
} -returnCodes error -match glob -result {raw file missing*}

test measure-swapped {a transient given as the operating point fails} -body {
    swing::measure [file join $cases tran.raw] [file join $cases tran.raw] 1e10 0 1e-11
} -returnCodes error -match glob -result {*plot 'Transient Analysis' is not an operating point}

test measure-step-inside {a step of 2.49 ps passes the 2.5 ps cap of a 10 GHz tone} -body {
    set path [edited tran.raw [list " 2\t4e-12\n" " 2\t4.49e-12\n"]]
    dict get [swing::measure [file join $cases op.raw] $path 1e10 0 1e-11] m1 time
} -result 4.49e-12

test measure-step-past {a step of 2.52 ps fails the 2.5 ps cap of a 10 GHz tone} -body {
    set path [edited tran.raw [list " 2\t4e-12\n" " 2\t4.52e-12\n"]]
    swing::measure [file join $cases op.raw] $path 1e10 0 1e-11
} -returnCodes error -match glob -result {*a step of 2.52e-12 s at 4.52e-12 s is longer than 1/40 of the tone period}

test measure-map-inside {a model vds 9.9 mV off the node voltages passes} -body {
    set path [edited op.raw [list " 0\t0.397\n" " 0\t0.3901\n"]]
    format %.6g [dict get [swing::measure $path [file join $cases tran.raw] 1e10 0 1e-11] m0 dc_margin]
} -result 0.3

test measure-map-past {a model vds 10.1 mV off the node voltages fails} -body {
    set path [edited op.raw [list " 0\t0.397\n" " 0\t0.3899\n"]]
    swing::measure $path [file join $cases tran.raw] 1e10 0 1e-11
} -returnCodes error -match glob -result {*m0 has 0.4000 V between*so the node map does not fit the netlist}

# Refuse bad arguments

test run-bad-mode {an unknown mode fails} -body {
    swing::run [makeDirectory bad_mode] [corner tt] gsm -20 {}
} -returnCodes error -result {unknown mode 'gsm', give dect or bt}

test run-missing-netlist {a missing schematic netlist fails} -setup {
    set saved $swing::netlist
    set swing::netlist [file join [temporaryDirectory] nofile lna_top.spice]
} -body {
    swing::run [makeDirectory no_netlist] [corner tt] dect -20 {}
} -cleanup {
    set swing::netlist $saved
} -returnCodes error -match glob -result {schematic netlist (make netlists) missing: *nofile/lna_top.spice}

test run-unknown-override {an override of a name the parameter file lacks fails} -body {
    swing::run [makeDirectory unknown_override] [corner tt] dect -20 {nokit_w 2}
} -returnCodes error -match glob -result {unknown parameter nokit_w: no .param line in *design/lna_params.spice}

test run-unused-override {an override that no line of the deck reads fails} -body {
    swing::run [makeDirectory unused_override] [corner tt] dect -20 {cdd_n 2}
} -returnCodes error -match glob -result {override cdd_n is read by no line of the dect deck*}

test deck-size-override {an overridden device size lands in a copy of the netlist that the deck includes} -body {
    set folder [makeDirectory size_override]
    lassign [swing::deck $folder [corner tt] dect -20 {m0_w 120 m0_nf 48}] deck
    set copy [file join $folder lna_top.spice]
    set channel [open $copy]
    set text [read $channel]
    close $channel
    list [string match "*.include $copy*" $deck] [regexp -line {^XM0 .* W=120 nf=48 } $text]
} -result {1 1}

test run-garbled-override {an override that is not a number fails} -body {
    swing::run [makeDirectory garbled_override] [corner tt] dect -20 {vg_dect 0.8x}
} -returnCodes error -result {override vg_dect = '0.8x' is not a number}

test run-garbled-power {a power that is not a number fails} -body {
    swing::run [makeDirectory garbled_power] [corner tt] dect -2O {}
} -returnCodes error -result {power '-2O' is not a number of dBm}

test parameters-override {an override replaces the value on its own .param line only} -body {
    set folder [makeDirectory parameters]
    set channel [open [swing::parameters $folder {vg_bt 0.79 ls 1.4n}] r]
    set lines [split [read $channel] \n]
    close $channel
    list [lsearch -all -inline -regexp $lines {^\.param (vg_bt|vg_dect|ls|lg) }] [string range [lindex $lines 0] 0 31]
} -result {{{.param ls = 1.4n} {.param lg = 12.1778n} {.param vg_dect = 0.8346} {.param vg_bt = 0.79}} {* written by oroma/lib/swing.tcl}}

test deck-bluetooth {the Bluetooth deck takes the Bluetooth centre, gate bias and mode level} -body {
    lassign [swing::deck [makeDirectory deck_bt] [corner tt] bt -20 {}] deck tone_hz stop
    list [regexp -all -inline -line {^\.param (?:fc|vmode|vgate) = .*$} $deck] $tone_hz [format %.6g $stop]
} -result {{{.param fc = {f_bt}} {.param vmode = 0} {.param vgate = {vg_bt}}} 2400000000.0 6.66667e-09}

# Run the transient at tt

test tiny-power {at -60 dBm every least margin equals the operating-point margin within 5 mV} -body {
    puts "running the -60 dBm transient at tt"
    set tiny [swing::run [makeDirectory tiny] [corner tt] dect -60 {}]
    set far {}
    foreach device {m0 m1 ma mac} {
        set difference [expr {[dict get $tiny $device dc_margin] - [dict get $tiny $device min_margin]}]
        puts [format "  %s: dc_margin %.4f V, min_margin %.4f V" $device \
            [dict get $tiny $device dc_margin] [dict get $tiny $device min_margin]]
        if {$difference < 0 || $difference > 0.005} {
            lappend far $device [format %.4f $difference]
        }
    }
    set far
} -result {}

test tiny-power-second-reading {the M0 margin equals v(d0) - v(rfsrc) - vdsat of a separate .op deck within 1 mV} -body {
    puts "running a separate operating point at tt"
    set folder [makeDirectory second_reading]
    spice::prepare $folder
    set corner [corner tt]
    set deck [join [list "* operating point of lna_top for a second reading of the M0 margin" \
        {*}[spice::corner_models $corner] ".temp 27" ".param vdd = 1.8" \
        ".include $swing::netlist" ".include [file join $root design lna_params.spice]" \
        ".param fc = {f_dect}" ".param vmode = {vdd}" ".param vgate = {vg_dect}" \
        ".include [file join $root benches lna_network.spice]" \
        "Vtone SRC 0 dc 0" "Rsrc SRC PIN 50" ".control" "op" \
        "let margin = v(xdut.xcore.d0) - v(rfsrc) - @m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8\[vdsat\]" \
        "print margin" ".endc" ".end"] \n]
    set log [spice::run $folder $deck]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^margin\s*=\s*(\S+)} $text -> margin]} {
        error "no margin in $log"
    }
    puts [format "  M0: swing::run %.5f V, .op deck %.5f V" [dict get $tiny m0 dc_margin] $margin]
    expr {abs([dict get $tiny m0 dc_margin] - $margin) <= 0.001}
} -result 1

test p1db-swing {at -13 dBm the RFOUT swing lies within a factor of 1.5 of the small-signal figure} -body {
    puts "running the -13 dBm transient at tt"
    set large [swing::run [makeDirectory p1db] [corner tt] dect -13 {}]

    # The source EMF is sqrt(8 x 50 ohm x 1 mW x 10^-1.3) = 141.6 mV and the matched port takes
    # half of it, 70.8 mV. With gain_dect of 20.0 dB at tt (doc/first_sizing.md) RFOUT swings
    # 708 mV, 1.416 V peak to peak.
    set ratio [expr {[dict get $large rfout_swing] / 1.416}]
    puts [format "  rfout_swing %.3f V, %.3f of the small-signal figure" [dict get $large rfout_swing] $ratio]
    expr {$ratio >= 1 / 1.5 && $ratio <= 1.5}
} -result 1

test p1db-m1-margin {at -13 dBm the swing eats margin of M1} -body {
    puts [format "  M1: dc_margin %.4f V, min_margin %.4f V" [dict get $large m1 dc_margin] [dict get $large m1 min_margin]]
    expr {[dict get $large m1 min_margin] < [dict get $large m1 dc_margin]}
} -result 1

test p1db-vdsat-moves {the vdsat of M0 moves by more than 20 mV during the -13 dBm transient} -body {
    set raw [spice::read_raw [file join [dict get $large folder] tran.raw]]
    set saturations [spice::column $raw [swing::vector m0 vdsat]]
    set span [expr {[tcl::mathfunc::max {*}$saturations] - [tcl::mathfunc::min {*}$saturations]}]
    puts [format "  M0 vdsat spans %.1f mV" [expr {1e3 * $span}]]
    expr {$span > 0.02}
} -result 1

cleanupTests

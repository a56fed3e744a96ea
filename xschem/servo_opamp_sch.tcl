# Write xschem/servo_opamp.sch from design/servo_params.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set params [file join $root design servo_params.tcl]
set target [file join $root xschem servo_opamp.sch]

# Read the topology and the counts
namespace eval sizes [list source $params]
if {![info exists sizes::op_topology] || $sizes::op_topology ne "cg"} {
    puts stderr "servo_opamp_sch: $params does not size the common-gate (cg) topology"
    exit 1
}
set rbias_units $sizes::op_rbias_n
set dummies $sizes::op_dummies
puts "servo_opamp_sch: $rbias_units RBIAS units, $dummies dummy at each row end"

set lines {}
set label_count 0

# Kit pin offsets at rotation 0, flip 0
array set pins {
    nfet {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pfet {D {20 30} G {-20 0} S {20 -30} B {20 0}}
    res {M {0 30} P {0 -30} B {-20 0}}
    cap {c0 {0 -30} c1 {0 30}}
}

# Draw a wire stub from a pin with a net label at its end
proc stub {x y dx dy net} {
    global lines label_count
    set ex [expr {$x + 20 * $dx}]
    set ey [expr {$y + 20 * $dy}]
    lappend lines "N $x $y $ex $ey {lab=$net}"
    set rotation [dict get {{-1 0} 0 {1 0} 2 {0 -1} 1 {0 1} 3} [list $dx $dy]]
    incr label_count
    lappend lines "C {lab_pin.sym} $ex $ey $rotation 0 {name=l$label_count lab=$net}"
}

# Place one device and stub every pin outward
proc place {kind symbol x y flip rotation nets props} {
    global lines pins
    lappend lines "C {$symbol} $x $y $rotation $flip {$props}"
    foreach {pin offset} $pins($kind) {
        lassign $offset dx dy
        if {$rotation == 2} {
            set dx [expr {-$dx}]
            set dy [expr {-$dy}]
        }
        if {$flip} {
            set dx [expr {-$dx}]
        }
        if {abs($dx) >= abs($dy)} {
            set sx [expr {$dx > 0 ? 1 : -1}]
            set sy 0
        } else {
            set sx 0
            set sy [expr {$dy > 0 ? 1 : -1}]
        }
        stub [expr {$x + $dx}] [expr {$y + $dy}] $sx $sy [dict get $nets $pin]
    }
}

# Give the attributes of a MOS, with w, l and nf as Tcl expressions in the size names.
# An expression with a space is quoted, because xschem splits attributes at spaces.
proc mos_props {name model w l nf} {
    set width [expr {[string first " " $w] >= 0 ? "\"tcleval($w)\"" : "tcleval($w)"}]
    set props "name=$name\nL=tcleval($l)\nW=$width\nnf=tcleval($nf)\nmult=1\n"
    foreach key {ad pd as ps} {
        append props "$key=\"tcleval(\[diffusion::value generator $key $w $nf $l\])\"\n"
    }
    append props "lvs_format=\"@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult\"\n"
    append props "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=$model\nspiceprefix=X\n"
    return $props
}

# Give the MOS attributes of one size group, such as op_in
proc group_props {name model group} {
    return [mos_props $name $model "\$${group}_w" "\$${group}_l" "\$${group}_nf"]
}

# Give the attributes of a res_high_po
proc res_props {name w l} {
    return "name=$name\nW=tcleval($w)\nL=tcleval($l)\nmodel=res_high_po\nspiceprefix=X\nmult=1"
}

set nsym sky130_fd_pr/nfet_01v8.sym
set psym sky130_fd_pr/pfet_01v8.sym
set rsym sky130_fd_pr/res_high_po.sym
set csym sky130_fd_pr/cap_mim_m3_1.sym
set pitch 160

# Draw the ports
set y -560
set port_count 0
foreach {symbol rotation net} {ipin.sym 0 INP ipin.sym 0 INN opin.sym 2 OUT iopin.sym 2 VDD iopin.sym 2 VSS} {
    incr port_count
    lappend lines "C {$symbol} -560 $y $rotation 0 {name=p$port_count lab=$net}"
    incr y 30
}

# Chain the RBIAS units from VDD down to nb
set top VDD
for {set unit 1} {$unit <= $rbias_units} {incr unit} {
    set bottom [expr {$unit == $rbias_units ? "nb" : "rb$unit"}]
    place res $rsym -320 [expr {-420 + 120 * ($unit - 1)}] 0 2 [list M $top P $bottom B VSS] \
        [res_props RBIAS$unit {$op_rbias_w} {$op_rbias_l}]
    set top $bottom
}

# Draw the bias diodes M8 and M9 and the copy M10
place nfet $nsym -320 [expr {-420 + 120 * $rbias_units + 20}] 1 0 {D nb G nb S VSS B VSS} \
    [group_props M8 nfet_01v8 op_bias]
place pfet $psym -140 -420 1 0 {D pb G pb S VDD B VDD} [group_props M9 pfet_01v8 op_pb]
place nfet $nsym -140 -200 0 0 {D pb G nb S VSS B VSS} [group_props M10 nfet_01v8 op_bias]

# Draw the input row: MD1, M1, M2 and MD2 between the pfet dummies
set dummy_in_w {[expr $op_in_w/double($op_in_nf)]}
set row {}
for {set dummy 1} {$dummy <= $dummies} {incr dummy} {
    lappend row [list MDP$dummy 0 {D VDD G VDD S VDD B VDD}]
}
lappend row {MD1 0 {D vcg G vcg S INP B VDD}} {M1 0 {D xd G vcg S INP B VDD}} \
    {M2 1 {D x G vcg S INN B VDD}} {MD2 1 {D vcg2 G vcg2 S INN B VDD}}
for {set dummy [expr {$dummies + 1}]} {$dummy <= 2 * $dummies} {incr dummy} {
    lappend row [list MDP$dummy 1 {D VDD G VDD S VDD B VDD}]
}
set x 60
foreach device $row {
    lassign $device name flip nets
    if {[string match MDP* $name]} {
        set props [mos_props $name pfet_01v8 $dummy_in_w {$op_in_l} 1]
    } else {
        set props [group_props $name pfet_01v8 op_in]
    }
    place pfet $psym $x -420 $flip 0 $nets $props
    incr x $pitch
}
set input_left [expr {60 + $dummies * $pitch}]

# Draw the mirror row: M3 and M4 between the nfet dummies, under M1 and M2
set dummy_ld_w {[expr $op_ld_w/double($op_ld_nf)]}
set row {}
for {set dummy 1} {$dummy <= $dummies} {incr dummy} {
    lappend row [list MDN$dummy 0 {D VSS G VSS S VSS B VSS}]
}
lappend row {M3 0 {D xd G xd S VSS B VSS}} {M4 1 {D x G xd S VSS B VSS}}
for {set dummy [expr {$dummies + 1}]} {$dummy <= 2 * $dummies} {incr dummy} {
    lappend row [list MDN$dummy 1 {D VSS G VSS S VSS B VSS}]
}
set x [expr {$input_left + $pitch * (1 - $dummies)}]
foreach device $row {
    lassign $device name flip nets
    if {[string match MDN* $name]} {
        set props [mos_props $name nfet_01v8 $dummy_ld_w {$op_ld_l} 1]
    } else {
        set props [group_props $name nfet_01v8 op_ld]
    }
    place nfet $nsym $x -200 $flip 0 $nets $props
    incr x $pitch
}

# Draw the sinks MS1 and MS2 under MD1 and MD2
place nfet $nsym $input_left 20 0 0 {D vcg G nb S VSS B VSS} [group_props MS1 nfet_01v8 op_ms]
place nfet $nsym [expr {$input_left + 3 * $pitch}] 20 1 0 {D vcg2 G nb S VSS B VSS} \
    [group_props MS2 nfet_01v8 op_ms]

# Draw the second stage: M6 over M5
set x [expr {60 + (4 + 2 * $dummies) * $pitch}]
place pfet $psym $x -420 0 0 {D OUT G pb S VDD B VDD} [group_props M6 pfet_01v8 op_src]
place nfet $nsym $x -200 0 0 {D OUT G x S VSS B VSS} [group_props M5 nfet_01v8 op_out]

# Draw CC (top plate on x) over RZ
incr x $pitch
lappend lines "C {$csym} $x -420 0 0 {name=CC\nmodel=cap_mim_m3_1\nW=tcleval(\$op_cc_w)\nL=tcleval(\$op_cc_l)\nMF=1\nspiceprefix=X}"
stub $x -450 0 -1 x
stub $x -390 0 1 cz
place res $rsym $x -200 0 2 {M cz P OUT B VSS} [res_props RZ {$op_rz_w} {$op_rz_l}]

# Draw the pull-up MK from VDD into x, gated by INP
incr x $pitch
place pfet $psym $x -420 0 0 {D x G INP S VDD B VDD} [mos_props MK pfet_01v8 {$op_k_w} {$op_k_l} 1]

# Write wires first, then instances
set channel [open $target.part w]
puts $channel "# Generated by xschem/servo_opamp_sch.tcl from design/servo_params.tcl, edit the script and run it again"
puts $channel "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}"
foreach line $lines {
    if {[string match "N *" $line]} {
        puts $channel $line
    }
}
foreach line $lines {
    if {[string match "C *" $line]} {
        puts $channel $line
    }
}
close $channel
file rename -force $target.part $target
puts "servo_opamp_sch: wrote $target"

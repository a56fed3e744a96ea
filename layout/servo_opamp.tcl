# Servo op-amp layout

namespace eval servo_opamp {
    # Space between a p ring and the n-well of the ring above it
    variable well_gap 0.5

    # Metal 3 lines: width, pitch and space from the rings
    variable line_width 0.5
    variable line_pitch 0.9
    variable line_gap 0.6

    # Space between blocks
    variable block_gap 1.0

    # Space from RZ up to CC. It holds the bottom plate bar of CC and keeps
    # the metal 3 of the contact stack on RZ well clear of the capacitor,
    # which Magic wants 1.34 um away from metal 3 that does not touch it.
    variable cap_gap 1.5

    # Lines left to right, and the widest pitch of the pins at the top edge
    variable lines {x xd vcg vcg2 pb INP INN OUT nb}
    variable pin_pitch 6.0
}

# Device of a row: {gate G source S drain D nf N}, and width or length
# where it differs from the row
proc servo_opamp::device {gate source drain nf args} {
    return [dict create gate $gate source $source drain $drain nf $nf {*}$args]
}

proc servo_opamp::finger {prefix} {
    return [expr {double([set ::${prefix}_w]) / [set ::${prefix}_nf]}]
}

# Row of fingers sized by the parameters of one prefix
proc servo_opamp::row {type prefix order devices} {
    return [dict create type $type width [finger $prefix] length [set ::${prefix}_l] \
        order $order devices $devices ring [dict get {nfet p pfet n} $type]]
}

# Load mirror with its dummies, M3 (A) and M4 (B) in two halves each
proc servo_opamp::mirror_row {} {
    return [row nfet op_ld {D A B B A D} [dict create \
        A [device xd VSS xd $::op_ld_nf] \
        B [device xd VSS x $::op_ld_nf] \
        D [device VSS VSS VSS [expr {2 * $::op_dummies}]]]]
}

# Bias diode M8 and its copy M10 between the sinks MS1 and MS2
proc servo_opamp::bias_row {} {
    set sink [list width [finger op_ms] length $::op_ms_l]
    return [row nfet op_bias {S B C T} [dict create \
        S [device nb VSS vcg $::op_ms_nf {*}$sink] \
        B [device nb VSS nb $::op_bias_nf] \
        C [device nb VSS pb $::op_bias_nf] \
        T [device nb VSS vcg2 $::op_ms_nf {*}$sink]]]
}

# Second stage M5
proc servo_opamp::output_row {} {
    return [row nfet op_out {O} [dict create O [device x VSS OUT $::op_out_nf]]]
}

# Pfet bias diode M9, the current source M6 and the pull-up MK
proc servo_opamp::source_row {} {
    set source [list width [finger op_src] length $::op_src_l]
    set pull_up [list width $::op_k_w length $::op_k_l]
    return [row pfet op_pb {P S K} [dict create \
        P [device pb VDD pb $::op_pb_nf] \
        S [device pb VDD OUT $::op_src_nf {*}$source] \
        K [device INP VDD x 1 {*}$pull_up]]]
}

# Diodes MD1 (C) and MD2 (E), in two halves each
proc servo_opamp::diode_row {} {
    return [row pfet op_in {C E E C} [dict create \
        C [device vcg INP vcg $::op_in_nf] \
        E [device vcg2 INN vcg2 $::op_in_nf]]]
}

# Input pair M1 (A) and M2 (B) with their dummies, each in two halves
proc servo_opamp::input_row {} {
    return [row pfet op_in {D A B B A D} [dict create \
        A [device vcg INP xd $::op_in_nf] \
        B [device vcg INN x $::op_in_nf] \
        D [device VDD VDD VDD [expr {2 * $::op_dummies}]]]]
}

# Connect tracks to a metal 3 line at x, which may reach on to low and
# high. Each tap {x1 x2 y1 y2} is a metal 2 track, run on to the line if it
# ends short.
proc servo_opamp::line {x taps {low ""} {high ""}} {
    variable line_width
    if {$low eq ""} {
        set low 1e9
    }
    if {$high eq ""} {
        set high -1e9
    }
    foreach tap $taps {
        lassign $tap x1 x2 y1 y2
        rows::rect m2 [expr {min($x1, $x - 0.2)}] $y1 [expr {max($x2, $x + 0.2)}] $y2
        rows::via via2 [expr {$x - 0.14}] [expr {$y1 + 0.06}] [expr {$x + 0.14}] [expr {$y2 - 0.06}]
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }

    # keep the metal 3 area over 0.24 um2
    set short [expr {max(0.0, 0.5 - ($high - $low)) / 2.0}]
    rows::rect m3 [expr {$x - $line_width / 2.0}] [expr {$low - $short}] \
        [expr {$x + $line_width / 2.0}] [expr {$high + $short}]
}

# Generator of the kit's high-resistance poly of a given width
proc servo_opamp::resistor_name {width} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
}

# Place a kit resistor of n units in series, its centre at (x, y), lying
# on its side when turn is 90. The units are joined at alternate ends so
# that both ends of the chain are on the right when it lies (on the top
# when it stands) for an even n. Returns the pads of the ends {x1 y1 x2 y2},
# the first unit's first.
proc servo_opamp::resistor {instance width length units x y turn} {
    lassign [rows::device $instance [resistor_name $width] $x $y $turn w $width l $length nx $units] x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    set metal m1,mcon,via1

    # find the pads at the near end (right or top) and the far end
    foreach end {near far} {
        if {$turn % 180} {
            set area [expr {$end eq "near" ? [list $xm $y1 $x2 $y2] : [list $x1 $y1 $xm $y2]}]
            lassign [rows::probe $metal {*}$area] p1 - p2
            set along [rows::pieces $metal $y1 $y2 [expr {($p1 + $p2) / 2.0}] y]
            set pads($end) {}
            foreach piece $along {
                lappend pads($end) [list $p1 [lindex $piece 0] $p2 [lindex $piece 1]]
            }
        } else {
            set area [expr {$end eq "near" ? [list $x1 $ym $x2 $y2] : [list $x1 $y1 $x2 $ym]}]
            lassign [rows::probe $metal {*}$area] - p1 - p2
            set along [rows::pieces $metal $x1 $x2 [expr {($p1 + $p2) / 2.0}] x]
            set pads($end) {}
            foreach piece $along {
                lappend pads($end) [list [lindex $piece 0] $p1 [lindex $piece 1] $p2]
            }
        }
        if {[llength $pads($end)] != $units} {
            error "servo_opamp: found [llength $pads($end)] pads at the $end end of $instance, not $units"
        }
    }

    # join the units
    for {set k 0} {$k + 1 < $units} {incr k} {
        set end [expr {$k % 2 ? "near" : "far"}]
        lassign [lindex $pads($end) $k] a1 b1
        lassign [lindex $pads($end) [expr {$k + 1}]] - - a2 b2
        rows::rect m1 $a1 $b1 $a2 $b2
    }
    set last [expr {$units % 2 ? "far" : "near"}]
    return [list [lindex $pads(near) 0] [lindex $pads($last) end]]
}

# Area of a contact stack along the middle of a resistor pad, long is its
# length along the pad and short across it
proc servo_opamp::pad_area {pad long short} {
    lassign $pad x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        return [list [expr {$x - $long / 2.0}] [expr {$y - $short / 2.0}] [expr {$x + $long / 2.0}] [expr {$y + $short / 2.0}]]
    }
    return [list [expr {$x - $short / 2.0}] [expr {$y - $long / 2.0}] [expr {$x + $short / 2.0}] [expr {$y + $long / 2.0}]]
}

# Put the middle of a resistor pad onto metal 2; returns the via area
proc servo_opamp::pad_via {pad} {
    set area [pad_area $pad 0.8 0.26]
    rows::via via1 {*}$area
    return $area
}

# Size of a kit device, from a copy placed and deleted
proc servo_opamp::measure {generator turn args} {
    lassign [rows::device measured $generator 0 0 $turn {*}$args] x1 y1 x2 y2
    select cell measured
    delete
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc servo_opamp::draw {} {
    variable well_gap
    variable line_width
    variable line_pitch
    variable line_gap
    variable block_gap
    variable cap_gap
    variable lines
    variable pin_pitch
    if {[cellname list exists servo_opamp] ne "0"} {
        puts "servo_opamp: cell exists, not drawn again"
        return
    }
    if {![info exists ::op_topology]} {
        error "servo_opamp: the parameters set no op_topology; the layout draws the common-gate topology (cg)"
    }
    if {$::op_topology ne "cg"} {
        error "servo_opamp: the layout draws the common-gate topology (cg) only, but the parameters are for op_topology $::op_topology"
    }
    cellname create servo_opamp
    load servo_opamp
    box values 0 0 0 0
    set bar $rows::bar
    set gap $rows::gap
    set well $rows::well

    # Lay RZ on its side along the bottom edge
    set size [measure [resistor_name $::op_rz_w] 90 w $::op_rz_w l $::op_rz_l]
    lassign $size rz_length rz_top
    lassign [resistor XRZ $::op_rz_w $::op_rz_l 1 [expr {$rz_length / 2.0}] [expr {$rz_top / 2.0}] 90] out_pad cz_pad
    puts "servo_opamp: RZ straight, [format %.2f $rz_length] um long"

    # Place CC at the left above RZ, as an array of units within the kit's
    # largest size
    set defaults [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set nx [expr {int(ceil($::op_cc_w / double([dict get $defaults wmax]) - 1e-9))}]
    set ny [expr {int(ceil($::op_cc_l / double([dict get $defaults lmax]) - 1e-9))}]
    set unit_w [expr {double($::op_cc_w) / $nx}]
    set unit_l [expr {double($::op_cc_l) / $ny}]
    set cap_size [list w $unit_w l $unit_l nx $nx ny $ny]
    puts "servo_opamp: CC as $nx x $ny units of [format %.3f $unit_w] x [format %.3f $unit_l] um"
    lassign [measure sky130_fd_pr__cap_mim_m3_1 0 {*}$cap_size] cap_width cap_height
    lassign [rows::device XCC sky130_fd_pr__cap_mim_m3_1 [expr {$cap_width / 2.0}] \
        [expr {$rz_top + $cap_gap + $cap_height / 2.0}] 0 {*}$cap_size] c1 c2 c3 c4
    lassign [rows::probe mimcap $c1 $c2 $c3 $c4] - capm_bottom
    set plates {}
    set strips {}
    foreach piece [rows::pieces m4,via3,mimcc $c1 $c3 [expr {$capm_bottom + $unit_l / 2.0}]] {
        lassign $piece a b
        if {$b - $a < 1.0} {
            lappend strips $piece
        } else {
            lappend plates $piece
        }
    }
    if {[llength $plates] != $nx || [llength $strips] != $nx} {
        error "servo_opamp: found [llength $plates] top plates and [llength $strips] bottom plate strips in CC"
    }

    # Join the top plates in a bar over CC. The kit's links between the
    # units of a column reach the edge of CC, so the bar keeps clear of it.
    set plate_bar [list [expr {$c4 + 0.3}] [expr {$c4 + 0.9}]]
    foreach plate $plates {
        rows::rect m4 [lindex $plate 0] $c4 [lindex $plate 1] [lindex $plate_bar 1]
    }

    # Join the bottom plate strips in a bar under CC, and bring the left
    # end of RZ up to it
    set strip_bar [list [expr {$c2 - 0.9}] [expr {$c2 - 0.3}]]
    foreach strip $strips {
        rows::rect m4 [lindex $strip 0] [lindex $strip_bar 0] [lindex $strip 1] $c2
    }
    lassign [pad_area $cz_pad 0.5 0.32] z1 z2 z3 z4
    rows::stack m1 m4 $z1 $z2 $z3 $z4
    rows::rect m4 [expr {$z1 - 0.05}] [expr {$z2 - 0.05}] [expr {$z3 + 0.05}] [lindex $strip_bar 1]
    rows::rect m4 [expr {$z1 - 0.05}] [lindex $strip_bar 0] [lindex $strips end 1] [lindex $strip_bar 1]

    # Width of the rings: what RZ leaves beside CC, the lines and RBIAS, or
    # the widest of the rows that are not folded
    set rbias_size [measure [resistor_name $::op_rbias_w] 0 w $::op_rbias_w l $::op_rbias_l nx $::op_rbias_n]
    set beside [expr {$cap_width + 2 * $block_gap + 2 * ($bar + $gap) + $line_gap \
        + ([llength $lines] - 1) * $line_pitch + $line_width + [lindex $rbias_size 0]}]
    set whole [list [mirror_row] [source_row] [diode_row] [input_row]]
    lassign $whole mirror supply diodes input
    set widest [expr {max($rz_length - $beside, [rows::span $whole])}]

    # Gather the rows: the nfets bottom up from RZ, the second stage first,
    # and the pfets above them with the input pair and the diodes at the top
    # in the guard ring
    set output [rows::fold [output_row] $widest]
    set bias [rows::fold [bias_row] $widest]
    set nfet_groups {}
    foreach row [concat $output $bias [list $mirror]] {
        lappend nfet_groups [list $row]
    }
    set pfet_groups [list [list $supply] [list $diodes $input]]
    set widest [rows::span [concat $output $bias $whole]]
    puts "servo_opamp: M5 in [llength $output] rows, M8 and M10 in [llength $bias], rows [format %.2f $widest] um wide"

    # Stack the nfets in p rings right of CC, and the pfets in n rings above
    set left [expr {$c3 + $block_gap}]
    set x1 [expr {$left + $bar + $gap}]
    set x2 [expr {$x1 + $widest}]
    set nfets [rows::stack_rows $nfet_groups $x1 $x2 [expr {$rz_top + $block_gap}]]
    set p_top [lindex [dict get [lindex $nfets end] ring] 3]
    set pfets [rows::stack_rows $pfet_groups $x1 $x2 [expr {$p_top + $well_gap + $well}]]
    lassign [dict get [lindex $pfets end] ring] - - ring_right ring_top

    # Tie the guard ring of RZ to the corners of the bottom p ring that lie
    # over it. A short RZ ends before the right corner.
    lassign [lindex [rows::pieces li,psc [expr {$rz_top - 0.6}] $rz_top [expr {$rz_length / 2.0}] y] 0] guard_low
    lassign [dict get [lindex $nfets 0] ring] r1 r2 r3
    set ties 0
    foreach x [list [expr {$r1 + $bar / 2.0}] [expr {$r3 - $bar / 2.0}]] {
        if {$x + 0.25 <= $rz_length - $bar} {
            rows::rect li [expr {$x - 0.25}] $guard_low [expr {$x + 0.25}] [expr {$r2 + $bar / 2.0}]
            incr ties
        }
    }
    if {!$ties} {
        error "servo_opamp: RZ ends before the bottom p ring, so its guard ring is not tied"
    }

    # Tie the supply tracks to the rings, and gather the others by net
    set taps [dict create]
    foreach placed [concat $nfets $pfets] {
        foreach kind {gate_tracks stripe_tracks} {
            dict for {net span} [dict get $placed $kind] {
                if {$net in {VSS VDD}} {
                    rows::tie [dict get $placed ring] $span
                } else {
                    dict lappend taps $net [list [dict get $placed x1] [dict get $placed x2] {*}$span]
                }
            }
        }
    }

    # Set the lines right of the rings
    set x [expr {$ring_right + $line_gap + $line_width / 2.0}]
    foreach net $lines {
        set at($net) $x
        set x [expr {$x + $line_pitch}]
    }
    set lines_right [expr {$x - $line_pitch + $line_width / 2.0}]

    # Stand RBIAS right of the lines, its VDD end at the top
    set xr [expr {$lines_right + $block_gap + [lindex $rbias_size 0] / 2.0}]
    set yr [expr {$rz_top + $block_gap + [lindex $rbias_size 1] / 2.0}]
    lassign [resistor XRBIAS $::op_rbias_w $::op_rbias_l $::op_rbias_n $xr $yr 0] vdd_pad nb_pad

    lassign [rows::bbox XRBIAS] - rbias_bottom - rbias_top
    if {$rbias_top > $ring_top} {
        error "servo_opamp: RBIAS reaches above the top ring, where the pins turn"
    }

    # Tie its guard ring to the bottom bar of the lowest p ring, which
    # stands on the same floor, because RZ need not reach under RBIAS
    lassign [lindex [rows::pieces li,psc $rbias_bottom [expr {$rbias_bottom + 0.6}] $xr y] 0] - guard_high
    rows::rect li [expr {$r3 - $bar / 2.0}] [expr {max($r2, $rbias_bottom)}] $xr \
        [expr {min($r2 + $bar, $guard_high)}]

    # Run VDD from RBIAS up to the corner of the top ring on metal 2
    lassign [pad_via $vdd_pad] v1 v2 v3 v4
    set y1 [expr {$ring_top - $bar + 0.05}]
    set y2 [expr {$ring_top - 0.05}]
    rows::rect m2 [expr {$ring_right - $bar}] $y1 $v3 $y2
    rows::rect m2 $v1 [expr {min($v2, $y1)}] $v3 [expr {max($v4, $y2)}]
    rows::via via1 [expr {$ring_right - $bar + 0.12}] [expr {$ring_top - $bar + 0.12}] \
        [expr {$ring_right - 0.12}] [expr {$ring_top - 0.12}]

    # Take nb from RBIAS to its line on metal 3, which no other line is in
    # the way of
    lassign [pad_area $nb_pad 0.8 0.32] n1 n2 n3 n4
    rows::stack m1 m3 $n1 $n2 $n3 $n4
    set y [expr {($n2 + $n4) / 2.0}]
    rows::rect m3 $at(nb) [expr {$y - $line_width / 2.0}] $n3 [expr {$y + $line_width / 2.0}]
    line $at(nb) [dict get $taps nb] [expr {$y - $line_width / 2.0}] [expr {$y + $line_width / 2.0}]

    # Run the lines. OUT comes down to the right end of RZ, and x goes up to
    # the top plate bar of CC, which is run over the rings on metal 4.
    foreach net {xd vcg vcg2 pb} {
        line $at($net) [dict get $taps $net]
    }
    lassign [pad_via $out_pad] o1 o2 o3 o4
    dict lappend taps OUT [list $o1 $o3 [expr {$o2 - 0.07}] [expr {$o4 + 0.07}]]
    lassign $plate_bar b1 b2
    line $at(x) [dict get $taps x] "" $b2
    rows::rect m4 [lindex $plates 0 0] $b1 [expr {$at(x) + 0.25}] $b2
    rows::via via3 [expr {$at(x) - 0.2}] [expr {$b1 + 0.1}] [expr {$at(x) + 0.2}] [expr {$b2 - 0.1}]

    # Turn the input and output lines right over the top ring, the last
    # lowest so that none crosses another, and up to pins spread along the
    # top edge as far as RZ or RBIAS reaches
    set ports {INP INN OUT}
    set half [expr {$line_width / 2.0}]
    lassign [rows::bbox XRBIAS] - - rbias_right
    set right [expr {max($rz_length, $rbias_right) - $half}]
    set spread [expr {max($line_pitch, min($pin_pitch, ($right - $at(nb)) / [llength $ports]))}]
    set turns [expr {$ring_top + 0.5 + [llength $ports] * $line_pitch}]
    lassign [rows::bbox_top] - - - top
    set top [expr {max($top, [lindex $plate_bar 1], $turns + $line_pitch) + 0.5}]
    foreach net $ports index {1 2 3} {
        set y [expr {$turns - $index * $line_pitch}]
        set x [expr {$at(nb) + $index * $spread}]
        line $at($net) [dict get $taps $net] "" [expr {$y + $half}]
        rows::rect m3 $at($net) [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rows::rect m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $top
        rows::pin $net $index m3 [expr {$x - $half}] [expr {$top - 0.5}] [expr {$x + $half}] $top
    }

    # Label the supplies on ring corners, which hold no contacts
    lassign [dict get [lindex $pfets end] ring] x1 - - y2
    rows::pin VDD 4 m1 $x1 [expr {$y2 - $bar}] [expr {$x1 + $bar}] $y2
    lassign [dict get [lindex $nfets end] ring] x1 - - y2
    rows::pin VSS 5 m1 $x1 [expr {$y2 - $bar}] [expr {$x1 + $bar}] $y2

    select clear
    lassign [rows::bbox_top] x1 y1 x2 y2
    puts "servo_opamp: cell [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
}

servo_opamp::draw

# LNA top layout

# Read the core pins and the switch exits; the helpers come from lna_band_switch.tcl,
# which must be sourced first
namespace eval drawing {
    set core_pins [labels lna_core {RFIN RFSRC RFOUT VG VCAS REPL VDD VSS}]
    set switch_ports $band_switch
}

# Short name of a metal layer as used by the stack helper
proc drawing::metal {layer} {
    return [string map {metal m locali li} $layer]
}

# Check that a core pin touches the expected side of the core
proc drawing::core_side {name side} {
    variable core_pins
    lassign [dict get $core_pins bbox] x1 y1 x2 y2
    lassign [dict get $core_pins $name] - px1 py1 px2 py2
    set edge [dict get {left 0 bottom 1 right 2 top 3} $side]
    set want [lindex [list $x1 $y1 $x2 $y2] $edge]
    set have [lindex [list $px1 $py1 $px2 $py2] $edge]
    if {abs($want - $have) > 0.001} {
        error "lna_top: core pin $name is not on the $side side of lna_core"
    }
}

# Draw the top with the band switch's lower left corner at (x0, y0)
proc drawing::draw_top {x0 y0} {
    variable core_pins
    variable switch_ports
    start lna_top

    # set channels and tracks (um)
    set channel_left 3.0
    set track 0.8
    set track_gap 0.6
    set rfin_width 2.0
    set cap_gap 1.0
    set divider_gap 0.8
    set bank_gap 1.4

    foreach {name side} {RFIN left RFSRC left VCAS left VG right VDD right RFOUT right
            REPL top VSS bottom} {
        core_side $name $side
    }

    # place the band switch
    put xsw lna_band_switch $x0 $y0
    set switch [probe_cell xsw]
    lassign $switch sw_x1 sw_y1 sw_x2 sw_y2
    foreach {name value} $switch_ports {
        lassign $value x1 y1 x2 y2
        set exit($name) [list [expr {$x1 + $x0}] [expr {$y1 + $y0}] [expr {$x2 + $x0}] [expr {$y2 + $y0}]]
    }

    # place the core to the right, its RFSRC pin level with the switch's exit
    lassign [dict get $core_pins bbox] core_x1 core_y1 core_x2 core_y2
    lassign $exit(rfsrc) - exit_y1 - exit_y2
    lassign [dict get $core_pins RFSRC] - - pin_y1 - pin_y2
    set dx [expr {$sw_x2 + $channel_left - $core_x1}]
    set dy [expr {($exit_y1 + $exit_y2 - $pin_y1 - $pin_y2) / 2.0}]
    set dx [microns [internal $dx]]
    set dy [microns [internal $dy]]
    put xcore lna_core $dx $dy
    foreach name [dict keys $core_pins] {
        set value [dict get $core_pins $name]
        if {$name eq "bbox"} {
            lassign $value x1 y1 x2 y2
            set layer {}
        } else {
            lassign $value layer x1 y1 x2 y2
        }
        set pin($name) [list [metal $layer] [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    lassign $pin(bbox) - core_x1 core_y1 core_x2 core_y2
    set row_top [expr {max($sw_y2, $core_y2)}]

    # Join RFSRC on metal 3 as wide as the narrower end. Where the pin and the
    # exit are not level, the bridge jogs at the switch edge, clear of the RFIN
    # via stack at the core edge.
    lassign $pin(RFSRC) - - pin_y1 - pin_y2
    set bridge_width [expr {min($exit_y2 - $exit_y1, $pin_y2 - $pin_y1)}]
    set pin_low [expr {min(max($exit_y1, $pin_y1), $pin_y2 - $bridge_width)}]
    set exit_low [expr {min(max($pin_low, $exit_y1), $exit_y2 - $bridge_width)}]
    set jog_x1 $sw_x2
    set jog_x2 [expr {$jog_x1 + min($bridge_width, 1.5)}]
    set jog_y1 [expr {min($pin_low, $exit_low)}]
    set jog_y2 [expr {max($pin_low, $exit_low) + $bridge_width}]
    rect m3 [expr {$sw_x2 - 0.5}] $exit_low $jog_x2 [expr {$exit_low + $bridge_width}]
    rect m3 $jog_x1 $jog_y1 $jog_x2 $jog_y2
    set rfsrc_bridge [list $jog_x1 $pin_low [expr {$core_x1 + 0.3}] [expr {$pin_low + $bridge_width}]]
    rect m3 {*}$rfsrc_bridge

    # lift RFIN to metal 4 at the core pin and run it to the switch exit
    lassign $pin(RFIN) layer x1 y1 x2 y2
    set stack_x1 [expr {$core_x1 - 1.2}]
    rect $layer $stack_x1 $y1 [expr {$core_x1 + 0.3}] $y2
    stack $layer m4 [expr {$stack_x1 + 0.1}] [expr {$y1 + 0.12}] [expr {$core_x1 - 0.1}] [expr {$y2 - 0.12}]
    lassign $exit(rfin) - rfin_y1 - rfin_y2
    set rfin_x2 $core_x1
    set rfin_x1 [expr {$rfin_x2 - $rfin_width}]
    set rfin_low [expr {min($y1, $rfin_y1)}]
    rect m4 $rfin_x1 $rfin_low $rfin_x2 [expr {max($y2, $rfin_y2)}]
    rect m4 [expr {$sw_x2 - 0.5}] $rfin_y1 $rfin_x2 $rfin_y2
    set rfin_pin [list $rfin_x1 $rfin_y1 $rfin_x2 $rfin_y2]

    # set the tracks under the core (VCAS on metal 2, VG on metal 3)
    set vcas_y2 [expr {$core_y1 - $track_gap}]
    set vcas_y1 [expr {$vcas_y2 - $track}]
    set vg_y2 [expr {$vcas_y1 - $track_gap}]
    set vg_y1 [expr {$vg_y2 - $track}]

    # place the divider under the tracks, RCB above RCT, both VCAS ends at the right
    lassign [measure sky130::sky130_fd_pr__res_high_po_0p35 90 w $::rcas_w l $::rcas_bot_l] \
        rcb_width rcb_height
    lassign [measure sky130::sky130_fd_pr__res_high_po_0p35 90 w $::rcas_w l $::rcas_top_l] \
        rct_width rct_height
    set divider_x1 [expr {$sw_x2 + 1.0}]
    set rcb [place xrcb sky130::sky130_fd_pr__res_high_po_0p35 90 $divider_x1 \
        [expr {$vg_y1 - $track_gap - $rcb_height}] w $::rcas_w l $::rcas_bot_l]
    lassign $rcb rcb_x1 rcb_y1 rcb_x2 rcb_y2
    set rct [place xrct sky130::sky130_fd_pr__res_high_po_0p35 90 [expr {$rcb_x2 - $rct_width}] \
        [expr {$rcb_y1 - $track_gap - $rct_height}] w $::rcas_w l $::rcas_top_l]
    lassign $rct rct_x1 rct_y1 rct_x2 rct_y2
    foreach name {rcb rct} {
        lassign [set $name] x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        set ym [expr {($y1 + $y2) / 2.0}]
        set end_left($name) [probe m1 $x1 $y1 $xm $y2]
        set end_right($name) [probe m1 $xm $y1 $x2 $y2]
        lassign [probe psc $xm $y1 [expr {$xm + [microns 1]}] $y2] - ring_y1($name) - ring_y2($name)
        lassign [probe psc $x1 $ym $x2 [expr {$ym + [microns 1]}]] ring_x1($name) - ring_x2($name)
    }
    set bar 0.17

    # size the capacitor bank, two rows of three
    lassign [measure sky130::sky130_fd_pr__cap_mim_m3_1 90 w $::cbyp_w l $::cbyp_l] \
        cap_width cap_height
    set vg_drop_x [expr {$sw_x2 + 1.6}]

    # Under a switch wider than a bank capacitor, shift the bank right, so that
    # the VG drop beside the switch still lands on the VG plate.
    set bank_x1 [expr {max($sw_x1, $vg_drop_x + 2.0 - $cap_width)}]
    set bank_y2 [expr {min($sw_y1 - $bank_gap, $rct_y1 - $divider_gap)}]
    set names [list]
    for {set index 1} {$index <= $::cdd_n} {incr index} {lappend names xcdd$index}
    for {set index 1} {$index <= $::cvg_n} {incr index} {lappend names xcvg$index}
    for {set index 1} {$index <= $::ccas_n} {incr index} {lappend names xccas$index}
    set upper_row [list xcvg1 xccas1 xcdd1]
    set lower_row [list]
    foreach name $names {
        if {$name ni $upper_row} {lappend lower_row $name}
    }
    if {[llength $names] != 6 || "xcdd1" ni $names || [llength $lower_row] != 3} {
        error "lna_top: the capacitor bank is drawn for one VG, one VCAS and four VDD units"
    }
    set columns 3
    set bank_x2 [expr {$bank_x1 + $columns * $cap_width + ($columns - 1) * $cap_gap}]
    set bank_y1 [expr {$bank_y2 - 2 * $cap_height - $cap_gap}]
    if {$rcb_x2 > $bank_x2} {
        error "lna_top: the divider is wider than the capacitor bank"
    }

    # place the rows with their bottom-plate contacts facing each other
    foreach row [list $upper_row $lower_row] orient {90 270} \
            y [list [expr {$bank_y2 - $cap_height}] $bank_y1] {
        set x $bank_x1
        foreach name $row {
            set cap($name) [place $name sky130::sky130_fd_pr__cap_mim_m3_1 $orient $x $y \
                w $::cbyp_w l $::cbyp_l]
            lassign $cap($name) x1 y1 x2 y2
            set ym [expr {($y1 + $y2) / 2.0}]
            if {$orient == 90} {
                set plate($name) [probe m4 $x1 $ym $x2 $y2]
            } else {
                set plate($name) [probe m4 $x1 $y1 $x2 $ym]
            }
            set x [expr {$x + $cap_width + $cap_gap}]
        }
    }

    # join the bottom plates into one metal 3 sheet (VSS)
    rect m3 $bank_x1 $bank_y1 $bank_x2 $bank_y2
    rect m3 [expr {$bank_x1 - 1.5}] $bank_y1 $bank_x1 $bank_y2
    set vss_pin [list [expr {$bank_x1 - 1.5}] $bank_y1 $bank_x1 $bank_y2]

    # join the lower row top plates (VDD)
    for {set index 1} {$index < [llength $lower_row]} {incr index} {
        lassign $plate([lindex $lower_row [expr {$index - 1}]]) - y1 x1 y2
        lassign $plate([lindex $lower_row $index]) x2
        set ym [expr {($y1 + $y2) / 2.0}]
        rect m4 [expr {$x1 - 1.0}] [expr {$ym - 2.0}] [expr {$x2 + 1.0}] [expr {$ym + 2.0}]
    }

    # join the upper VDD plate down the right side
    set vdd_x1 [expr {$bank_x2 + 0.5}]
    set vdd_x2 [expr {$vdd_x1 + 2.0}]
    lassign $plate(xcdd1) - y1 x1 y2
    set upper_ym [expr {($y1 + $y2) / 2.0}]
    lassign $plate([lindex $lower_row end]) - y1 - y2
    set lower_ym [expr {($y1 + $y2) / 2.0}]
    rect m4 [expr {$x1 - 1.0}] [expr {$upper_ym - 2.0}] $vdd_x2 [expr {$upper_ym + 2.0}]
    rect m4 [expr {$x1 - 1.0}] [expr {$lower_ym - 2.0}] $vdd_x2 [expr {$lower_ym + 2.0}]
    rect m4 $vdd_x1 [expr {$lower_ym - 2.0}] $vdd_x2 [expr {$upper_ym + 2.0}]

    # tie the divider rings to the sheet, clear of the resistor ends
    foreach name {rcb rct} {
        set x1 [expr {$ring_x1($name) + $bar}]
        set x2 [expr {$ring_x2($name) - $bar}]
        via mcon $x1 [expr {$ring_y2($name) - $bar}] $x2 $ring_y2($name)
        via mcon $x1 $ring_y1($name) $x2 [expr {$ring_y1($name) + $bar}]
        set drop_x1 [expr {[lindex $end_left($name) 2] + 0.5}]
        set drop_x2 [expr {[lindex $end_right($name) 0] - 0.5}]
        if {$name eq "rcb"} {
            set drop_x2 [expr {min($drop_x2, $rct_x1 - 1.0)}]
        }
        set count [expr {max(2, int(($drop_x2 - $drop_x1) / 5.0) + 1)}]
        set yc [expr {$ring_y1($name) + $bar / 2.0}]
        for {set index 0} {$index < $count} {incr index} {
            set xc [expr {$drop_x1 + ($drop_x2 - $drop_x1) * $index / ($count - 1.0)}]
            stack m1 m3 [expr {$xc - 0.2}] [expr {$yc - 0.15}] [expr {$xc + 0.2}] [expr {$yc + 0.15}]
            rect m3 [expr {$xc - 0.25}] [expr {$bank_y2 - 0.5}] [expr {$xc + 0.25}] [expr {$yc + 0.2}]
        }
    }

    # tie the VSS end of RCB to its ring
    lassign $end_left(rcb) x1 y1 x2 y2
    rect m1 $ring_x1(rcb) $y1 $x2 $y2
    via mcon $ring_x1(rcb) $y1 [expr {$ring_x1(rcb) + $bar}] $y2

    # join both VCAS ends and lift them to the VCAS track
    lassign $end_right(rcb) x1 y1 x2 y2
    set joint_x [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    via via1 [expr {$joint_x - 0.5}] [expr {$ym - 0.15}] [expr {$joint_x + 0.5}] [expr {$ym + 0.15}]
    lassign $end_right(rct) x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    via via1 [expr {$joint_x - 0.5}] [expr {$ym - 0.15}] [expr {$joint_x + 0.5}] [expr {$ym + 0.15}]
    rect m2 [expr {$joint_x - 0.5}] [expr {$ym - 0.2}] [expr {$joint_x + 0.5}] $vcas_y2

    # lift the VDD end of RCT to metal 4
    lassign $end_left(rct) x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    stack m1 m4 [expr {$x1 + 0.1}] [expr {$ym - 0.17}] [expr {$x2 - 0.1}] [expr {$ym + 0.17}]
    set rct_vdd [list $x1 [expr {$ym - 0.3}] $x2 [expr {$ym + 0.3}]]

    # route VCAS from the core pin down the left channel and along its track
    lassign $pin(VCAS) layer x1 y1 x2 y2
    set vcas_x1 [expr {$sw_x2 + 0.4}]
    set vcas_x2 [expr {$vcas_x1 + $track}]
    rect $layer $vcas_x1 $y1 [expr {$core_x1 + 0.3}] $y2
    if {$layer ne "m2"} {
        stack $layer m2 [expr {$vcas_x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$vcas_x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    rect m2 $vcas_x1 $vcas_y1 $vcas_x2 $y2
    rect m2 $vcas_x1 $vcas_y1 [expr {$joint_x + 0.5}] $vcas_y2

    # drop VCAS to its plate, left of the VDD feed to RCT
    lassign $plate(xccas1) ccas_x1 - ccas_x2 ccas_y2
    set xc [expr {$ccas_x1 + 2.0}]
    if {$xc + 1.0 > [lindex $rct_vdd 0] - 0.5} {
        error "lna_top: the VCAS drop meets the VDD feed of RCT"
    }
    stack m2 m4 [expr {$xc - 0.8}] [expr {$vcas_y1 + 0.1}] [expr {$xc + 0.8}] [expr {$vcas_y2 - 0.1}]
    rect m4 [expr {$xc - 1.0}] [expr {$ccas_y2 - 1.0}] [expr {$xc + 1.0}] $vcas_y2

    # set the right channel (VG on metal 3 next to the core, VDD on metal 4)
    set vg_x1 [expr {$core_x2 + 0.5}]
    set vg_x2 [expr {$vg_x1 + $track}]
    set vdd_track_x1 [expr {max($vg_x2 + 0.8, [lindex $plate(xcdd1) 0] + 0.5)}]
    set vdd_track_x2 [expr {$vdd_track_x1 + 2.0}]
    set right_edge [expr {max($vdd_x2, $vdd_track_x2 + 0.5)}]

    # route VG to the right edge and down to its plate beside the switch
    lassign $pin(VG) layer x1 y1 x2 y2
    rect $layer [expr {$x2 - 0.3}] $y1 $right_edge $y2
    set vg_pin [list [expr {$right_edge - 1.0}] $y1 $right_edge $y2]
    stack $layer m3 [expr {$vg_x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$vg_x2 - 0.1}] [expr {$y2 - 0.05}]
    rect m3 $vg_x1 $vg_y1 $vg_x2 $y2
    lassign $plate(xcvg1) cvg_x1 - cvg_x2 cvg_y2
    set xc $vg_drop_x
    if {$xc + 1.0 > $cvg_x2} {
        error "lna_top: the VG plate does not reach past the switch"
    }
    if {$rfin_low < $vg_y2 + 0.5} {
        error "lna_top: the RFIN riser reaches down to the VG drop"
    }
    rect m3 [expr {$xc - 0.8}] $vg_y1 $vg_x2 $vg_y2
    stack m3 m4 [expr {$xc - 0.7}] [expr {$vg_y1 + 0.1}] [expr {$xc + 0.7}] [expr {$vg_y2 - 0.1}]
    rect m4 [expr {$xc - 1.0}] [expr {$cvg_y2 - 1.0}] [expr {$xc + 1.0}] $vg_y2

    # route VDD to the right edge, the upper VDD plate and RCT
    lassign $pin(VDD) layer x1 y1 x2 y2
    rect $layer [expr {$x2 - 0.3}] $y1 [expr {$vdd_track_x2}] $y2
    stack $layer m4 [expr {$vdd_track_x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$vdd_track_x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m4 $vdd_track_x1 $y1 $right_edge $y2
    set vdd_pin [list [expr {$right_edge - 1.0}] $y1 $right_edge $y2]
    # Drop the track to the upper plate strap and run the strap out to it,
    # because a core wider than the bank puts the track past the plate.
    lassign $plate(xcdd1) cdd_x1 - cdd_x2 cdd_y2
    rect m4 $vdd_track_x1 [expr {$upper_ym - 2.0}] $vdd_track_x2 $y2
    rect m4 $cdd_x2 [expr {$upper_ym - 2.0}] $vdd_track_x2 [expr {$upper_ym + 2.0}]
    lassign $rct_vdd x1 y1 x2 y2
    rect m4 $x1 $y1 $vdd_track_x2 $y2

    # run RFOUT and REPL out to the cell edges
    lassign $pin(RFOUT) layer x1 y1 x2 y2
    rect $layer [expr {$x2 - 0.3}] $y1 $right_edge $y2
    set rfout_pin [list [expr {$right_edge - 1.0}] $y1 $right_edge $y2]
    lassign $pin(REPL) layer x1 y1 x2 y2
    rect $layer $x1 [expr {$y2 - 0.3}] $x2 $row_top
    set repl_pin [list $x1 [expr {$y2 - 0.3}] $x2 $row_top]

    # drop VSS from the core rail to the RCB ring and from the switch to the sheet
    lassign $pin(VSS) layer x1 y1 x2 y2
    rect $layer $x1 [expr {$ring_y2(rcb) - $bar}] $x2 [expr {$y1 + 0.3}]
    lassign $exit(vss) x1 y1 x2 y2
    set yc [expr {$bank_y2 + 0.3}]
    rect m1 $x1 [expr {$yc - 0.2}] $x2 [expr {$y1 + 1.0}]
    set xm [expr {($x1 + $x2) / 2.0}]
    stack m1 m3 [expr {$xm - 0.15}] [expr {$yc - 0.15}] [expr {$xm + 0.15}] [expr {$yc + 0.15}]
    rect m3 [expr {$xm - 0.2}] [expr {$bank_y2 - 0.5}] [expr {$xm + 0.2}] [expr {$yc + 0.2}]

    # run MODE out to the left edge
    lassign $exit(mode) x1 y1 x2 y2
    set mode_pin [list [expr {min($bank_x1, $sw_x1) - 1.5}] $y1 [expr {$x1 + 1.0}] $y2]
    rect m1 {*}$mode_pin

    # label the ports
    pin RFIN m4 1 {*}$rfin_pin
    pin RFSRC m3 2 {*}$rfsrc_bridge
    pin RFOUT [lindex $pin(RFOUT) 0] 3 {*}$rfout_pin signal output
    pin MODE m1 4 {*}$mode_pin signal input
    pin VG [lindex $pin(VG) 0] 5 {*}$vg_pin
    pin REPL [lindex $pin(REPL) 0] 6 {*}$repl_pin
    pin VDD m4 7 {*}$vdd_pin power
    pin VSS m3 8 {*}$vss_pin ground
    select clear
    return [probe_cell_top]
}

# Draw once to find the extent, then again with the lower left corner at the origin
lassign [drawing::draw_top 0 0] left bottom
if {abs($left) > 0.001 || abs($bottom) > 0.001} {
    drawing::draw_top [expr {-$left}] [expr {-$bottom}]
}

select clear

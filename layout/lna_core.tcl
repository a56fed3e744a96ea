# LNA core layout

namespace eval lna_core {
    variable home [file dirname [file normalize [info script]]]

    # Ring bar width, and gaps from devices and wiring to the ring
    variable bar 0.6
    variable gap 0.3
}

uplevel #0 [list source [file join $lna_core::home .. design lna_params.tcl]]

# Round to the 5 nm grid, in microns
proc lna_core::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc lna_core::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Magic lays out the cuts inside each contact area
proc lna_core::via1 {x1 y1 x2 y2} {
    rect m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect m2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

proc lna_core::via2 {x1 y1 x2 y2} {
    rect m2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect m3 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect via2 $x1 $y1 $x2 $y2
}

proc lna_core::bbox {instance} {
    set saved [units]
    units microns
    select cell $instance
    set values [box values]
    select clear
    units {*}$saved
    return $values
}

# Place a kit device with its centre at (x, y)
proc lna_core::device {instance generator x y rotate args} {
    magic::gencell sky130::$generator $instance {*}$args
    if {$rotate} {
        select cell $instance
        clockwise 90
        select clear
    }
    centre $instance $x $y
}

proc lna_core::centre {instance x y} {
    lassign [bbox $instance] x1 y1 x2 y2
    select cell $instance
    move e [um [expr {$x - ($x1 + $x2) / 2.0}]]
    move n [um [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
}

# Draw a tap bar of p+ diffusion with a row of contacts and metal 1
proc lna_core::tap {x1 y1 x2 y2 {inset 0.3}} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$x - 0.085}] [expr {$y1 + $inset}] [expr {$x + 0.085}] [expr {$y2 - $inset}]]
    }
    rect psc {*}$cut
    rect mcon {*}$cut
}

proc lna_core::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Spread the replica pairs evenly and symmetrically through the row
proc lna_core::replica_pairs {pairs replicas} {
    set chosen {}
    for {set i 0} {$i < $replicas / 2} {incr i} {
        set pair [expr {int(floor(($i + 0.5) * $pairs / double($replicas)))}]
        lappend chosen $pair [expr {$pairs - 1 - $pair}]
    }
    if {$replicas % 2} {
        lappend chosen [expr {$pairs / 2}]
    }
    return [lsort -integer $chosen]
}

# Find the contact stripes and gate pads of a placed transistor
proc lna_core::fingers {instance nf} {
    set contact [dict get $sky130::ruleset contact_size]
    set surround [dict get $sky130::ruleset diff_surround]
    set poly [dict get $sky130::ruleset poly_surround]
    lassign [bbox $instance] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - $contact - 2 * $surround) / $nf}]
    set first [expr {$x1 + $surround + $contact / 2.0}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$first + $k * $pitch}]
    }
    set pad [expr {$y2 - ($y1 + $y2) / 2.0 - $contact / 2.0 - $poly}]
    return [list $stripes $pitch $pad]
}

# Measure half the width and height of a resistor's tap ring to its outer
# edge. The kit draws a pwell 0.18 um outside the ring.
proc lna_core::resistor_ring {instance} {
    lassign [bbox $instance] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 2.0 - 0.18}] [expr {($y2 - $y1) / 2.0 - 0.18}]]
}

# The kit contacts the gates of a row at alternate ends when L is short.
# Tie the two gates of every pair with poly at both ends, so that each
# finger is fed from both ends, which more than halves the gate resistance.
proc lna_core::bridge {stripes pad centre} {
    set nf [expr {[llength $stripes] - 1}]
    for {set j 0} {$j + 1 < $nf} {incr j 2} {
        set left [expr {([lindex $stripes $j] + [lindex $stripes [expr {$j + 1}]]) / 2.0}]
        set right [expr {([lindex $stripes [expr {$j + 1}]] + [lindex $stripes [expr {$j + 2}]]) / 2.0}]
        rect poly [expr {$left - 0.075}] [expr {$centre + $pad - 0.165}] \
            [expr {$right + 0.165}] [expr {$centre + $pad + 0.335}]
        rect poly [expr {$left - 0.165}] [expr {$centre - $pad - 0.335}] \
            [expr {$right + 0.075}] [expr {$centre - $pad + 0.165}]
    }
}

proc lna_core::draw {} {
    variable bar
    variable gap
    if {[cellname list exists lna_core] ne "0"} {
        puts "lna_core: cell exists, not drawn again"
        return
    }
    set previous [cellname list self]

    # Check the parameter set
    foreach {name value} [list m0_nf [expr {$::n_units * $::unit_nf}] \
            ma_w [expr {$::ma_nf * $::m0_wf}] m0_w [expr {$::m0_nf * $::m0_wf}] \
            mac_w [expr {double($::m1_w) / $::m1_nf * $::mac_nf}]] {
        if {abs([set ::$name] - $value) > 1e-6} {
            puts "lna_core: warning, $name = [set ::$name] but the layout draws $value"
        }
    }
    if {$::m0_nf % 2 && $::ma_nf % 2} {
        error "lna_core: M0 and MA can't both have an odd number of fingers"
    }
    set row_nf [expr {$::m0_nf + $::ma_nf}]
    set pairs [expr {$row_nf / 2}]
    set replica [replica_pairs $pairs [expr {$::ma_nf / 2}]]

    load lna_core
    box values 0 0 0 0
    puts "lna_core: row of $row_nf fingers, replica pairs $replica"

    # Place the input row with M0 and MA on the origin
    set hw0 [expr {$::m0_wf / 2.0}]
    device XROW sky130_fd_pr__nfet_01v8 0 0 0 \
        w $::m0_wf l $::m0_l nf $row_nf guard 0
    lassign [fingers XROW $row_nf] xs pitch pad
    set s0 [lindex $xs 0]
    set sn [lindex $xs end]

    # Assign stripes and gates: each pair of fingers shares a drain, and an
    # odd finger left over sits alone at the right end
    set drain0 {}
    set drainA {}
    set gate0 {}
    set gateA {}
    for {set p 0} {$p < $pairs} {incr p} {
        if {$p in $replica} {
            lappend drainA [expr {2 * $p + 1}]
            lappend gateA [expr {2 * $p}] [expr {2 * $p + 1}]
        } else {
            lappend drain0 [expr {2 * $p + 1}]
            lappend gate0 [expr {2 * $p}] [expr {2 * $p + 1}]
        }
    }
    if {$row_nf % 2} {
        set last [expr {$row_nf - 1}]
        if {$::ma_nf % 2} {
            lappend drainA $row_nf
            lappend gateA $last
        } else {
            lappend drain0 $row_nf
            lappend gate0 $last
        }
    }

    # Tie the gates of each pair and widen every stripe for vias
    bridge $xs $pad 0
    foreach x $xs {
        rect m1 [expr {$x - 0.13}] -$hw0 [expr {$x + 0.13}] $hw0
    }

    # Draw the source, D0 and DA buses over the row
    set low [expr {-$hw0 + 0.15}]
    set high [expr {$hw0 - 0.15}]
    set da_low [expr {$high - 0.5}]
    set split [expr {($low + $da_low - 0.14) / 2.0 + 0.035}]
    set bus(src) [list $low [expr {$split - 0.07}]]
    set bus(d0) [list [expr {$split + 0.07}] [expr {$da_low - 0.14}]]
    set bus(da) [list $da_low $high]
    set taps(src) {}
    for {set k 0} {$k <= $row_nf} {incr k 2} {lappend taps(src) $k}
    set taps(d0) $drain0
    set taps(da) $drainA
    set span(src) [list $s0 $sn]
    set span(d0) [list [lindex $xs [lindex $drain0 0]] [lindex $xs [lindex $drain0 end]]]
    set drainA [lsort -integer $drainA]
    set span(da) [list $s0 [lindex $xs [lindex $drainA end]]]
    foreach net {src d0 da} {
        lassign $bus($net) y1 y2
        lassign $span($net) x1 x2
        rect m2 [expr {$x1 - 0.18}] $y1 [expr {$x2 + 0.18}] $y2
        foreach k $taps($net) {
            set x [lindex $xs $k]
            via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
        }
    }

    # Draw the gate buses, RFIN on metal 2 and VG on metal 1 outside it
    set rfin_out [expr {$pad + 0.725}]
    set vg_in [expr {$pad + 0.875}]
    set vg_out [expr {$pad + 1.275}]
    set rfin_left [expr {$s0 - 1.28}]
    set rfin_right [expr {$s0 - 0.48}]
    set vg_left [expr {$sn + 0.43}]
    set vg_right [expr {$sn + 0.93}]
    foreach side {1 -1} parity {1 0} {
        set m0_last -1e9
        set ma_first 1e9
        foreach j $gate0 {
            if {$j % 2 != $parity} continue
            set x [expr {([lindex $xs $j] + [lindex $xs [expr {$j + 1}]]) / 2.0}]
            set m0_last [expr {max($m0_last, $x)}]
            rect m1 [expr {$x - 0.145}] [expr {$side * ($pad - 0.115)}] \
                [expr {$x + 0.145}] [expr {$side * $rfin_out}]
            via1 [expr {$x - 0.13}] [expr {$side * ($pad + 0.095)}] \
                [expr {$x + 0.13}] [expr {$side * ($pad + 0.515)}]
        }
        foreach j $gateA {
            if {$j % 2 != $parity} continue
            set x [expr {([lindex $xs $j] + [lindex $xs [expr {$j + 1}]]) / 2.0}]
            set ma_first [expr {min($ma_first, $x)}]
            rect m1 [expr {$x - 0.145}] [expr {$side * ($pad - 0.115)}] \
                [expr {$x + 0.145}] [expr {$side * $vg_out}]
        }
        rect m2 $rfin_left [expr {$side * ($pad - 0.075)}] [expr {$m0_last + 0.2}] [expr {$side * $rfin_out}]
        rect m1 [expr {$ma_first - 0.145}] [expr {$side * $vg_in}] $vg_right [expr {$side * $vg_out}]
    }
    rect m2 $rfin_left -$rfin_out $rfin_right $rfin_out
    rect m1 $vg_left -$vg_out $vg_right $vg_out

    # Set out the ring, shared with the cascode row above
    set ring_left [expr {$rfin_left - 0.4 - $bar}]
    set ring_bottom [expr {-$vg_out - $gap - $bar}]
    set middle [expr {$vg_out + $gap}]

    # Place the cascode row, MAC over the left end and M1 to its right
    set hw1 [expr {double($::m1_w) / $::m1_nf / 2.0}]
    device XMAC sky130_fd_pr__nfet_01v8 0 0 0 \
        w [expr {double($::mac_w) / $::mac_nf}] l $::m1_l nf $::mac_nf guard 0
    lassign [fingers XMAC $::mac_nf] xa pitch_c pad_c
    set vcas_out [expr {$pad_c + 0.485}]
    set yc [expr {$middle + $bar + $gap + $vcas_out}]
    centre XMAC [expr {$s0 + $::mac_nf * $pitch_c / 2.0}] $yc
    lassign [fingers XMAC $::mac_nf] xa
    set cascode_gap 1.2
    set x1c [expr {[lindex $xa end] + $cascode_gap + $::m1_nf * $pitch_c / 2.0}]
    device XM1 sky130_fd_pr__nfet_01v8 $x1c $yc 0 \
        w [expr {double($::m1_w) / $::m1_nf}] l $::m1_l nf $::m1_nf guard 0
    lassign [fingers XM1 $::m1_nf] xm

    # Draw the cascode buses, sources below the centre line and drains above
    set low [expr {$yc - $hw1 + 0.15}]
    set high [expr {$yc + $hw1 - 0.15}]
    set cbus(src) [list $low [expr {$yc - 0.07}]]
    set cbus(drn) [list [expr {$yc + 0.07}] $high]
    foreach stripes [list $xa $xm] {
        bridge $stripes $pad_c $yc
        foreach x $stripes {
            rect m1 [expr {$x - 0.13}] [expr {$yc - $hw1}] [expr {$x + 0.13}] [expr {$yc + $hw1}]
        }
        foreach net {src drn} start {0 1} {
            lassign $cbus($net) y1 y2
            rect m2 [expr {[lindex $stripes $start] - 0.18}] $y1 [expr {[lindex $stripes end-$start] + 0.18}] $y2
            for {set k $start} {$k < [llength $stripes]} {incr k 2} {
                set x [lindex $stripes $k]
                via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
            }
        }
    }

    # Join the VCAS buses above and below the cascode row at the left
    set vcas_left [expr {$s0 - 0.93}]
    set vcas_right [expr {[lindex $xm end] + 0.13}]
    rect m1 $vcas_left [expr {$yc + $pad_c - 0.115}] $vcas_right [expr {$yc + $vcas_out}]
    rect m1 $vcas_left [expr {$yc - $vcas_out}] $vcas_right [expr {$yc - $pad_c + 0.115}]
    rect m1 $vcas_left [expr {$yc - $vcas_out}] [expr {$s0 - 0.43}] [expr {$yc + $vcas_out}]

    # Draw the ring and the bar between the rows
    set ring_top [expr {$yc + $vcas_out + $gap + $bar}]
    set ring_right [expr {max($vg_right + $gap, $vcas_right + 0.5) + $bar}]
    tap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $bar}] [expr {$bar + 0.2}]
    tap $ring_left $middle $ring_right [expr {$middle + $bar}] [expr {$bar + 0.2}]
    tap $ring_left [expr {$ring_top - $bar}] $ring_right $ring_top [expr {$bar + 0.2}]
    tap $ring_left $ring_bottom [expr {$ring_left + $bar}] $ring_top
    tap [expr {$ring_right - $bar}] $ring_bottom $ring_right $ring_top

    # Link D0 from the input row to the M1 sources
    set lo [expr {max([lindex $span(d0) 0], [lindex $xm 0]) + 0.3}]
    set hi [expr {min([lindex $span(d0) 1], [lindex $xm end]) - 0.3}]
    set links 3
    set link_width 1.6
    for {set i 0} {$i < $links} {incr i} {
        set x [expr {$lo + ($hi - $lo) * (2 * $i + 1) / (2.0 * $links)}]
        set x1 [expr {$x - $link_width / 2.0}]
        set x2 [expr {$x + $link_width / 2.0}]
        lassign $bus(d0) y1 y2
        rect m3 $x1 $y1 $x2 [lindex $cbus(src) 1]
        via2 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
        lassign $cbus(src) y1 y2
        via2 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    }

    # Link DA from the input row to the MAC sources
    set x [expr {([lindex $xa 0] + [lindex $xa end]) / 2.0}]
    set x1 [expr {$x - 0.5}]
    set x2 [expr {$x + 0.5}]
    lassign $bus(da) y1 y2
    rect m3 $x1 $y1 $x2 [lindex $cbus(src) 1]
    via2 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    lassign $cbus(src) y1 y2
    via2 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]

    # Run RFSRC on metal 3 over the source bus, clear of the D0 links
    lassign $bus(src) y1 y2
    set rfsrc [list $y1 [expr {$y2 - 0.2}]]
    rect m3 [expr {$ring_left - 0.5}] [lindex $rfsrc 0] [expr {$sn + 0.18}] [lindex $rfsrc 1]
    via2 [expr {$s0 - 0.1}] [expr {$y1 + 0.07}] [expr {$sn + 0.1}] [expr {$y2 - 0.27}]

    # Place RD beside the cascode row, its tap ring against the main ring
    set rd_name sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $::rd_w]]
    set rb_name sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $::rb_w]]
    device XRD $rd_name 0 0 0 w $::rd_w l $::rd_l
    set ring_half [resistor_ring XRD]
    set xrd [expr {$ring_right + [lindex $ring_half 0]}]
    centre XRD $xrd $yc
    # The kit centres each end contact l / 2 + 1 um from the middle of the body
    set head [expr {$::rd_l / 2.0 + 1.0}]
    set edge [expr {$::rd_w / 2.0 - 0.2}]

    # Connect the M1 drain bus to the upper end of RD
    lassign $cbus(drn) y1 y2
    rect m2 [lindex $xm 1] $y1 [expr {$xrd + $edge}] $y2
    via1 [expr {$xrd - $edge}] [expr {$yc + $head - 0.9}] [expr {$xrd + $edge}] [expr {$yc + $head + 0.9}]

    # Connect VDD to the lower end of RD
    via1 [expr {$xrd - $edge}] [expr {$yc - $head - 0.9}] [expr {$xrd + $edge}] [expr {$yc - $head + 0.9}]

    # Place RB under the ring, its left end below the RFIN spine
    set rb_head [expr {$::rb_l / 2.0 + 1.0}]
    device XRB $rb_name 0 0 1 w $::rb_w l $::rb_l
    set ring_half [resistor_ring XRB]
    set xrb [expr {($rfin_left + $rfin_right) / 2.0 + $rb_head}]
    set yrb [expr {$ring_bottom - [lindex $ring_half 1]}]
    centre XRB $xrb $yrb
    foreach end {-1 1} {
        set x [expr {$xrb + $end * $rb_head}]
        rect m1 [expr {$x - 0.9}] [expr {$yrb - 0.2}] [expr {$x + 0.9}] [expr {$yrb + 0.2}]
        via1 [expr {$x - 0.8}] [expr {$yrb - 0.13}] [expr {$x + 0.8}] [expr {$yrb + 0.13}]
        rect m2 [expr {$x - 0.9}] [expr {$yrb - 0.2}] [expr {$x + 0.9}] [expr {$yrb + 0.2}]
    }

    # Drop the RFIN spine to RB
    rect m2 $rfin_left [expr {$yrb - 0.2}] $rfin_right -$rfin_out

    # Bring VG out of the right spine and down to RB
    set xvg [expr {$xrb + $rb_head}]
    via1 [expr {$vg_left + 0.12}] [expr {-$vg_out + 0.07}] [expr {$vg_right - 0.12}] [expr {-$vg_in - 0.07}]
    rect m2 [expr {$vg_left + 0.05}] -$vg_out [expr {$xvg + 0.4}] -$vg_in
    rect m2 [expr {$xvg - 0.4}] [expr {$yrb - 0.2}] [expr {$xvg + 0.4}] -$vg_in

    # Draw the supply rail under RB
    set rail_top [expr {$yrb - [lindex $ring_half 1]}]
    tap [expr {$xrb - [lindex $ring_half 0]}] [expr {$rail_top - $bar}] \
        [expr {$xrb + [lindex $ring_half 0]}] $rail_top [expr {$bar + 0.2}]

    # Label the pins at the cell edges
    select top cell
    set saved [units]
    units microns
    lassign [box values] left bottom right top
    units {*}$saved
    pin RFIN 1 m2 $left [expr {-$rfin_out}] $rfin_right [expr {-$pad + 0.075}]
    pin RFSRC 2 m3 $left [lindex $rfsrc 0] $rfin_left [lindex $rfsrc 1]
    pin RFOUT 3 m2 [expr {$xrd - $edge}] [lindex $cbus(drn) 0] $right [lindex $cbus(drn) 1]
    pin VG 4 m2 [expr {$xvg}] -$vg_out $right -$vg_in
    pin VCAS 5 m2 $left [expr {$yc - 0.3}] [expr {$vcas_left + 0.5}] [expr {$yc + 0.3}]
    via1 [expr {$vcas_left + 0.12}] [expr {$yc - 0.25}] [expr {$vcas_left + 0.38}] [expr {$yc + 0.25}]
    set x [expr {([lindex $xa 0] + [lindex $xa end]) / 2.0}]
    pin REPL 6 m2 [expr {$x - 0.4}] [lindex $cbus(drn) 1] [expr {$x + 0.4}] $top
    pin VDD 7 m2 [expr {$xrd - $edge}] [expr {$yc - $head - 0.95}] $right [expr {$yc - $head + 0.95}]
    pin VSS 8 m1 [expr {$xrb - 2}] [expr {$rail_top - $bar}] [expr {$xrb + 2}] $rail_top

    select clear
    if {$previous ne "" && $previous ne "(UNNAMED)" && $previous ne "lna_core"} {
        load $previous
    }
}

proc draw_lna_core {} {
    lna_core::draw
}

draw_lna_core

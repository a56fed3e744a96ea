# LNA core layout

namespace eval lna_core {
    variable home [file dirname [file normalize [info script]]]

    # Ring bar width, and gaps from devices and wiring to the ring
    variable bar 0.6
    variable gap 0.3

    # Give every input finger a source stripe of its own. The extraction
    # puts about 185 ohm on each diffusion contact, so the source contacts
    # set most of the resistance in series with the M0 source, and a stripe
    # shared by two fingers carries both currents. Splitting makes the row
    # about 60 % longer and adds some capacitance on RFIN.
    variable split_sources 1

    # Heights over the diffusion edge of the input row gate wiring: poly
    # strap and its contacts, metal 1 strap, RFIN bus on metal 2 and the
    # VG bus on metal 1
    variable strap {0.11 0.44}
    variable strap_contact {0.19 0.36}
    variable strap_metal {0.16 0.86}
    variable strap_via {0.55 0.81}
    variable rfin_bus {0.52 1.2}
    variable vg_bus {1.34 1.74}

    # Heights over the diffusion edge of the RFIN pad under the pin
    variable rfin_pad {0.52 2.3}

    # Inset of the RFSRC metal 4 and metal 5 sheets from the diffusion edges,
    # which keeps their fringe off the gate straps
    variable src_inset 0.3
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
    rect m1 $x1 [expr {min($y1, $y2) - 0.03}] $x2 [expr {max($y1, $y2) + 0.03}]
    rect m2 $x1 [expr {min($y1, $y2) - 0.03}] $x2 [expr {max($y1, $y2) + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

proc lna_core::via2 {x1 y1 x2 y2} {
    rect m2 [expr {min($x1, $x2) - 0.06}] [expr {min($y1, $y2) - 0.06}] \
        [expr {max($x1, $x2) + 0.06}] [expr {max($y1, $y2) + 0.06}]
    rect m3 [expr {min($x1, $x2) - 0.07}] [expr {min($y1, $y2) - 0.07}] \
        [expr {max($x1, $x2) + 0.07}] [expr {max($y1, $y2) + 0.07}]
    rect via2 $x1 $y1 $x2 $y2
}

proc lna_core::via3 {x1 y1 x2 y2} {
    rect m3 [expr {min($x1, $x2) - 0.05}] [expr {min($y1, $y2) - 0.05}] \
        [expr {max($x1, $x2) + 0.05}] [expr {max($y1, $y2) + 0.05}]
    rect m4 [expr {min($x1, $x2) - 0.05}] [expr {min($y1, $y2) - 0.05}] \
        [expr {max($x1, $x2) + 0.05}] [expr {max($y1, $y2) + 0.05}]
    rect via3 $x1 $y1 $x2 $y2
}

# The via4 area holds the 0.19 um metal 4 border of its cuts
proc lna_core::via4 {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 [expr {min($x1, $x2) - 0.12}] [expr {min($y1, $y2) - 0.12}] \
        [expr {max($x1, $x2) + 0.12}] [expr {max($y1, $y2) + 0.12}]
    rect via4 $x1 $y1 $x2 $y2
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

# Set out the input row from its left end. Pairs of fingers share a drain
# stripe. With split_sources each pair is its own island of diffusion and
# every finger has a source stripe to itself; otherwise neighbouring pairs
# share a source stripe. An odd finger left over is an island of its own
# at the right end, so that its gate strap has room. Every stripe holds
# one column of contacts.
# Returns the row width, the stripes {net x}, the gates {x net} and the
# islands {x1 x2}, with x measured from the left end.
proc lna_core::plan_row {row_nf replica odd_net} {
    variable split_sources
    set edge 0.165
    set end 0.145
    set space 0.27
    set length $::m0_l
    set pairs [expr {$row_nf / 2}]
    set stripes {}
    set gates {}
    set islands {}
    set left 0.0
    set x $end
    for {set p 0} {$p < $pairs} {incr p} {
        set net [expr {$p in $replica ? "ma" : "m0"}]
        if {$split_sources || $p == 0} {
            lappend stripes [list src $x]
        }
        set x [expr {$x + $edge}]
        lappend gates [list [expr {$x + $length / 2.0}] $net]
        set x [expr {$x + $length + $edge}]
        lappend stripes [list [expr {$net eq "ma" ? "da" : "d0"}] $x]
        set x [expr {$x + $edge}]
        lappend gates [list [expr {$x + $length / 2.0}] $net]
        set x [expr {$x + $length + $edge}]
        lappend stripes [list src $x]
        if {$split_sources && ($p < $pairs - 1 || $row_nf % 2)} {
            lappend islands [list $left [expr {$x + $end}]]
            set left [expr {$x + $end + $space}]
            set x [expr {$left + $end}]
        }
    }
    if {$row_nf % 2} {
        if {!$split_sources} {
            lappend islands [list $left [expr {$x + $end}]]
            set left [expr {$x + $end + $space}]
            set x [expr {$left + $end}]
        }
        lappend stripes [list src $x]
        set x [expr {$x + $edge}]
        lappend gates [list [expr {$x + $length / 2.0}] $odd_net]
        set x [expr {$x + $length + $edge}]
        lappend stripes [list [expr {$odd_net eq "ma" ? "da" : "d0"}] $x]
    }
    lappend islands [list $left [expr {$x + $end}]]
    return [list [expr {$x + $end}] $stripes $gates $islands]
}

# Group neighbouring gates of one net into runs {net x1 x2}
proc lna_core::gate_runs {gates} {
    set runs {}
    set length $::m0_l
    foreach gate $gates {
        lassign $gate x net
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 [expr {$x + $length / 2.0}]
        } else {
            lappend runs [list $net [expr {$x - $length / 2.0}] [expr {$x + $length / 2.0}]]
        }
    }
    return $runs
}

# Draw the diffusion, gates and contact stripes of the input row, centred
# on the origin. Returns the stripes {net x1 x2} in metal 1, taking the two
# source stripes on either side of an island gap as one, so that the via
# stacks drawn over them later join them.
proc lna_core::draw_row {width stripes gates islands} {
    variable strap
    set hw [expr {$::m0_wf / 2.0}]
    set shift [expr {-$width / 2.0}]

    foreach island $islands {
        lassign $island x1 x2
        rect ndiff [expr {$x1 + $shift}] -$hw [expr {$x2 + $shift}] $hw
    }
    set reach [expr {$hw + [lindex $strap 1]}]
    foreach gate $gates {
        set x [expr {[lindex $gate 0] + $shift}]
        rect poly [expr {$x - $::m0_l / 2.0}] -$reach [expr {$x + $::m0_l / 2.0}] $reach
    }

    # Fill each stripe with contacts and mcon over its full height. The
    # contact column sits 10 nm below the centre line of the finger: Magic's
    # resistance extraction ties each terminal to the middle of the gate edge,
    # and with an even number of cuts exactly symmetric about that point it
    # gave each finger about twice the resistance of its contacts.
    set drawn {}
    foreach stripe $stripes {
        lassign $stripe net x
        set x [expr {$x + $shift}]
        rect li [expr {$x - 0.085}] [expr {-$hw - 0.02}] [expr {$x + 0.085}] [expr {$hw + 0.02}]
        rect m1 [expr {$x - 0.13}] -$hw [expr {$x + 0.13}] $hw
        rect ndc [expr {$x - 0.085}] [expr {-$hw + 0.06}] [expr {$x + 0.085}] [expr {$hw - 0.08}]
        rect mcon [expr {$x - 0.085}] [expr {-$hw + 0.06}] [expr {$x + 0.085}] [expr {$hw - 0.06}]
        set x1 [expr {$x - 0.13}]
        set x2 [expr {$x + 0.13}]
        if {$net eq "src" && [llength $drawn] && [lindex $drawn end 0] eq "src"} {
            lset drawn end 2 $x2
        } else {
            lappend drawn [list $net $x1 $x2]
        }
    }
    return $drawn
}

# Strap the gates of each run at both ends: poly across the run with a
# row of contacts, local interconnect and mcon over them, and metal 1.
# M0 runs go up to the RFIN bus on metal 2; MA runs reach the VG bus
# through a narrow stub under the RFIN bus.
proc lna_core::strap_gates {runs shift} {
    variable strap
    variable strap_contact
    variable strap_metal
    variable strap_via
    variable vg_bus
    set hw [expr {$::m0_wf / 2.0}]
    foreach side {1 -1} {
        array unset y
        foreach name {strap strap_contact strap_metal strap_via vg_bus} {
            foreach t [set $name] {
                lappend y($name) [expr {$side * ($hw + $t)}]
            }
        }
        lassign $y(strap_contact) contact_in contact_out
        foreach run $runs {
            lassign $run net x1 x2
            set x1 [expr {$x1 + $shift - 0.06}]
            set x2 [expr {$x2 + $shift + 0.06}]
            set inset [expr {min(0.06, ($x2 - $x1 - 0.17) / 2.0)}]
            rect poly $x1 [lindex $y(strap) 0] $x2 [lindex $y(strap) 1]
            rect li [expr {$x1 + $inset - 0.08}] $contact_in [expr {$x2 - $inset + 0.08}] [lindex $y(strap) 1]
            if {$net eq "m0"} {
                rect m1 [expr {$x1 - 0.01}] [lindex $y(strap_metal) 0] [expr {$x2 + 0.01}] [lindex $y(strap_metal) 1]
                via1 $x1 [lindex $y(strap_via) 0] $x2 [lindex $y(strap_via) 1]
            } else {
                rect m1 [expr {$x1 - 0.01}] [lindex $y(strap_metal) 0] [expr {$x2 + 0.01}] \
                    [expr {$contact_out + $side * 0.06}]
                set x [expr {($x1 + $x2) / 2.0}]
                rect m1 [expr {$x - 0.145}] [lindex $y(strap_metal) 0] [expr {$x + 0.145}] [lindex $y(vg_bus) 1]
            }
            rect pc [expr {$x1 + $inset}] $contact_in [expr {$x2 - $inset}] $contact_out
            rect mcon [expr {$x1 + $inset}] $contact_in [expr {$x2 - $inset}] $contact_out
        }
    }
}

proc lna_core::draw {} {
    variable bar
    variable gap
    variable rfin_bus
    variable vg_bus
    variable rfin_pad
    variable src_inset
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
    set odd_net [expr {$::ma_nf % 2 ? "ma" : "m0"}]

    load lna_core
    box values 0 0 0 0
    puts "lna_core: row of $row_nf fingers, replica pairs $replica"

    # Draw the input row with M0 and MA centred on the origin
    set hw0 [expr {$::m0_wf / 2.0}]
    lassign [plan_row $row_nf $replica $odd_net] width stripes gates islands
    set shift [expr {-$width / 2.0}]
    set row_left $shift
    set row_right [expr {$shift + $width}]
    set drawn [draw_row $width $stripes $gates $islands]
    set runs [gate_runs $gates]
    strap_gates $runs $shift
    set s0 [expr {[lindex $stripes 0 1] + $shift}]

    # Draw the source, D0 and DA buses over the row
    set src_top [expr {-$hw0 + 0.05 + 2.0 / 3.0 * (2.0 * $hw0 - 0.94)}]
    set bus(src) [list [expr {-$hw0 + 0.05}] $src_top]
    set bus(d0) [list [expr {$src_top + 0.14}] [expr {$hw0 - 0.75}]]
    set bus(da) [list [expr {$hw0 - 0.61}] [expr {$hw0 - 0.05}]]
    foreach net {src d0 da} {
        set span($net) {}
    }
    foreach stripe $drawn {
        lassign $stripe net x1 x2
        lassign $bus($net) y1 y2
        via1 $x1 [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]
        if {$span($net) eq ""} {
            set span($net) [list $x1 $x2]
        } else {
            lset span($net) 1 $x2
        }
    }
    foreach net {src d0} {
        lassign $bus($net) y1 y2
        rect m2 {*}[lindex $span($net) 0] $y1 {*}[lindex $span($net) 1] $y2
    }

    # Draw the gate buses, RFIN on metal 2 and VG on metal 1 outside it
    set rfin_in [expr {$hw0 + [lindex $rfin_bus 0]}]
    set rfin_out [expr {$hw0 + [lindex $rfin_bus 1]}]
    set vg_in [expr {$hw0 + [lindex $vg_bus 0]}]
    set vg_out [expr {$hw0 + [lindex $vg_bus 1]}]
    set rfin_right [expr {$row_left - 0.4}]
    set rfin_left [expr {$rfin_right - 0.8}]
    set vg_left [expr {$row_right + 0.35}]
    set vg_right [expr {$vg_left + 0.5}]
    set m0_last -1e9
    set ma_first 1e9
    foreach run $runs {
        lassign $run net x1 x2
        if {$net eq "m0"} {
            set m0_last [expr {max($m0_last, $x2 + $shift + 0.07)}]
        } else {
            set ma_first [expr {min($ma_first, $x1 + $shift - 0.07)}]
        }
    }
    foreach side {1 -1} {
        rect m2 $rfin_left [expr {$side * $rfin_in}] $m0_last [expr {$side * $rfin_out}]
        rect m1 $ma_first [expr {$side * $vg_in}] $vg_right [expr {$side * $vg_out}]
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

    # Link DA from the input row to the MAC sources
    set x [expr {([lindex $xa 0] + [lindex $xa end]) / 2.0}]
    set da_link [list [expr {$x - 0.5}] [expr {$x + 0.5}]]
    lassign $da_link x1 x2
    lassign $bus(da) y1 y2
    rect m2 [expr {min($x1, [lindex $span(da) 0])}] $y1 [expr {max($x2, [lindex $span(da) 1])}] $y2
    rect m3 $x1 $y1 $x2 [lindex $cbus(src) 1]
    via2 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    lassign $cbus(src) y1 y2
    via2 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]

    # Carry D0 on a metal 3 sheet over the upper half of the input row,
    # through links across the gate buses and up to the M1 sources. Every
    # stripe gets its own via stack, so the extraction spreads the current
    # over the sheet.
    lassign $span(d0) d0_left d0_right
    set sheet_left [expr {$x2 + 0.45}]
    lassign $bus(d0) y1 y2
    rect m3 $sheet_left [expr {$y1 - 0.01}] [expr {$d0_right + 0.1}] [expr {$hw0 - 0.3}]
    foreach stripe $drawn {
        lassign $stripe net x1 x2
        if {$net eq "d0" && $x1 > $sheet_left} {
            via2 [expr {$x1 - 0.01}] [expr {$y1 + 0.06}] [expr {$x2 + 0.01}] [expr {$y2 - 0.06}]
        }
    }
    set riser_left [expr {max($sheet_left, [lindex $xm 0] - 0.18)}]
    set riser_right [expr {[lindex $xm end] + 0.18}]
    set links 3
    set link_width 1.0
    set link_left [expr {$riser_left + $link_width / 2.0}]
    set link_right [expr {min($d0_right, $riser_right) - $link_width / 2.0}]
    for {set i 0} {$i < $links} {incr i} {
        set x [expr {$link_left + ($link_right - $link_left) * $i / ($links - 1.0)}]
        rect m3 [expr {$x - $link_width / 2.0}] [expr {$hw0 - 0.4}] [expr {$x + $link_width / 2.0}] [expr {$middle + $bar}]
    }
    rect m3 $riser_left [expr {$middle + $bar}] $riser_right [expr {$yc - 0.13}]
    for {set k 0} {$k < [llength $xm]} {incr k 2} {
        set x [lindex $xm $k]
        if {$x - 0.14 > $riser_left} {
            via2 [expr {$x - 0.14}] [expr {[lindex $cbus(src) 0] + 0.06}] [expr {$x + 0.14}] [expr {$yc - 0.2}]
        }
    }

    # Run RFSRC on a metal 3 strip over the source bus and on metal 4 and
    # metal 5 sheets over the whole row, joined by rows of vias along it. The
    # sheets carry the current of the long row to its left end, where all
    # come down to a 2 um metal 3 pin, as wide as the band switch exit that
    # lna_top joins it to.
    lassign $bus(src) y1 y2
    lassign $span(src) src_left src_right
    set plate_bottom [expr {-$hw0 + $src_inset}]
    set plate_top [expr {$hw0 - $src_inset}]
    set plate_left [expr {$ring_left + $bar}]
    set plate_right [expr {$src_right + 0.1}]
    set rfsrc [list [expr {-$hw0 - 0.2}] [expr {-$hw0 + 1.8}]]
    rect m3 $ring_left $plate_bottom $plate_right [expr {$y2 - 0.17}]
    rect m4 $plate_left $plate_bottom $plate_right $plate_top
    rect m5 $plate_left $plate_bottom $plate_right $plate_top
    via2 [expr {$src_left + 0.06}] [expr {$y1 + 0.06}] [expr {$src_right - 0.06}] [expr {$y2 - 0.24}]
    via3 [expr {$src_left + 0.06}] [expr {$y1 + 0.06}] [expr {$src_right - 0.06}] [expr {$y2 - 0.24}]
    set y [expr {($plate_bottom + $plate_top) / 2.0}]
    via4 [expr {$plate_left + 0.12}] [expr {$y - 0.59}] [expr {$plate_right - 0.12}] [expr {$y + 0.59}]

    # Bring the sheets down to the pin left of the DA link
    set drop_right [expr {[lindex $da_link 0] - 0.45}]
    rect m3 $ring_left [lindex $rfsrc 0] $drop_right [lindex $rfsrc 1]
    rect m4 $plate_left [lindex $rfsrc 0] $drop_right [lindex $rfsrc 1]
    via3 [expr {$plate_left + 0.05}] [expr {[lindex $rfsrc 0] + 0.05}] \
        [expr {$drop_right - 0.05}] [expr {[lindex $rfsrc 1] - 0.05}]

    # Lift RFIN to a metal 4 pin at the lower left corner through a pad as
    # tall as the room below the RFSRC drop, so that the via stack adds well
    # under an ohm. The buses stay on metal 2 alone. Metal 3 and metal 4
    # sheets over them cut the gate path by about 1.5 ohm but added about
    # 30 fF on RFIN, mostly to RFSRC and VSS, and the noise figure got worse.
    set pad_in [expr {$hw0 + [lindex $rfin_pad 0]}]
    set pad_out [expr {$hw0 + [lindex $rfin_pad 1]}]
    rect m2 $ring_left -$pad_out $rfin_right -$rfin_in
    via2 [expr {$ring_left + 0.1}] [expr {-$pad_out + 0.1}] [expr {$rfin_right - 0.1}] [expr {-$pad_in - 0.1}]
    via3 [expr {$ring_left + 0.1}] [expr {-$pad_out + 0.1}] [expr {$rfin_right - 0.1}] [expr {-$pad_in - 0.1}]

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

    # Connect the M1 drain bus to the upper end of RD, doubled on metal 3
    lassign $cbus(drn) y1 y2
    rect m2 [lindex $xm 1] $y1 [expr {$xrd + $edge}] $y2
    via1 [expr {$xrd - $edge}] [expr {$yc + $head - 0.9}] [expr {$xrd + $edge}] [expr {$yc + $head + 0.9}]
    rect m3 [expr {[lindex $xm 1] - 0.21}] [expr {$yc + 0.27}] [expr {$xrd + $edge}] [expr {$y2 + 0.01}]
    for {set k 1} {$k < [llength $xm]} {incr k 2} {
        set x [lindex $xm $k]
        via2 [expr {$x - 0.14}] [expr {$yc + 0.34}] [expr {$x + 0.14}] [expr {$y2 - 0.06}]
    }
    via2 [expr {$xrd - $edge + 0.07}] [expr {$yc + 0.34}] [expr {$xrd + $edge - 0.07}] [expr {$ring_top - 0.06}]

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

    # Strap the rail to the ring in metal 1 over both sides of the RB tap
    # ring. Through that ring's local interconnect alone the main ring sits
    # tens of ohms from the VSS pin.
    set outer [expr {$xrb - [lindex $ring_half 0]}]
    set inner [expr {max($outer + 0.3, min($ring_left + 0.2, $xrb - $rb_head - 1.05))}]
    rect m1 $outer [expr {$rail_top - $bar}] $inner [expr {$ring_bottom + $bar}]
    set outer [expr {$xrb + [lindex $ring_half 0]}]
    rect m1 [expr {$outer - 0.3}] [expr {$rail_top - $bar}] $outer [expr {$ring_bottom + $bar}]

    # Label the pins at the cell edges
    select top cell
    set saved [units]
    units microns
    lassign [box values] left bottom right top
    units {*}$saved
    pin RFIN 1 m4 $left -$pad_out $rfin_right -$pad_in
    pin RFSRC 2 m3 $left [lindex $rfsrc 0] $ring_left [lindex $rfsrc 1]
    # Label RFOUT on a strip at the edge clear of vias. Over the vias Magic
    # shrank the label, and lna_top then found it off the right side.
    rect m2 [expr {$xrd - $edge}] [lindex $cbus(drn) 0] $right $top
    pin RFOUT 3 m2 [expr {$right - 0.4}] [lindex $cbus(drn) 0] $right $top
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

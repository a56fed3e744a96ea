# Device rows

namespace eval rows {
    # Stripe centre to the gate edge and to the end of the diffusion, and the
    # space between two islands of diffusion
    variable edge 0.165
    variable end 0.145
    variable split 0.27

    # Gate wiring over the diffusion edge: poly strap, its contacts and the
    # first gate track. The contacts keep 0.235 um from p+ diffusion.
    variable strap {0.155 0.485}
    variable strap_contact {0.235 0.405}
    variable first_track 0.65

    # Metal 2 tracks
    variable track 0.4
    variable pitch 0.7

    # Tap ring bar and its gap to what it surrounds, and the space between
    # two rows that share a ring
    variable bar 0.5
    variable gap 0.3
    variable between 0.4

    # Well enclosure of diffusion and taps
    variable well 0.18
}

# Put a length on the 5 nm grid, in microns, rounding it by how
proc rows::um {value {how round}} {
    return [format %.3fum [expr {[tcl::mathfunc::$how [expr {$value / 0.005}]] * 0.005}]]
}

proc rows::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a contact area with the metals grown around it; Magic lays out the cuts
proc rows::via {type x1 y1 x2 y2} {
    set layers {mcon {li m1 0.0 0.06} via1 {m1 m2 0.03 0.03} via2 {m2 m3 0.05 0.05} \
        via3 {m3 m4 0.05 0.05}}
    lassign [dict get $layers $type] lower upper lower_grow upper_grow
    set smallest [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    if {abs($x2 - $x1) < $smallest - 1e-6 || abs($y2 - $y1) < $smallest - 1e-6} {
        error "rows: $type area $x1 $y1 $x2 $y2 is smaller than $smallest um"
    }
    foreach layer [list $lower $upper] grow [list $lower_grow $upper_grow] {
        rect $layer [expr {min($x1, $x2) - $grow}] [expr {min($y1, $y2) - $grow}] \
            [expr {max($x1, $x2) + $grow}] [expr {max($y1, $y2) + $grow}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# Stack contacts from one metal up or down to another over the same area
proc rows::stack {from to x1 y1 x2 y2} {
    set order {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set low [lsearch $order $from]
    set high [lsearch $order $to]
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    for {set level $low} {$level < $high} {incr level} {
        via [lindex $cuts $level] $x1 $y1 $x2 $y2
    }
}

# Bounding box of some layers inside an area, in microns, or {} if none
proc rows::probe {layers x1 y1 x2 y2} {
    set saved [units]
    units microns
    select clear

    # Round the area outwards. Rounding both edges to the nearest point of
    # the grid can leave an area of zero size, in which nothing is found.
    box values [um [expr {min($x1, $x2) + 1e-6}] floor] [um [expr {min($y1, $y2) + 1e-6}] floor] \
        [um [expr {max($x1, $x2) - 1e-6}] ceil] [um [expr {max($y1, $y2) - 1e-6}] ceil]
    select area $layers
    set found {}
    if {[llength [lindex [what -list] 0]]} {
        set found [select bbox]
    }
    select clear
    units {*}$saved
    return $found
}

# Pieces {from to} of a layer along a line across an area, found by
# scanning in steps shorter than any gap between pieces. The line runs in x
# at height at, or in y at x = at when axis is y.
proc rows::pieces {layer from to at {axis x} {step 0.05}} {
    set tiny 0.005
    set pieces {}
    set start ""
    for {set u $from} {$u < $to} {set u [expr {$u + $step}]} {
        if {$axis eq "x"} {
            set hit [llength [probe $layer $u $at [expr {$u + $tiny}] [expr {$at + $tiny}]]]
        } else {
            set hit [llength [probe $layer $at $u [expr {$at + $tiny}] [expr {$u + $tiny}]]]
        }
        if {$hit && $start eq ""} {
            set start $u
        } elseif {!$hit && $start ne ""} {
            lappend pieces [list [expr {max($from, $start - $step)}] $u]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend pieces [list [expr {max($from, $start - $step)}] $to]
    }

    # trim each piece to its edges
    set exact {}
    foreach piece $pieces {
        lassign $piece a b
        if {$axis eq "x"} {
            lassign [probe $layer $a $at $b [expr {$at + $tiny}]] low - high
        } else {
            lassign [probe $layer $at $a [expr {$at + $tiny}] $b] - low - high
        }
        lappend exact [list $low $high]
    }
    return $exact
}

proc rows::bbox {instance} {
    set saved [units]
    units microns
    select cell $instance
    set values [box values]
    select clear
    units {*}$saved
    return $values
}

# Place a kit device with its centre at (x, y), turned clockwise by a
# multiple of 90 degrees; returns its bounding box
proc rows::device {instance generator x y turn args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $instance {*}$args
    if {$turn % 360} {
        select cell $instance
        clockwise $turn
        select clear
    }
    lassign [bbox $instance] x1 y1 x2 y2
    select cell $instance
    move e [um [expr {$x - ($x1 + $x2) / 2.0}]]
    move n [um [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
    return [bbox $instance]
}

# Bounding box of the edit cell, in microns
proc rows::bbox_top {} {
    set saved [units]
    units microns
    select top cell
    set values [box values]
    select clear
    units {*}$saved
    return $values
}

proc rows::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Finger width or length of a device: its own if it has one, or else the row's
proc rows::size {devices letter key default} {
    if {[dict exists $devices $letter $key]} {
        return [dict get $devices $letter $key]
    }
    return $default
}

# Widest fingers of the devices in an order
proc rows::widest {order devices width} {
    set widest 0.0
    foreach letter $order {
        set widest [expr {max($widest, [size $devices $letter width $width])}]
    }
    return $widest
}

# Set out a row from its left end. Every letter of the order is a segment of
# the device of that name, which gets the device's fingers shared evenly
# among its letters. Neighbouring segments share a stripe where their nets
# and finger widths allow, turning a segment round if that helps; otherwise
# the diffusion is split. A device may carry its own width and length, and
# the row's are the defaults. Returns the width, the stripes {x net width},
# the gates {x letter} and the islands {x1 x2 width}.
proc rows::plan {order devices length width} {
    variable edge
    variable end
    variable split
    set uses [dict create]
    foreach letter $order {
        dict incr uses $letter
    }
    dict for {letter count} $uses {
        set nf [dict get $devices $letter nf]
        if {$nf % $count} {
            error "rows: $nf fingers of $letter don't share out over $count segments"
        }
        set fingers($letter) [expr {$nf / $count}]
    }

    set stripes {}
    set gates {}
    set islands {}
    set left 0.0
    set x $end
    set last ""
    set last_width 0.0
    foreach letter $order next [lrange $order 1 end] {
        set source [dict get $devices $letter source]
        set drain [dict get $devices $letter drain]
        set nf $fingers($letter)
        set finger [size $devices $letter width $width]
        set gate_length [size $devices $letter length $length]

        # split the diffusion where the finger width changes
        if {$last ne "" && abs($finger - $last_width) > 1e-6} {
            lappend islands [list $left [expr {$x + $end}] $last_width]
            set left [expr {$x + $end + $split}]
            set x [expr {$left + $end}]
            set last ""
        }

        # choose the net of the first stripe
        set choices {}
        foreach first [list $source $drain] other [list $drain $source] {
            set final [expr {$nf % 2 ? $other : $first}]
            if {$last eq "" || $first eq $last} {
                lappend choices [list $first $other $final]
            }
        }
        if {![llength $choices]} {
            lappend islands [list $left [expr {$x + $end}] $last_width]
            set left [expr {$x + $end + $split}]
            set x [expr {$left + $end}]
            set last ""
            foreach first [list $source $drain] other [list $drain $source] {
                lappend choices [list $first $other [expr {$nf % 2 ? $other : $first}]]
            }
        }
        set chosen [lindex $choices 0]
        if {$next ne ""} {
            set ahead [list [dict get $devices $next source] [dict get $devices $next drain]]
            foreach choice $choices {
                if {[lindex $choice 2] in $ahead} {
                    set chosen $choice
                    break
                }
            }
        }
        lassign $chosen first other

        # lay out the fingers
        if {$last eq ""} {
            lappend stripes [list $x $first $finger]
        }
        set nets [list $other $first]
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$x + $edge}]
            lappend gates [list [expr {$x + $gate_length / 2.0}] $letter]
            set x [expr {$x + $gate_length + $edge}]
            lappend stripes [list $x [lindex $nets [expr {$k % 2}]] $finger]
        }
        set last [lindex $stripes end 1]
        set last_width $finger
    }
    lappend islands [list $left [expr {$x + $end}] $last_width]
    return [list [expr {$x + $end}] $stripes $gates $islands]
}

# Nets in order of first use by the gates or by the stripes of a row
proc rows::nets {row what} {
    set devices [dict get $row devices]
    set found {}
    if {$what eq "gate"} {
        foreach gate [dict get $row gates] {
            set net [dict get $devices [lindex $gate 1] gate]
            if {$net ni $found} {
                lappend found $net
            }
        }
    } else {
        foreach stripe [dict get $row stripes] {
            if {[lindex $stripe 1] ni $found} {
                lappend found [lindex $stripe 1]
            }
        }
    }
    return $found
}

# Reach of a row below and above the centre of its diffusion once its gate
# and terminal straps are drawn
proc rows::reach {width order devices} {
    variable first_track
    variable track
    variable pitch
    set half [expr {[widest $order $devices $width] / 2.0}]
    set gate_nets {}
    set stripe_nets {}
    dict for {letter device} $devices {
        if {$letter in $order} {
            foreach {list net} [list gate_nets [dict get $device gate] \
                    stripe_nets [dict get $device source] stripe_nets [dict get $device drain]] {
                if {$net ni [set $list]} {
                    lappend $list $net
                }
            }
        }
    }
    set top [expr {$half + $first_track + ([llength $gate_nets] - 1) * $pitch + $track}]
    set bottom [expr {min(-$half - 0.13, $half - 0.05 - ([llength $stripe_nets] - 1) * $pitch - $track)}]
    return [list $bottom $top]
}

# Draw a row of fingers, its left end at x and the centre of its widest
# diffusion at y. type is nfet or pfet; devices maps each letter of the
# order to {gate G source S drain D nf N}, with width W and length L where
# a device differs from the row, and a dummy is a device like the others.
# Every island's top is level with the widest, so that the gate straps run
# straight. Returns a dictionary of what was drawn.
proc rows::row {type width length order devices x y} {
    variable well
    variable strap
    lassign [plan $order $devices $length $width] span stripes gates islands
    set diffusion [dict get {nfet ndiff pfet pdiff} $type]
    set contact [dict get {nfet ndc pfet pdc} $type]
    set widest [widest $order $devices $width]
    set high [expr {$y + $widest / 2.0}]

    # diffusion, and the well of a pfet
    foreach island $islands {
        lassign $island x1 x2 finger
        set low [expr {$high - $finger}]
        rect $diffusion [expr {$x + $x1}] $low [expr {$x + $x2}] $high
        if {$type eq "pfet"} {
            rect nwell [expr {$x + $x1 - $well}] [expr {$low - $well}] [expr {$x + $x2 + $well}] [expr {$high + $well}]
        }
    }

    # gates, up to the strap above the diffusion
    set placed {}
    foreach gate $gates {
        lassign $gate centre letter
        set centre [expr {$x + $centre}]
        set half [expr {[size $devices $letter length $length] / 2.0}]
        set low [expr {$high - [size $devices $letter width $width]}]
        rect poly [expr {$centre - $half}] [expr {$low - 0.13}] \
            [expr {$centre + $half}] [expr {$high + [lindex $strap 1]}]
        lappend placed [list $centre $letter]
    }

    # contact stripes
    set drawn {}
    foreach stripe $stripes {
        lassign $stripe centre net finger
        set centre [expr {$x + $centre}]
        set low [expr {$high - $finger}]
        rect li [expr {$centre - 0.085}] [expr {$low - 0.02}] [expr {$centre + 0.085}] [expr {$high + 0.02}]
        rect $contact [expr {$centre - 0.085}] [expr {$low + 0.06}] [expr {$centre + 0.085}] [expr {$high - 0.06}]
        rect mcon [expr {$centre - 0.085}] [expr {$low + 0.06}] [expr {$centre + 0.085}] [expr {$high - 0.06}]
        rect m1 [expr {$centre - 0.13}] $low [expr {$centre + 0.13}] $high
        lappend drawn [list $centre $net $low]
    }

    return [dict create type $type width $widest length $length devices $devices \
        x1 $x x2 [expr {$x + $span}] y $y stripes $drawn gates $placed \
        bottom [expr {$high - $widest - 0.13}] top [expr {$high + [lindex $strap 1]}]]
}

# Strap the gates above the row. Neighbouring gates of one net share a
# strap of poly with a row of contacts under a metal 1 pad, and a riser from
# the pad's middle meets the net's metal 2 track. Returns the row with its
# gate tracks {net {y1 y2}} and its new top.
proc rows::gate_straps {row {order {}}} {
    variable strap
    variable strap_contact
    variable first_track
    variable track
    variable pitch
    set devices [dict get $row devices]
    set high [expr {[dict get $row y] + [dict get $row width] / 2.0}]
    if {![llength $order]} {
        set order [nets $row gate]
    }

    # tracks
    set tracks {}
    set y1 [expr {$high + $first_track}]
    foreach net $order {
        dict set tracks $net [list $y1 [expr {$y1 + $track}]]
        rect m2 [dict get $row x1] $y1 [dict get $row x2] [expr {$y1 + $track}]
        set y1 [expr {$y1 + $pitch}]
    }

    # runs of neighbouring gates on one net
    set runs {}
    foreach gate [dict get $row gates] {
        lassign $gate centre letter
        set net [dict get $devices $letter gate]
        set half [expr {[size $devices $letter length [dict get $row length]] / 2.0}]
        set x1 [expr {$centre - $half}]
        set x2 [expr {$centre + $half}]
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 $x2
        } else {
            lappend runs [list $net $x1 $x2]
        }
    }

    # Widen a strap to 0.27 um to hold its contacts. Two lone gates of
    # under 0.27 um side by side leave too little room between their local
    # interconnect pads, and are refused.
    set previous -1e9
    foreach run $runs {
        lassign $run net x1 x2
        set grow [expr {max(0.0, (0.27 - ($x2 - $x1)) / 2.0)}]
        set x1 [expr {$x1 - $grow}]
        set x2 [expr {$x2 + $grow}]
        set inset [expr {min(0.08, ($x2 - $x1 - 0.17) / 2.0)}]
        set c1 [expr {$x1 + $inset}]
        set c2 [expr {$x2 - $inset}]
        if {$c1 - 0.08 - $previous < 0.17 - 1e-6} {
            error "rows: gate straps at $x1 are too close for their contacts"
        }
        set previous [expr {$c2 + 0.08}]
        lassign $strap s1 s2
        lassign $strap_contact k1 k2
        rect poly $x1 [expr {$high + $s1}] $x2 [expr {$high + $s2}]
        rect pc $c1 [expr {$high + $k1}] $c2 [expr {$high + $k2}]
        rect li [expr {$c1 - 0.08}] [expr {$high + $k1}] [expr {$c2 + 0.08}] [expr {$high + $k2 + 0.08}]
        rect mcon $c1 [expr {$high + $k1}] $c2 [expr {$high + $k2}]
        rect m1 [expr {$c1 - 0.06}] [expr {$high + $k1 - 0.03}] [expr {$c2 + 0.06}] [expr {$high + $k2 + 0.06}]

        # riser to the track
        lassign [dict get $tracks $net] t1 t2
        set centre [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$centre - 0.13}] [expr {$high + $k1 - 0.03}] [expr {$centre + 0.13}] $t2
        via via1 [expr {$centre - 0.13}] [expr {$t1 + 0.07}] [expr {$centre + 0.13}] [expr {$t2 - 0.07}]
    }

    dict set row gate_tracks $tracks
    dict set row top [expr {max([dict get $row top], $high + $first_track + ([llength $order] - 1) * $pitch + $track)}]
    return $row
}

# Strap the sources and drains on metal 2 tracks that start at the top of
# the diffusion and go down, past the bottom of a stripe if they must.
# Every stripe meets the track of its net. Returns the row with its stripe
# tracks {net {y1 y2}} and its new bottom.
proc rows::terminal_straps {row {order {}}} {
    variable track
    variable pitch
    set high [expr {[dict get $row y] + [dict get $row width] / 2.0}]
    if {![llength $order]} {
        set order [nets $row stripe]
    }

    set tracks {}
    set y2 [expr {$high - 0.05}]
    foreach net $order {
        dict set tracks $net [list [expr {$y2 - $track}] $y2]
        rect m2 [dict get $row x1] [expr {$y2 - $track}] [dict get $row x2] $y2
        set y2 [expr {$y2 - $pitch}]
    }

    foreach stripe [dict get $row stripes] {
        lassign $stripe centre net low
        lassign [dict get $tracks $net] t1 t2
        if {$t1 < $low} {
            rect m1 [expr {$centre - 0.13}] $t1 [expr {$centre + 0.13}] $low
        }
        via via1 [expr {$centre - 0.13}] [expr {$t1 + 0.07}] [expr {$centre + 0.13}] [expr {$t2 - 0.07}]
    }

    dict set row stripe_tracks $tracks
    dict set row bottom [expr {min([dict get $row bottom], $high - 0.05 - ([llength $order] - 1) * $pitch - $track)}]
    return $row
}

# Draw a closed tap ring outside a box, leaving the gap between them. A p
# ring is p+ tap on the substrate; an n ring is n+ tap in an n-well that
# fills it. Returns the outer edges of the ring.
proc rows::ring {type x1 y1 x2 y2} {
    variable bar
    variable gap
    variable well
    set tap [dict get {p psd n nsd} $type]
    set cut [dict get {p psc n nsc} $type]
    set o1 [expr {$x1 - $gap - $bar}]
    set p1 [expr {$y1 - $gap - $bar}]
    set o2 [expr {$x2 + $gap + $bar}]
    set p2 [expr {$y2 + $gap + $bar}]
    if {$type eq "n"} {
        rect nwell [expr {$o1 - $well}] [expr {$p1 - $well}] [expr {$o2 + $well}] [expr {$p2 + $well}]
    }

    # bars, each with a row of contacts clear of the corners
    set inset [expr {$bar + 0.1}]
    set half 0.085
    foreach side {bottom top left right} {
        switch $side {
            bottom {set area [list $o1 $p1 $o2 [expr {$p1 + $bar}]]}
            top {set area [list $o1 [expr {$p2 - $bar}] $o2 $p2]}
            left {set area [list $o1 $p1 [expr {$o1 + $bar}] $p2]}
            right {set area [list [expr {$o2 - $bar}] $p1 $o2 $p2]}
        }
        lassign $area a1 b1 a2 b2
        rect $tap {*}$area
        rect li {*}$area
        rect m1 {*}$area
        if {$side in {bottom top}} {
            set middle [expr {($b1 + $b2) / 2.0}]
            set contacts [list [expr {$a1 + $inset}] [expr {$middle - $half}] [expr {$a2 - $inset}] [expr {$middle + $half}]]
        } else {
            set middle [expr {($a1 + $a2) / 2.0}]
            set contacts [list [expr {$middle - $half}] [expr {$b1 + $inset}] [expr {$middle + $half}] [expr {$b2 - $inset}]]
        }
        rect $cut {*}$contacts
        rect mcon {*}$contacts
    }
    return [list $o1 $p1 $o2 $p2]
}

# Tie a metal 2 track to both side bars of a ring, running it across them
proc rows::tie {ring span} {
    variable bar
    lassign $ring o1 p1 o2 p2
    lassign $span y1 y2
    rect m2 $o1 $y1 $o2 $y2
    foreach x [list $o1 [expr {$o2 - $bar}]] {
        via via1 [expr {$x + ($bar - 0.26) / 2.0}] [expr {$y1 + 0.07}] \
            [expr {$x + ($bar + 0.26) / 2.0}] [expr {$y2 - 0.07}]
    }
}

# Widest of some rows, each {type width length order devices ...}
proc rows::span {rows} {
    set widest 0.0
    foreach row $rows {
        lassign [plan [dict get $row order] [dict get $row devices] [dict get $row length] [dict get $row width]] width
        set widest [expr {max($widest, $width)}]
    }
    return $widest
}

# Fold a row into as few rows as keep within a width, sharing every
# device's fingers out among them, the first rows taking any left over. A
# row that names a device more than once is not folded.
proc rows::fold {row width} {
    set order [dict get $row order]
    set devices [dict get $row devices]
    set most 1
    foreach letter $order {
        set most [expr {max($most, [dict get $devices $letter nf])}]
    }
    for {set count 1} {$count <= $most} {incr count} {
        set rows {}
        for {set k 0} {$k < $count} {incr k} {
            set part {}
            set parts [dict create]
            foreach letter $order {
                set nf [dict get $devices $letter nf]
                set share [expr {$nf / $count + ($k < $nf % $count)}]
                if {$share} {
                    lappend part $letter
                    dict set parts $letter [dict replace [dict get $devices $letter] nf $share]
                }
            }
            lappend rows [dict replace $row order $part devices $parts]
        }
        if {[span $rows] <= $width + 1e-6} {
            return $rows
        }
        if {[llength [lsort -unique $order]] < [llength $order]} {
            break
        }
    }
    error "rows: the row [dict get $row order] does not fit in [format %.2f $width] um"
}

# Height of a group of rows that share a ring, from the reach of the lowest
# to the reach of the highest
proc rows::group_height {group} {
    variable between
    set total [expr {([llength $group] - 1) * $between}]
    foreach row $group {
        lassign [reach [dict get $row width] [dict get $row order] [dict get $row devices]] bottom top
        set total [expr {$total + $top - $bottom}]
    }
    return $total
}

# Height of a stack of groups inside its rings, the bars between them included
proc rows::height {groups} {
    variable bar
    variable gap
    set total [expr {([llength $groups] - 1) * (2 * $gap + $bar)}]
    foreach group $groups {
        set total [expr {$total + [group_height $group]}]
    }
    return $total
}

# Draw a stack of groups of rows from x1 to x2, bottom up, the first ring's
# outer edge at floor. The rows of a group share one ring, of the type p or
# n that its first row names with the key ring, and the rings share their
# bars. The last ring is stretched to make the stack at least as high as
# asked. Every row is centred and strapped. Returns the rows drawn, each with the
# outer edges of its ring.
proc rows::stack_rows {groups x1 x2 floor {high ""}} {
    variable bar
    variable gap
    variable between
    set drawn {}
    set base [expr {$floor + $bar + $gap}]
    if {$high eq ""} {
        set high [height $groups]
    }
    set last [expr {$base + $high}]
    set count [llength $groups]
    foreach group $groups {
        set placed_group {}
        set y1 $base
        foreach row $group {
            lassign [reach [dict get $row width] [dict get $row order] [dict get $row devices]] bottom top
            set width [span [list $row]]
            set y [expr {$y1 - $bottom}]
            set placed [row [dict get $row type] [dict get $row width] [dict get $row length] \
                [dict get $row order] [dict get $row devices] [expr {($x1 + $x2 - $width) / 2.0}] $y]
            set placed [gate_straps $placed]
            lappend placed_group [terminal_straps $placed]
            set y1 [expr {$y + $top + $between}]
        }
        set roof [expr {[incr count -1] ? $y1 - $between : max($y1 - $between, $last)}]
        set edges [ring [dict get [lindex $group 0] ring] $x1 $base $x2 $roof]
        foreach placed $placed_group {
            dict set placed ring $edges
            lappend drawn $placed
        }
        set base [expr {$roof + 2 * $gap + $bar}]
    }
    return $drawn
}

# Band switch layout

# Drawing helpers, in microns on the 5 nm grid
namespace eval drawing {
    variable grid [expr {round([cif scale output] * 1e6) / 1e6}]
}

proc drawing::internal {um} {
    variable grid
    return [expr {round($um / $grid)}]
}

proc drawing::microns {internal} {
    variable grid
    return [expr {round($internal) * $grid}]
}

proc drawing::setbox {x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
}

proc drawing::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a contact area with both metals grown around it, so Magic arrays the cuts
proc drawing::via {type x1 y1 x2 y2} {
    array set layers {
        mcon {li m1 0.0 0.06}
        via1 {m1 m2 0.03 0.03}
        via2 {m2 m3 0.05 0.05}
        via3 {m3 m4 0.05 0.05}
    }
    lassign $layers($type) lower upper lower_grow upper_grow
    set smallest [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    if {$x2 - $x1 < $smallest - 1e-6 || $y2 - $y1 < $smallest - 1e-6} {
        error "$type area $x1 $y1 $x2 $y2 is smaller than $smallest um"
    }
    rect $lower [expr {$x1 - $lower_grow}] [expr {$y1 - $lower_grow}] \
        [expr {$x2 + $lower_grow}] [expr {$y2 + $lower_grow}]
    rect $upper [expr {$x1 - $upper_grow}] [expr {$y1 - $upper_grow}] \
        [expr {$x2 + $upper_grow}] [expr {$y2 + $upper_grow}]
    rect $type $x1 $y1 $x2 $y2
}

# Stack contacts from one metal to another over the same area
proc drawing::stack {from to x1 y1 x2 y2} {
    set order {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set low [lsearch $order $from]
    set high [lsearch $order $to]
    if {$low > $high} {lassign [list $low $high] high low}
    for {set level $low} {$level < $high} {incr level} {
        via [lindex $cuts $level] $x1 $y1 $x2 $y2
    }
}

# Bounding box of the given layers inside an area, or {} when there is none
proc drawing::probe {layers x1 y1 x2 y2} {
    select clear
    setbox $x1 $y1 $x2 $y2
    select area $layers
    if {[llength [lindex [what -list] 0]] == 0} {
        select clear
        return {}
    }
    set found {}
    foreach value [select bbox] {lappend found [microns $value]}
    select clear
    return $found
}

# Make a kit device and place it with its bounding box corner at (x, y)
proc drawing::place {name generator orient x y args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell $orient child 0 0 parent 0 0
    identify $name
    select cell $name
    lassign [box values] left bottom
    delete
    getcell $cell $orient child 0 0 parent \
        [expr {[internal $x] - $left}] [expr {[internal $y] - $bottom}]
    identify $name
    select cell $name
    expand
    set bounds {}
    foreach value [box values] {lappend bounds [microns $value]}
    select clear
    return $bounds
}

# Width and height of a kit device as placed in the given orientation
proc drawing::measure {generator orient args} {
    set bounds [place measured $generator $orient 0 0 {*}$args]
    select cell measured
    delete
    lassign $bounds x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Bounding box of a placed instance
proc drawing::probe_cell {name} {
    select cell $name
    set bounds {}
    foreach value [box values] {lappend bounds [microns $value]}
    select clear
    return $bounds
}

# Bounding box of the edit cell
proc drawing::probe_cell_top {} {
    select top cell
    set bounds {}
    foreach value [box values] {lappend bounds [microns $value]}
    select clear
    return $bounds
}

# Label a port on metal
proc drawing::pin {name layer index x1 y1 x2 y2 {use signal} {class inout}} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port $name use $use
    port $name class $class
}

# Start an empty cell and make it the edit cell
proc drawing::start {name} {
    if {[cellname list exists $name] ne "0"} {
        # Magic keeps the cell in the window, so step away from it first
        if {[cellname list exists drawing_scratch] eq "0"} {
            cellname create drawing_scratch
        }
        load drawing_scratch
        cellname delete $name -noprompt
    }
    cellname create $name
    load $name
    units internal
    box values 0 0 0 0
    snap internal
    drc off
}

# Box and layer of each named label of a cell, in the cell's own coordinates
proc drawing::labels {cell names} {
    set previous [cellname list self]
    load $cell
    units internal
    box values 0 0 0 0
    set found [dict create]
    foreach name $names {
        select clear
        if {[catch {findlabel $name}]} {
            error "$cell has no label $name"
        }
        set bounds {}
        foreach value [box values] {lappend bounds [microns $value]}
        select area
        set layer [lindex [setlabel layer] 0]
        select clear
        dict set found $name [list $layer {*}$bounds]
    }
    select top cell
    set bounds {}
    foreach value [box values] {lappend bounds [microns $value]}
    dict set found bbox $bounds
    select clear
    if {$previous ne "" && $previous ne "(UNNAMED)"} {
        load $previous
    }
    return $found
}

# Place a cell that is already drawn, its origin at (x, y)
proc drawing::put {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [internal $x] [internal $y]
    identify $name
    select clear
}

# Geometry of a generated nfet, read back from its metal and taps
proc drawing::nfet_geometry {bounds} {
    lassign $bounds x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set tiny [microns 1]

    lassign [probe m1 $x1 $yc $x2 [expr {$yc + $tiny}]] first_left - last_right
    lassign [probe m1 $first_left $yc [expr {$first_left + 0.3}] [expr {$yc + $tiny}]] - - first_right
    set strip [expr {$first_right - $first_left}]
    set first_centre [expr {($first_left + $first_right) / 2.0}]
    lassign [probe m1 $first_centre $y1 [expr {$first_centre + $tiny}] $y2] - strip_bottom - strip_top

    set top_row [probe m1 $x1 [expr {$strip_top + $tiny}] $x2 $y2]
    set bottom_row [probe m1 $x1 $y1 $x2 [expr {$strip_bottom - $tiny}]]

    lassign [probe psc $x1 $yc $x2 [expr {$yc + $tiny}]] ring_left - ring_right
    lassign [probe psc $xc $y1 [expr {$xc + $tiny}] $y2] - ring_bottom - ring_top

    return [dict create strip_left $first_left strip_right $last_right \
        strip $strip strip_bottom $strip_bottom strip_top $strip_top \
        top_row $top_row bottom_row $bottom_row \
        ring [list $ring_left $ring_bottom $ring_right $ring_top]]
}

# Band switch
drawing::start lna_band_switch

namespace eval drawing {
    # set spacings (um)
    set cap_gap 0.3
    set ring_gap 0.6
    set ring_bar 0.17
    set ring_corner 0.4
    set mode_width 0.4
    set mode_gap 0.3
    set spine_width 2.0
    set spine_gap 0.5
    set plate_margin 0.5
    set exit_width 2.0
    set bar_margin 0.1
    set bar_split 0.2
    set bar_least 0.8

    # find how far the switch ring sits inside the switch's box
    set msw_finger [expr {$::msw_w / double($::msw_nf)}]
    set msw_size [list w $msw_finger l $::msw_l nf $::msw_nf]
    set trial [place measured sky130::sky130_fd_pr__nfet_01v8 0 0 0 {*}$msw_size]
    set ring_inset [expr {[lindex [dict get [nfet_geometry $trial] ring] 0] - [lindex $trial 0]}]
    select cell measured
    delete

    # place CX at the bottom, its bottom-plate contact along the lower edge
    set cx [place cx sky130::sky130_fd_pr__cap_mim_m3_1 90 0 0 w $::cx_w l $::cx_l]
    lassign $cx cx_x1 cx_y1 cx_x2 cx_y2
    lassign [probe m4 $cx_x1 [expr {($cx_y1 + $cx_y2) / 2.0}] $cx_x2 $cx_y2] \
        - - cx_plate_x2 cx_plate_top

    # place the switch on CX, its ring clear of the MODE strap at the left
    set msw [place msw sky130::sky130_fd_pr__nfet_01v8 0 \
        [expr {$mode_width + $mode_gap - $ring_inset}] [expr {$cx_y2 + $cap_gap}] {*}$msw_size]
    lassign $msw msw_x1 msw_y1 msw_x2 msw_y2
    set fet [nfet_geometry $msw]

    # place CF on the switch, its bottom-plate contact along the upper edge
    set cf [place cf sky130::sky130_fd_pr__cap_mim_m3_1 270 0 [expr {$msw_y2 + $cap_gap}] \
        w $::cf_w l $::cf_l]
    lassign $cf cf_x1 cf_y1 cf_x2 cf_y2
    lassign [probe m4 $cf_x1 $cf_y1 $cf_x2 [expr {($cf_y1 + $cf_y2) / 2.0}]] \
        - cf_plate_bottom cf_plate_x2 -

    # set the RFIN spine right of the switch, inside both top plates where they reach
    set spine_x1 [expr {max($msw_x2 + $spine_gap, \
        min($cx_plate_x2, $cf_plate_x2) - $spine_width - $plate_margin)}]
    set spine_x2 [expr {$spine_x1 + $spine_width}]

    # Widen a spine that leaves CF near the corner where the RFIN exit leaves too,
    # because two narrow pieces meeting at a plate corner break the metal 4 notch rule.
    if {$spine_x2 > $cf_plate_x2 - $plate_margin} {
        set spine_x2 [expr {max($spine_x2, $cf_plate_x2 + $plate_margin)}]
    }

    # place RP at the right
    set right_edge [expr {max($cx_x2, $cf_x2, $msw_x2, $spine_x2)}]
    set rp [place rp sky130::sky130_fd_pr__res_high_po_0p35 0 \
        [expr {$right_edge + $ring_gap}] 0 w $::rp_w l $::rp_l]
    lassign $rp rp_x1 rp_y1 rp_x2 rp_y2
    set rp_xc [expr {($rp_x1 + $rp_x2) / 2.0}]
    set rp_yc [expr {($rp_y1 + $rp_y2) / 2.0}]
    set rp_top [probe m1 $rp_x1 $rp_yc $rp_x2 $rp_y2]
    set rp_bottom [probe m1 $rp_x1 $rp_y1 $rp_x2 $rp_yc]
    lassign [probe psc $rp_x1 $rp_yc $rp_x2 [expr {$rp_yc + [microns 1]}]] rp_ring_left - rp_ring_right
    lassign [probe psc $rp_xc $rp_y1 [expr {$rp_xc + [microns 1]}] $rp_y2] - rp_ring_bottom - rp_ring_top
    set cell_right $rp_x2

    # find the source and drain columns
    set strip_left [dict get $fet strip_left]
    set strip_right [dict get $fet strip_right]
    set strip [dict get $fet strip]
    set strip_bottom [dict get $fet strip_bottom]
    set strip_top [dict get $fet strip_top]
    set pitch [expr {($strip_right - $strip_left - $strip) / $::msw_nf}]
    set msw_yc [expr {($strip_bottom + $strip_top) / 2.0}]

    # Strap drains (CXB) along the lower end, sources (RFSRC) along the upper end.
    # Bars a quarter of the finger long keep the drain-source overlap small while
    # the column metal adds little to the on-resistance.
    set bar_height [expr {min(max($bar_least, $msw_finger / 4.0), \
        $msw_yc - $bar_split - $strip_bottom - $bar_margin)}]
    set drain_bar [list [expr {$strip_left - $bar_margin}] [expr {$strip_bottom + $bar_margin}] \
        [expr {$strip_right + $bar_margin}] [expr {$strip_bottom + $bar_margin + $bar_height}]]
    set source_bar [list [expr {$strip_left - $bar_margin}] [expr {$strip_top - $bar_margin - $bar_height}] \
        [expr {$strip_right + $bar_margin}] [expr {$strip_top - $bar_margin}]]
    rect m2 {*}$drain_bar
    rect m2 {*}$source_bar
    for {set column 0} {$column <= $::msw_nf} {incr column} {
        set xc [expr {$strip_left + $strip / 2.0 + $column * $pitch}]
        if {$column % 2} {
            lassign $drain_bar - y1 - y2
        } else {
            lassign $source_bar - y1 - y2
        }
        via via1 [expr {$xc - 0.13}] [expr {$y1 + 0.06}] [expr {$xc + 0.13}] [expr {$y2 - 0.06}]
    }

    # drop the drain bar straight onto the CX bottom plate
    lassign $drain_bar x1 y1 x2 y2
    via via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m3 $x1 [expr {$cx_y2 - 0.5}] $x2 $y2

    # lift the source bar onto the CF bottom plate and run RFSRC out under CF's foot
    lassign $source_bar x1 y1 x2 y2
    via via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m3 $x1 $y1 $x2 [expr {$cf_y1 + 0.5}]
    set rfsrc_exit [list $x1 [expr {max($y1, $cf_y1 - $exit_width)}] $cell_right $cf_y1]
    rect m3 {*}$rfsrc_exit

    # join the gate rows at the left edge (MODE)
    lassign [dict get $fet ring] ring_left ring_bottom ring_right ring_top
    lassign [dict get $fet top_row] - top_y1 top_x2 top_y2
    lassign [dict get $fet bottom_row] - bottom_y1 bottom_x2 bottom_y2
    rect m1 0 $top_y1 $top_x2 $top_y2
    rect m1 0 $bottom_y1 $bottom_x2 $bottom_y2
    rect m1 0 $bottom_y1 $mode_width $top_y2
    set mode_pin [list 0 [expr {$msw_yc - 0.2}] $mode_width [expr {$msw_yc + 0.2}]]

    # strap the switch ring on metal 1 along the sides that no gate row crosses (VSS)
    set inner_left [expr {$ring_left + $ring_corner}]
    set inner_right [expr {$ring_right - $ring_corner}]
    via mcon $inner_left [expr {$ring_top - $ring_bar}] $inner_right $ring_top
    via mcon $inner_left $ring_bottom $inner_right [expr {$ring_bottom + $ring_bar}]
    via mcon [expr {$ring_right - $ring_bar}] [expr {$ring_bottom + $ring_corner}] \
        $ring_right [expr {$ring_top - $ring_corner}]
    rect m1 [expr {$ring_left - 0.06}] [expr {$ring_top - $ring_bar - 0.06}] \
        [expr {$ring_right + 0.06}] [expr {$ring_top + 0.06}]
    rect m1 [expr {$ring_left - 0.06}] [expr {$ring_bottom - 0.06}] \
        [expr {$ring_right + 0.06}] [expr {$ring_bottom + $ring_bar + 0.06}]
    rect m1 [expr {$ring_right - $ring_bar - 0.06}] [expr {$ring_bottom - 0.06}] \
        [expr {$ring_right + 0.06}] [expr {$ring_top + 0.06}]

    # tie the switch ring to the resistor ring (VSS)
    via mcon $rp_ring_left [expr {$rp_ring_bottom + $ring_bar}] \
        [expr {$rp_ring_left + $ring_bar}] [expr {$rp_ring_top - $ring_bar}]
    via mcon [expr {$rp_ring_right - $ring_bar}] [expr {$rp_ring_bottom + $ring_bar}] \
        $rp_ring_right [expr {$rp_ring_top - $ring_bar}]
    rect m1 [expr {$ring_right - $ring_bar}] [expr {$msw_yc - 0.5}] \
        [expr {$rp_ring_left + $ring_bar}] [expr {$msw_yc + 0.5}]
    set vss_pin [list [expr {$rp_ring_right - $ring_bar - 0.06}] [expr {$rp_ring_bottom + $ring_bar}] \
        [expr {$rp_ring_right + 0.06}] [expr {$rp_ring_top - $ring_bar}]]

    # connect the top end of RP to its ring, the bottom end to the CX plate
    lassign $rp_top x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 $rp_ring_top
    via mcon [expr {$rp_xc - 0.085}] [expr {$rp_ring_top - $ring_bar}] \
        [expr {$rp_xc + 0.085}] $rp_ring_top
    lassign $rp_bottom x1 y1 x2 y2
    stack m1 m3 [expr {$rp_xc - 0.14}] [expr {$y1 + 0.1}] [expr {$rp_xc + 0.14}] [expr {$y2 - 0.1}]
    set ym [expr {($y1 + $y2) / 2.0}]
    rect m3 [expr {$cx_x2 - 0.5}] [expr {$ym - 0.3}] [expr {$rp_xc + 0.19}] [expr {$ym + 0.3}]

    # join the top plates through the spine and run RFIN out along the foot of CF
    rect m4 [expr {min($cx_plate_x2 - 1.0, $spine_x1)}] [expr {$cx_plate_top - $exit_width}] \
        $spine_x2 $cx_plate_top
    rect m4 $spine_x1 [expr {$cx_plate_top - $exit_width}] $spine_x2 [expr {$cf_plate_bottom + $exit_width}]
    set rfin_exit [list [expr {min($cf_plate_x2 - 1.0, $spine_x1)}] $cf_plate_bottom \
        $cell_right [expr {$cf_plate_bottom + $exit_width}]]
    rect m4 {*}$rfin_exit

    # label the ports
    pin RFIN m4 1 $spine_x1 [expr {$cx_plate_top - 0.5}] $spine_x2 [expr {$cf_plate_bottom + 0.5}]
    pin RFSRC m3 2 {*}$rfsrc_exit
    pin MODE m1 3 {*}$mode_pin signal input
    pin VSS m1 4 {*}$vss_pin ground

    # record the exits for the top
    set band_switch [dict create rfin $rfin_exit rfsrc $rfsrc_exit mode $mode_pin vss $vss_pin]
}

select clear

# Drain and source diffusion

namespace eval diffusion {
    variable grid 0.005

    # Magic generator rules of nfet_01v8 in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl
    variable diff_surround 0.06
    variable gate_to_diffcont 0.145
    variable contact_size 0.17
    variable diff_extension 0.29
    variable min_effl 0.185

    # Input row of layout/lna_core.tcl (plan_row), from a contact stripe centre to the island edge
    # and to the gate edge. They hold at any L, because the row is drawn by hand.
    variable row_end 0.145
    variable row_edge 0.165

    variable layouts {generator pairs}
    variable keys {ad as pd ps}
}

# Give the outer and shared column lengths of the kit generator.
#
# The generator sky130::sky130_fd_pr__nfet_01v8 in sky130A.tcl centres each contact at
# gate_to_diffcont 0.145 um beyond the half length he (lines 57, 6329), where
# he = max(min_effl, L) / 2 with min_effl 0.185 um when nf > 1 (lines 6199, 6773), and surrounds
# the 0.17 um contact by 0.06 um of diffusion (lines 56, 61), at least diff_extension 0.29 um from
# the gate (line 6216). Neighbouring fingers overlap by a contact and both surrounds (line 6634). So
#     end = max(0.29, (he - L/2) + 0.145 + 0.17/2 + 0.06)      outer column
#     inner = 2 end - (2 x 0.06 + 0.17)                          shared column
# with he - L/2 on the 5 nm grid.
proc diffusion::generator_columns {fingers length} {
    variable grid
    variable diff_surround
    variable gate_to_diffcont
    variable contact_size
    variable diff_extension
    variable min_effl
    set half [expr {$fingers > 1 ? max($min_effl, $length) / 2.0 : $length / 2.0}]
    set stretch [expr {round(($half - $length / 2.0) / $grid + 1e-6) * $grid}]
    set end [expr {max($diff_extension, \
        $stretch + $gate_to_diffcont + $contact_size / 2.0 + $diff_surround)}]
    set inner [expr {round((2.0 * $end - (2.0 * $diff_surround + $contact_size)) / $grid) * $grid}]
    return [list $end $inner]
}

# Sum the drain (odd) and source (even) columns of islands of the given finger counts.
# A column of length d gives area W/nf d and perimeter 2 (W/nf + d), gate edges included,
# as Magic writes for the kit (permod = 1).
proc diffusion::sum_islands {finger islands end inner} {
    set sums [dict create ad 0.0 pd 0.0 as 0.0 ps 0.0]
    foreach fingers $islands {
        for {set column 0} {$column <= $fingers} {incr column} {
            set run [expr {$column == 0 || $column == $fingers ? $end : $inner}]
            lassign [expr {$column % 2 ? {ad pd} : {as ps}}] area perimeter
            dict set sums $area [expr {[dict get $sums $area] + $finger * $run}]
            dict set sums $perimeter [expr {[dict get $sums $perimeter] + 2.0 * ($finger + $run)}]
        }
    }
    return $sums
}

# Give the finger width, column lengths and ad, pd, as and ps of one device in um and um^2.
#
# Layout generator is one island of the kit generator, as MSW, M1 and MAC are drawn, with the odd
# columns on the drain. Layout pairs is the input row of M0 and MA with split_sources 1: each pair
# of fingers is an island with the drain shared in the middle and a source column at each end,
# and an odd finger is an island of its own. At the committed sizes Magic extracts the same sums.
proc diffusion::geometry {layout width fingers length} {
    variable layouts
    variable row_end
    variable row_edge
    if {$layout ni $layouts} {
        error "unknown diffusion layout '$layout', expected one of $layouts"
    }
    foreach name {width length} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "device $name must be a number above zero: '$value'"
        }
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "device fingers must be a whole number above zero: '$fingers'"
    }
    set finger [expr {$width / double($fingers)}]

    if {$layout eq "generator"} {
        lassign [generator_columns $fingers $length] end inner
        set islands [list $fingers]
    } else {
        set end [expr {$row_end + $row_edge}]
        set inner [expr {2.0 * $row_edge}]
        set islands [lrepeat [expr {$fingers / 2}] 2]
        if {$fingers % 2} {
            lappend islands 1
        }
    }

    set result [dict create finger $finger end $end inner $inner]
    dict for {key value} [sum_islands $finger $islands $end $inner] {
        dict set result $key $value
    }
    return [dict map {key value} $result {format %.6g $value}]
}

# Give one of ad, as, pd and ps, for the tcleval() attributes of the schematics
proc diffusion::value {layout key width fingers length} {
    variable keys
    if {$key ni $keys} {
        error "unknown diffusion key '$key', expected one of $keys"
    }
    return [dict get [geometry $layout $width $fingers $length] $key]
}

# Check that every MOS line of a netlist gives ad, as, pd and ps above zero, and count the lines
proc diffusion::check_netlist {path} {
    variable keys
    if {![file readable $path]} {
        error "netlist missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines, keeping the number of the first
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set count 0
    foreach entry $lines {
        lassign $entry number line
        if {![regexp -nocase {^[mx]\S*\s.*\ssky130_fd_pr__[np]fet\w*(\s|$)} $line]} {
            continue
        }
        incr count
        regexp {^(\S+)} $line -> instance
        foreach key $keys {
            if {![regexp -nocase "\\s$key=(\\S+)" $line -> value]} {
                error "$path:$number: $instance has no $key"
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "$path:$number: $instance has $key=$value, not a number above zero"
            }
        }
    }
    if {$count == 0} {
        error "$path: no MOS lines found"
    }
    return $count
}

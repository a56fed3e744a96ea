# Device tables

namespace eval characterise {
    variable devices {nfet_01v8 pfet_01v8}
    variable lengths {0.15 0.18 0.25 0.5 1}
    variable vds_per_deck 10
    variable finger_width 2.5
    variable frequency 1e6
    variable noise_frequency 2e9
    variable boltzmann 1.380649e-23
    variable leakage_bound 1e-12
    variable columns {l vds vgs id_w gm_id ft cgg_w gds_id sid_gm vdsat}
}

# Give the bias steps of the tables
proc characterise::grid {} {
    variable lengths
    set vds {}
    for {set step 1} {$step <= 18} {incr step} {
        lappend vds [format %.3g [expr {$step * 0.1}]]
    }
    set vgs {}
    for {set step 8} {$step <= 72} {incr step} {
        lappend vgs [format %.4g [expr {$step * 0.025}]]
    }
    return [dict create l $lengths vds $vds vgs $vgs]
}

# Name the model's vdsat of one device, as a save line and as a raw-file variable
proc characterise::saturation_vector {device index} {
    return "@m.x$index.msky130_fd_pr__$device\[vdsat\]"
}

# Name a table by device, process and temperature
proc characterise::stem {device process temp} {
    return [format "%s_%s_%s" $device $process [string map {- m} $temp]]
}

# Split the drain voltages into the parts that each get their own decks
# ngspice needs about 0.9 MB a device, so a deck of all 5850 points would take about 5.3 GB. Each part holds
# ten VDS steps instead, and the first part is the deck of the former 0.1 to 1.0 V tables, which keeps its rows.
proc characterise::parts {} {
    variable vds_per_deck
    set vds [dict get [grid] vds]
    set parts {}
    for {set first 0} {$first < [llength $vds]} {incr first $vds_per_deck} {
        lappend parts [lrange $vds $first [expr {$first + $vds_per_deck - 1}]]
    }
    return $parts
}

# Name the run folder of one part
proc characterise::part_folder {folder vds} {
    return [file join $folder vds_[lindex $vds 0]_[lindex $vds end]]
}

# Write the deck that biases one device for every point of one part, with the gate or the drain driven or for noise
proc characterise::deck {device process temp driven vds_values} {
    variable finger_width
    variable frequency
    variable noise_frequency
    set grid [dict replace [grid] vds $vds_values]
    set sign [expr {$device eq "pfet_01v8" ? -1 : 1}]
    set gate_ac [expr {$driven eq "gate" ? "ac 1" : "ac 0"}]
    set drain_ac [expr {$driven eq "drain" ? "ac 1" : "ac 0"}]

    # Lower gmin, because 1e-12 S across the junctions hides the subthreshold current of a cold pfet
    set title [expr {$driven eq "noise" ? "noise" : "$driven driven"}]
    set lines [list "* $device at $process and $temp C, $title" \
        ".lib [spice::kit_library] $process" ".temp $temp" ".option gmin=1e-15"]
    set index 0
    foreach l [dict get $grid l] {
        foreach vds [dict get $grid vds] {
            foreach vgs [dict get $grid vgs] {
                if {$driven eq "noise"} {
                    lappend lines \
                        "Vg$index g$index 0 dc [expr {$sign * $vgs}]" \
                        "Vd$index d$index 0 dc [expr {$sign * $vds}]" \
                        "Vs$index d$index s$index dc 0" \
                        "X$index s$index g$index 0 0 sky130_fd_pr__$device l=$l w=$finger_width nf=1" \
                        "F$index 0 out Vs$index 1"
                } else {
                    lappend lines \
                        "Vg$index g$index 0 dc [expr {$sign * $vgs}] $gate_ac" \
                        "Vd$index d$index 0 dc [expr {$sign * $vds}] $drain_ac" \
                        "X$index d$index g$index 0 0 sky130_fd_pr__$device l=$l w=$finger_width nf=1"
                }
                incr index
            }
        }
    }

    # Sum every drain current into one noiseless ohm, and list each device's part of the output noise
    # The dummy source is only the input that .noise asks for, and nothing is connected to it.
    if {$driven eq "noise"} {
        lappend lines "Rout out 0 1 noisy=0" "Vdummy in 0 dc 0 ac 1" ".control" "set filetype=ascii" \
            "noise v(out) vdummy lin 1 $noise_frequency $noise_frequency 1" "setplot noise1" \
            "write noise.raw" ".endc" ".end"
        return [join $lines \n]
    }
    lappend lines ".control" "set filetype=ascii"
    if {$driven eq "gate"} {
        # Save all before the vdsat vectors, since any save line stops the default saving of nodes and
        # source currents. Give each device its own line, because a long save line fails in ngspice
        # with "too many args" and still exits 0.
        lappend lines "save all"
        for {set device_index 0} {$device_index < $index} {incr device_index} {
            lappend lines "save [saturation_vector $device $device_index]"
        }
        lappend lines "op" "write gate_op.raw"
    }
    lappend lines "ac lin 1 $frequency $frequency" "write ${driven}_ac.raw" ".endc" ".end"
    return [join $lines \n]
}

# Read the one point of a raw file into a dict by variable name
proc characterise::point {path} {
    set raw [spice::read_raw $path]
    if {[llength [dict get $raw points]] != 1} {
        error "$path: expected one point, found [llength [dict get $raw points]]"
    }
    set values [dict create]
    foreach name [dict get $raw names] value [lindex [dict get $raw points] 0] {
        dict set values $name $value
    }
    return $values
}

# Give one current of a point dict
proc characterise::current {values source path} {
    if {![dict exists $values i($source)]} {
        error "$path: i($source) missing"
    }
    return [dict get $values i($source)]
}

# Give one device's output noise density of a noise point dict
proc characterise::noise_density {values device index path} {
    set name onoise.m.x$index.msky130_fd_pr__$device
    if {![dict exists $values $name]} {
        error "$path: $name missing"
    }
    return [dict get $values $name]
}

# Give one device's vdsat of an operating point dict
proc characterise::saturation {values device index path} {
    set name v([saturation_vector $device $index])
    if {![dict exists $values $name]} {
        error "$path: $name missing"
    }
    return [dict get $values $name]
}

# Turn the raw files of one part into rows, numbering the points as the deck numbers its devices
proc characterise::part_rows {folder device temp vds_values} {
    variable finger_width
    variable frequency
    variable boltzmann
    variable leakage_bound
    set grid [dict replace [grid] vds $vds_values]
    set op [point [file join $folder gate_op.raw]]
    set gate [point [file join $folder gate_ac.raw]]
    set drain [point [file join $folder drain_ac.raw]]
    set noise [point [file join $folder noise.raw]]

    # The driven source is at the positive terminal, so its current is minus the device current
    set omega [expr {2 * acos(-1.0) * $frequency}]
    set four_kt [expr {4 * $boltzmann * ($temp + 273.15)}]
    set rows {}
    set index 0
    foreach l [dict get $grid l] {
        foreach vds [dict get $grid vds] {
            foreach vgs [dict get $grid vgs] {
                set id [expr {abs([lindex [current $op vd$index gate_op.raw] 0])}]
                set gm [expr {-[lindex [current $gate vd$index gate_ac.raw] 0]}]
                set cgg [expr {-[lindex [current $gate vg$index gate_ac.raw] 1] / $omega}]
                set gds [expr {-[lindex [current $drain vd$index drain_ac.raw] 0]}]
                if {$id <= 0 || $gm == 0 || $cgg <= 0 || $gds <= 0} {
                    error "$folder: point $index (l $l, vds $vds, vgs $vgs) has no current, gm, gds or Cgg"
                }

                # Take a negative gm only below the leakage bound, because the GIDL of a long pfet at high VDS
                # outweighs its channel current there and falls as the gate opens. Anywhere else it means a broken run.
                if {$gm < 0 && $id / $finger_width >= $leakage_bound} {
                    error [format "%s: point %d (l %s, vds %s, vgs %s) has a negative gm (%.4g S) at ID/W %.4g A/um, not below the leakage bound of %g A/um" \
                        $folder $index $l $vds $vgs $gm [expr {$id / $finger_width}] $leakage_bound]
                }

                # Square the density on the one ohm load, which carries the whole drain noise current
                set density [lindex [noise_density $noise $device $index noise.raw] 0]
                if {!($density > 0 && $density < Inf)} {
                    error "$folder: point $index (l $l, vds $vds, vgs $vgs) has no finite drain noise ($density)"
                }
                set sid [expr {$density * $density}]

                # Take vdsat as the model gives it, because ngspice gives the pfet's as a positive magnitude too
                set vdsat [saturation $op $device $index gate_op.raw]
                if {!($vdsat > 0 && $vdsat < Inf)} {
                    error "$folder: point $index (l $l, vds $vds, vgs $vgs) has no positive finite vdsat ($vdsat)"
                }
                lappend rows [list $l $vds $vgs \
                    [format %.6g [expr {$id / $finger_width}]] \
                    [format %.6g [expr {$gm / $id}]] \
                    [format %.6g [expr {$gm / (2 * acos(-1.0) * $cgg)}]] \
                    [format %.6g [expr {$cgg / $finger_width}]] \
                    [format %.6g [expr {$gds / $id}]] \
                    [format %.6g [expr {$sid / ($four_kt * $gm)}]] \
                    [format %.6g $vdsat]]
                incr index
            }
        }
    }
    return $rows
}

# Turn the raw files of every part into table rows, in the order l, vds, vgs
proc characterise::rows {folder device temp} {
    set grid [grid]
    set vgs_count [llength [dict get $grid vgs]]
    set blocks {}
    foreach vds [parts] {
        lappend blocks [part_rows [part_folder $folder $vds] $device $temp $vds] [expr {[llength $vds] * $vgs_count}]
    }

    # Take each part's block of rows for one l in turn
    set rows {}
    set l_index 0
    foreach l [dict get $grid l] {
        foreach {block size} $blocks {
            lappend rows {*}[lrange $block [expr {$l_index * $size}] [expr {($l_index + 1) * $size - 1}]]
        }
        incr l_index
    }
    return $rows
}

# Characterise one device at one process and temperature and write its table
proc characterise::run {device process temp out work} {
    variable devices
    variable columns
    variable finger_width
    variable frequency
    variable noise_frequency
    if {$device ni $devices} {
        error "unknown device $device, expected one of: $devices"
    }
    if {![string is integer -strict $temp]} {
        error "temperature must be a whole number of degrees: $temp"
    }
    set stem [stem $device $process $temp]
    set folder [file join $work $stem]
    puts "characterise: $stem in $folder"
    file delete -force $folder
    foreach vds [parts] {
        set part [part_folder $folder $vds]
        spice::prepare $part
        foreach driven {gate drain noise} {
            puts "characterise: $stem, VDS [lindex $vds 0] to [lindex $vds end] V, $driven deck"
            spice::run $part [deck $device $process $temp $driven $vds] $driven
        }
    }
    set rows [rows $folder $device $temp]

    file mkdir $out
    set path [file join $out $stem.tsv]

    # Write beside the table and rename, so that a reader never sees half a table
    set channel [open $path.part w]
    puts $channel "# generated by oroma characterise (oroma/lib/characterise.tcl): tclsh oroma/oroma.tcl characterise $device $process $temp"
    puts $channel "# device $device process $process temp $temp wf $finger_width frequency $frequency noise_frequency $noise_frequency points [llength $rows]"
    puts $channel "# units l um, vds V, vgs V, id_w A/um, gm_id 1/V, ft Hz, cgg_w F/um, gds_id 1/V, sid_gm 1 (Sid / 4kTgm at $noise_frequency Hz), vdsat V; pfet voltages and current as magnitudes"
    puts $channel [join $columns \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
    file rename -force $path.part $path
    puts "characterise: wrote [llength $rows] points to $path"
    return $path
}

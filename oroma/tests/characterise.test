# Device tables against second simulations

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {spice limits characterise table} {
    source [file join $root oroma lib $library.tcl]
}
set gmid [file join $root tests cases gmid]
file mkdir [file join $root build tests characterise]
configure -tmpdir [file join $root build tests characterise]

# Run one nfet_01v8 of the table's finger width at one bias and give the raw files, with the drain fed through a load if given
proc single_device {name vgs vds analysis {load {}}} {
    set folder [makeDirectory $name]
    spice::prepare $folder
    set width $characterise::finger_width
    if {$load eq ""} {
        set drain [list "Vd d 0 dc $vds"]
    } else {
        set drain [list "Vd supply 0 dc $vds" "Rload supply d $load noisy=0"]
    }
    set deck [join [list "* one nfet_01v8" \
        ".lib [spice::kit_library] tt" ".temp 27" \
        "Vg g 0 dc $vgs ac 1" {*}$drain \
        "X1 d g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=$width nf=1" \
        ".control" "set filetype=ascii" "op" \
        "let cgg_op = @m.x1.msky130_fd_pr__nfet_01v8\[cgg\]" \
        "let id_op = @m.x1.msky130_fd_pr__nfet_01v8\[id\]" \
        "let gm_op = @m.x1.msky130_fd_pr__nfet_01v8\[gm\]" \
        "let gds_op = @m.x1.msky130_fd_pr__nfet_01v8\[gds\]" \
        "let vdsat_op = @m.x1.msky130_fd_pr__nfet_01v8\[vdsat\]" \
        "print cgg_op id_op gm_op gds_op vdsat_op" \
        $analysis "write ac.raw" ".endc" ".end"] \n]
    set log [spice::run $folder $deck]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach name {cgg_op id_op gm_op gds_op vdsat_op} {
        if {![regexp "\\m$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "$name missing from $log"
        }
        dict set values $name $value
    }
    return [list [spice::read_raw [file join $folder ac.raw]] $values]
}

puts "characterise.test: reading nfet_01v8_tt_27"
set typical [table::read [file join $gmid nfet_01v8_tt_27.tsv]]

test cgg-second-simulation {Cgg of the table equals the gate current of a single device at 100 MHz within 1 %} -body {
    lassign [single_device cgg 0.8 0.5 "ac lin 1 100meg 100meg"] raw values
    set cgg_op [dict get $values cgg_op]
    set current [lindex [spice::column $raw i(vg)] 0]
    set cgg [expr {-[lindex $current 1] / (2 * acos(-1.0) * 1e8)}]
    set table [expr {[table::value $typical cgg_w 0.15 0.5 0.8] * $characterise::finger_width}]
    puts [format "  Cgg %.3f fF from the table, %.3f fF from the gate current, %.3f fF from the operating point" \
        [expr {$table * 1e15}] [expr {$cgg * 1e15}] [expr {$cgg_op * 1e15}]]
    expr {abs($table / $cgg - 1) < 0.01 ? "ok" : "table $table, gate current $cgg"}
} -result ok

test cgg-operating-point-low {the operating-point cgg misses overlap and fringe, at least 25 % below the table} -body {
    lassign [single_device cgg_op 0.8 0.5 "ac lin 1 100meg 100meg"] raw values
    set cgg_op [dict get $values cgg_op]
    set table [expr {[table::value $typical cgg_w 0.15 0.5 0.8] * $characterise::finger_width}]
    expr {$cgg_op < 0.75 * $table ? "ok" : "operating point $cgg_op, table $table"}
} -result ok

test ft-second-simulation {fT of the table is within 10 % of the unity current gain frequency of an .ac sweep} -body {
    lassign [single_device ft 0.8 0.5 "ac dec 100 1g 1t"] raw values
    set frequencies [spice::column $raw frequency]
    set drain [spice::column $raw i(vd)]
    set gate [spice::column $raw i(vg)]

    # Find where |id/ig| falls through one, on a log scale
    set previous {}
    set crossing {}
    foreach frequency $frequencies id $drain ig $gate {
        set gain [expr {hypot([lindex $id 0], [lindex $id 1]) / hypot([lindex $ig 0], [lindex $ig 1])}]
        set point [list [lindex $frequency 0] $gain]
        if {$previous ne {} && [lindex $previous 1] >= 1 && $gain < 1} {
            lassign $previous f1 g1
            lassign $point f2 g2
            set crossing [expr {exp(log($f1) + log($g1) / (log($g1) - log($g2)) * (log($f2) - log($f1)))}]
            break
        }
        set previous $point
    }
    if {$crossing eq {}} {
        error "no unity current gain crossing between 1 GHz and 1 THz"
    }
    set table [table::value $typical ft 0.15 0.5 0.8]
    puts [format "  fT %.2f GHz from the table, %.2f GHz from the .ac sweep" \
        [expr {$table / 1e9}] [expr {$crossing / 1e9}]]
    expr {abs($table / $crossing - 1) < 0.10 ? "ok" : "table $table, sweep $crossing"}
} -result ok

test dc-second-simulation {ID/W, gm/ID and gds/ID of the table agree with the operating point of a single device within 2 %} -body {
    lassign [single_device dc 0.7 0.5 "ac lin 1 1meg 1meg"] raw values
    set width $characterise::finger_width
    set id [dict get $values id_op]
    set pairs [list \
        id_w [expr {$id / $width}] \
        gm_id [expr {[dict get $values gm_op] / $id}] \
        gds_id [expr {[dict get $values gds_op] / $id}]]
    set problems {}
    foreach {column expected} $pairs {
        set value [table::value $typical $column 0.15 0.5 0.7]
        puts [format "  %s %.5g from the table, %.5g from the operating point" $column $value $expected]
        if {abs($value / $expected - 1) > 0.02} {
            lappend problems "$column: $value against $expected"
        }
    }
    set problems
} -result {}

test dc-high-vds {ID/W of the table at VDS 1.5 V equals the operating point of a single device within 0.5 %} -body {
    lassign [single_device dc_high 0.8 1.5 "ac lin 1 1meg 1meg"] raw values
    set expected [expr {[dict get $values id_op] / $characterise::finger_width}]
    set value [table::value $typical id_w 0.15 1.5 0.8]
    puts [format "  id_w at VDS 1.5 V %.5g from the table, %.5g from the operating point" $value $expected]
    expr {abs($value / $expected - 1) < 0.005 ? "ok" : "table $value, operating point $expected"}
} -result ok

test vdsat-second-simulation {vdsat of the table equals the vdsat of a plain operating point of a single device within 0.5 %} -body {
    lassign [single_device vdsat 0.8 0.5 "ac lin 1 1meg 1meg"] raw values
    set second [dict get $values vdsat_op]
    set table [table::value $typical vdsat 0.15 0.5 0.8]
    puts [format "  vdsat %.2f mV from the table, %.2f mV from the operating point, 2 / (gm/ID) %.2f mV" \
        [expr {$table * 1e3}] [expr {$second * 1e3}] [expr {2e3 / [table::value $typical gm_id 0.15 0.5 0.8]}]]
    expr {abs($table / $second - 1) < 0.005 ? "ok" : "table $table, operating point $second"}
} -result ok

test vdsat-range {vdsat of nfet_01v8 at tt and 27 C, L 0.15, VDS 0.5 V and VGS 0.8 V lies between 0.03 and 0.5 V} -body {
    set value [table::value $typical vdsat 0.15 0.5 0.8]
    expr {$value > 0.03 && $value < 0.5 ? "ok" : "vdsat $value"}
} -result ok

# Characterise nfet_01v8 at tt and 27 C once and give the output and run folders
proc regenerated {} {
    global regenerated
    if {![info exists regenerated]} {
        set out [makeDirectory regenerated]
        set work [makeDirectory work]
        puts "  characterise nfet_01v8 tt 27 into $out"
        characterise::run nfet_01v8 tt 27 $out $work
        set regenerated [list $out [file join $work nfet_01v8_tt_27]]
    }
    return $regenerated
}

# Copy the raw files of every part of the regenerated run into a case folder
proc run_copy {name} {
    set folder [makeDirectory $name]
    set run [lindex [regenerated] 1]
    foreach vds [characterise::parts] {
        set part [characterise::part_folder $folder $vds]
        file mkdir $part
        foreach file {gate_op.raw gate_ac.raw drain_ac.raw noise.raw} {
            file copy -force [file join [characterise::part_folder $run $vds] $file] $part
        }
    }
    return $folder
}

# Give the run folder of one part of a case folder
proc part {folder number} {
    return [characterise::part_folder $folder [lindex [characterise::parts] $number]]
}

# Set the value of one variable of a one-point raw file, as re,im in a complex one
proc raw_set {path variable value} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Find the variable, whose value sits that many lines below the Values line
    set position [lsearch -exact [lmap line $lines {lindex [regexp -all -inline {\S+} $line] 1}] $variable]
    set values [lsearch -exact $lines Values:]
    if {$position < 0 || $values < 0} {
        error "$path: $variable or the Values line missing"
    }
    set number [lindex [regexp -all -inline {\S+} [lindex $lines $position]] 0]
    if {$number == 0} {
        error "$path: $variable is the scale, which shares its line with the point number"
    }
    lset lines [expr {$values + 1 + $number}] "\t$value"
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# Copy the raw files of the regenerated run and set the noise density of one device of one part in noise.raw
proc noise_case {name index density {number 0}} {
    puts "  $name: raw files of the regenerated run, device $index of part $number at $density"
    set folder [run_copy $name]
    raw_set [file join [part $folder $number] noise.raw] onoise.m.x$index.msky130_fd_pr__nfet_01v8 $density
    return $folder
}

# Copy the raw files of the regenerated run and set the vdsat of one device in gate_op.raw
proc vdsat_case {name index vdsat} {
    puts "  $name: raw files of the regenerated run, vdsat of device $index at $vdsat"
    set folder [run_copy $name]
    raw_set [file join [part $folder 0] gate_op.raw] "v([characterise::saturation_vector nfet_01v8 $index])" $vdsat
    return $folder
}

# Copy the raw files of the regenerated run and set the operating-point current and the AC gm of one device
proc gm_case {name index id gm} {
    puts "  $name: raw files of the regenerated run, device $index at ID $id A and gm $gm S"
    set folder [run_copy $name]
    raw_set [file join [part $folder 0] gate_op.raw] i(vd$index) [expr {-$id}]
    raw_set [file join [part $folder 0] gate_ac.raw] i(vd$index) "[expr {-$gm}],0"
    return $folder
}

# Give the row index of one bias point of the grid, or with a VDS list the device index in that part's decks
proc grid_index {l vds vgs {vds_values {}}} {
    set grid [characterise::grid]
    if {$vds_values ne ""} {
        dict set grid vds $vds_values
    }
    set vds_count [llength [dict get $grid vds]]
    set vgs_count [llength [dict get $grid vgs]]
    set position [list [lsearch -real [dict get $grid l] $l] [lsearch -real [dict get $grid vds] $vds] \
        [lsearch -real [dict get $grid vgs] $vgs]]
    if {-1 in $position} {
        error "l $l, vds $vds, vgs $vgs is not a grid point"
    }
    lassign $position l_index vds_index vgs_index
    return [expr {($l_index * $vds_count + $vds_index) * $vgs_count + $vgs_index}]
}

test sid-second-simulation {sid_gm of the table equals the drain noise through a 10 ohm load over 4kT gm of the operating point within 3 %} -body {
    set load 10
    lassign [single_device sid 0.8 0.5 "noise v(d) vg lin 1 2g 2g\nsetplot noise1" $load] raw values
    set density [lindex [spice::column $raw onoise_spectrum] 0]
    set sid [expr {$density * $density / ($load * $load)}]
    set gm [dict get $values gm_op]
    set second [expr {$sid / (4 * $characterise::boltzmann * 300.15 * $gm)}]
    set table [table::value $typical sid_gm 0.15 0.5 0.8]
    puts [format "  sid_gm %.4f from the table, %.4f from the load noise (Sid %.4g A^2/Hz, gm %.4g S)" \
        $table $second $sid $gm]
    expr {abs($table / $second - 1) < 0.03 ? "ok" : "table $table, load noise $second"}
} -result ok

test sid-range {sid_gm of nfet_01v8 at tt and 27 C, L 0.15, VDS 0.5 V and VGS 0.8 V lies between 0.5 and 5} -body {
    set value [table::value $typical sid_gm 0.15 0.5 0.8]
    expr {$value > 0.5 && $value < 5 ? "ok" : "sid_gm $value"}
} -result ok

test regenerate-table {characterise remakes nfet_01v8_tt_27 byte for byte} -body {
    set out [lindex [regenerated] 0]
    set channel [open [file join $out nfet_01v8_tt_27.tsv] rb]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $gmid nfet_01v8_tt_27.tsv] rb]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed ? "same" : "differs"}
} -result same

test tables-complete {every table that the limits call for is committed} -body {
    set missing {}
    foreach device $characterise::devices {
        foreach condition [limits::conditions [limits::corners [file join $root signoff lna.limits.toml]]] {
            set stem [characterise::stem $device {*}$condition]
            if {![file exists [file join $gmid $stem.tsv]]} {
                lappend missing $stem
            }
        }
    }
    set missing
} -result {}

test unknown-device {an unknown device fails} -body {
    characterise::run nokit_nfet tt 27 [makeDirectory unknown] [makeDirectory unknown_work]
} -returnCodes error -match glob -result {unknown device nokit_nfet*}

test rows-missing-raw {rows fail when a raw file is missing} -body {
    characterise::rows [makeDirectory empty_run] nfet_01v8 27
} -returnCodes error -match glob -result {raw file missing*}

test rows-missing-noise {rows fail when noise.raw is missing} -body {
    set folder [noise_case missing_noise 0 1e-12]
    file delete [file join [part $folder 0] noise.raw]
    characterise::rows $folder nfet_01v8 27
} -returnCodes error -match glob -result {raw file missing*noise.raw}

test rows-missing-device-noise {rows fail when one device is missing from noise.raw} -body {
    set folder [noise_case missing_device 0 1e-12]
    set path [file join [part $folder 0] noise.raw]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list "\tonoise.m.x7.msky130_fd_pr__nfet_01v8\t" "\tonoise.m.x7.other\t"] $text]
    close $channel
    characterise::rows $folder nfet_01v8 27
} -returnCodes error -match glob -result {*noise.raw: onoise.m.x7.msky130_fd_pr__nfet_01v8 missing}

test rows-wrong-device-noise {rows of an nfet run read as a pfet fail} -body {
    characterise::rows [noise_case wrong_device 0 1e-12] pfet_01v8 27
} -returnCodes error -match glob -result {*noise.raw: onoise.m.x0.msky130_fd_pr__pfet_01v8 missing}

# The first l block of the first part numbers its devices as the table numbers its rows
set index [grid_index 0.15 0.5 0.8]
if {$index != [grid_index 0.15 0.5 0.8 [lindex [characterise::parts] 0]]} {
    error "device and row numbers of l 0.15, vds 0.5, vgs 0.8 differ"
}
foreach {name density} {zero 0.0 negative -3.2e-12 garbled nan} {
    test rows-noise-$name "rows fail on a $name drain noise density" -body {
        characterise::rows [noise_case noise_$name $index $density] nfet_01v8 27
    } -returnCodes error -match glob \
        -result "*point $index (l 0.15, vds 0.5, vgs 0.8) has no finite drain noise ($density)"
}

test rows-noise-small {rows take a small positive drain noise density and give its sid_gm} -body {
    set rows [characterise::rows [noise_case noise_small $index 1e-20] nfet_01v8 27]
    set row [lindex $rows $index]
    set gm [expr {[lindex $row 3] * $characterise::finger_width * [lindex $row 4]}]
    set expected [expr {1e-40 / (4 * $characterise::boltzmann * 300.15 * $gm)}]
    expr {abs([lindex $row 8] / $expected - 1) < 1e-4 ? "ok" : "sid_gm [lindex $row 8], expected $expected"}
} -result ok

test rows-missing-vdsat {rows fail when the vdsat of one device is missing from gate_op.raw} -body {
    puts "  missing_vdsat: raw files of the regenerated run without the vdsat of device 7"
    set folder [run_copy missing_vdsat]
    set path [file join [part $folder 0] gate_op.raw]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list "\tv(@m.x7.msky130_fd_pr__nfet_01v8\[vdsat\])\t" "\tv(@m.x7.other)\t"] $text]
    close $channel
    characterise::rows $folder nfet_01v8 27
} -returnCodes error -match glob -result {*gate_op.raw: v(@m.x7.msky130_fd_pr__nfet_01v8\[vdsat\]) missing}

foreach {name vdsat} {zero 0.0 negative -0.093 nan nan} {
    test rows-vdsat-$name "rows fail on a $name vdsat" -body {
        characterise::rows [vdsat_case vdsat_$name $index $vdsat] nfet_01v8 27
    } -returnCodes error -match glob \
        -result "*point $index (l 0.15, vds 0.5, vgs 0.8) has no positive finite vdsat ($vdsat)"
}

test rows-vdsat-garbled {rows fail on a vdsat that is not a number} -body {
    characterise::rows [vdsat_case vdsat_garbled $index 0.09x] nfet_01v8 27
} -returnCodes error -match glob -result {*gate_op.raw: unparsed value '0.09x'}

test rows-vdsat-small {rows take a small positive vdsat and write it} -body {
    set rows [characterise::rows [vdsat_case vdsat_small $index 1e-6] nfet_01v8 27]
    lindex $rows $index 9
} -result 1e-06

test rows-missing-part {rows fail when the run folder of the second part is missing} -body {
    set folder [run_copy missing_part]
    file delete -force [part $folder 1]
    characterise::rows $folder nfet_01v8 27
} -returnCodes error -match glob -result {raw file missing*vds_1.1_1.8*}

# Take a point of the second part in the second l block, where its device and row numbers differ
set high_row [grid_index 0.18 1.5 0.8]
set high_device [grid_index 0.18 1.5 0.8 [lindex [characterise::parts] 1]]

test rows-second-part-noise {a garbled noise density in the second part names its folder and bias} -body {
    characterise::rows [noise_case second_part_nan $high_device nan 1] nfet_01v8 27
} -returnCodes error -match glob \
    -result "*vds_1.1_1.8: point $high_device (l 0.18, vds 1.5, vgs 0.8) has no finite drain noise (nan)"

test rows-second-part-order {a device of the second part lands in the row of its own bias} -body {
    set rows [characterise::rows [noise_case second_part_small $high_device 1e-20 1] nfet_01v8 27]
    set row [lindex $rows $high_row]
    set gm [expr {[lindex $row 3] * $characterise::finger_width * [lindex $row 4]}]
    set expected [expr {1e-40 / (4 * $characterise::boltzmann * 300.15 * $gm)}]
    list [lrange $row 0 2] [expr {abs([lindex $row 8] / $expected - 1) < 1e-4 ? "ok" : "sid_gm [lindex $row 8], expected $expected"}]
} -result {{0.18 1.5 0.8} ok}

# Put a negative gm just below and just above the leakage bound of 1 pA/um
set width $characterise::finger_width

test rows-gm-negative-leakage {rows take a negative gm at ID/W 0.99 pA/um and give its negative gm/ID} -body {
    set rows [characterise::rows [gm_case gm_leakage $index [expr {0.99e-12 * $width}] -1e-15] nfet_01v8 27]
    set row [lindex $rows $index]
    set expected [expr {-1e-15 / (0.99e-12 * $width)}]
    list [lindex $row 3] [expr {abs([lindex $row 4] / $expected - 1) < 1e-5 ? "ok" : "gm_id [lindex $row 4], expected $expected"}]
} -result {9.9e-13 ok}

test rows-gm-negative-above {rows fail on a negative gm at ID/W 1.01 pA/um} -body {
    characterise::rows [gm_case gm_above $index [expr {1.01e-12 * $width}] -1e-15] nfet_01v8 27
} -returnCodes error -match glob \
    -result "*point $index (l 0.15, vds 0.5, vgs 0.8) has a negative gm (-1e-15 S) at ID/W 1.01e-12 A/um, not below the leakage bound of 1e-12 A/um"

test rows-gm-zero {rows fail on a zero gm, even below the leakage bound} -body {
    characterise::rows [gm_case gm_zero $index [expr {0.5e-12 * $width}] 0.0] nfet_01v8 27
} -returnCodes error -match glob -result "*point $index (l 0.15, vds 0.5, vgs 0.8) has no current, gm, gds or Cgg"

cleanupTests

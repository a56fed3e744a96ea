# ngspice runs

namespace eval spice {}

# Give the folder of the kit's tool set-up
proc spice::kit_tech {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    return [file join $root $pdk libs.tech]
}

# Give the path of the kit's combined model library
proc spice::kit_library {} {
    set library [file join [kit_tech] combined sky130.lib.spice]
    if {![file readable $library]} {
        error "kit model library missing: $library"
    }
    return $library
}

# Make a run folder with the kit's spinit and one ngspice thread
proc spice::prepare {folder} {
    set spinit [file join [kit_tech] ngspice spinit]
    if {![file readable $spinit]} {
        error "kit spinit missing: $spinit"
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open $spinit r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $text
    puts $channel "set num_threads=1"
    close $channel
}

# Give the model lines of one corner of the limits file, with its resistor and capacitor corner
proc spice::corner_models {corner} {
    set combined [file join [kit_tech] combined]
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process corner $process"
    }
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    foreach {kind value} [list res $res cap $cap] {
        if {$value ni {nom low high}} {
            error "unknown $kind corner $value"
        }
    }
    set rescap [expr {$res eq "nom" && $cap eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    if {($res eq "nom") != ($cap eq "nom")} {
        error "resistor and capacitor corners must both be nominal or both not: $res $cap"
    }
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    set files [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
        continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice]
    foreach file $files {
        set path [file join $combined $file]
        if {![file readable $path]} {
            error "kit model file missing: $path"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# Write a deck into the run folder and run ngspice in batch mode there
proc spice::run {folder deck {name run}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    set channel [open [file join $folder $name.sp] w]
    puts $channel $deck
    close $channel

    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    } finally {
        cd $here
    }
    if {$status != 0} {
        error "ngspice failed in $folder ($message), see $log"
    }

    # ngspice can exit 0 after an error that voids the run
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|could not find a valid modelname|singular matrix|timestep too small} $line]} {
            error "ngspice reported an error in $folder: [string trim $line]"
        }
    }
    return $log
}

# Read an ASCII raw file into a dict of plot name, variable names and points
proc spice::read_raw {path} {
    if {![file readable $path]} {
        error "raw file missing: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set plot ""
    set complex 0
    set count -1
    set points -1
    set names {}
    set values_found 0
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^Plotname:\s*(.*)$} $line -> plot]} {
            continue
        }
        if {[regexp {^Flags:\s*(\S+)} $line -> flags]} {
            set complex [expr {$flags eq "complex"}]
            continue
        }
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {$line eq "Variables:"} {
            if {$count < 0} {
                error "$path: variables before their count"
            }
            for {set number 0} {$number < $count} {incr number} {
                set fields [regexp -all -inline {\S+} [lindex $lines $index]]
                incr index
                if {[llength $fields] < 3 || [lindex $fields 0] != $number} {
                    error "$path: unparsed variable line [expr {$index}]"
                }
                lappend names [string tolower [lindex $fields 1]]
            }
            continue
        }
        if {$line eq "Values:"} {
            set values_found 1
            break
        }
    }
    if {!$values_found || $count <= 0 || $points < 0 || [llength $names] != $count} {
        error "$path: no variables or values section"
    }

    # Values come as an index line followed by one line a variable
    set data {}
    set fields {}
    foreach line [lrange $lines $index end] {
        lappend fields {*}[regexp -all -inline {\S+} $line]
    }
    if {[llength $fields] != $points * ($count + 1)} {
        error "$path: [llength $fields] value fields for $points points of $count variables"
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $fields $position] != $point} {
            error "$path: point $point is out of order"
        }
        incr position
        set row {}
        foreach field [lrange $fields $position [expr {$position + $count - 1}]] {
            set parts [split $field ,]
            if {$complex ? [llength $parts] != 2 : [llength $parts] != 1} {
                error "$path: unparsed value '$field'"
            }
            foreach part $parts {
                if {![string is double -strict $part]} {
                    error "$path: unparsed value '$field'"
                }
            }
            lappend row $parts
        }
        incr position $count
        lappend data $row
    }
    return [dict create plot $plot complex $complex names $names points $data]
}

# Give the column of one variable of a raw dict
proc spice::column {raw name} {
    set position [lsearch -exact [dict get $raw names] [string tolower $name]]
    if {$position < 0} {
        error "variable $name missing from the [dict get $raw plot] plot"
    }
    set values {}
    foreach row [dict get $raw points] {
        lappend values [lindex $row $position]
    }
    return $values
}

# Spot noise figure from an ngspice .noise run

namespace eval nf {
    variable boltzmann 1.380649e-23
    variable t0 290.0
}

# Read wrdata columns of frequency and input-referred noise density
proc nf::read_noise {path} {
    if {![file readable $path]} {
        error "noise file missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set points {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$lineno: unparsed line: $line"
        }
        lassign $fields frequency density
        if {![string is double -strict $frequency] || ![string is double -strict $density]} {
            error "$path:$lineno: unparsed line: $line"
        }
        if {$frequency <= 0 || $density < 0 || $density != $density} {
            error "$path:$lineno: impossible point: $line"
        }
        lappend points [list $frequency $density]
    }
    if {[llength $points] == 0} {
        error "$path: no points"
    }
    return $points
}

# Noise figure in dB of one point, the source resistor being noiseless in the run
proc nf::figure_db {density source_ohms} {
    variable boltzmann
    variable t0
    set factor [expr {1.0 + $density * $density / (4.0 * $boltzmann * $t0 * $source_ohms)}]
    return [expr {10.0 * log10($factor)}]
}

# Worst noise figure over the points, with its frequency
proc nf::worst {points source_ohms} {
    set worst_db -inf
    set worst_frequency {}
    foreach point $points {
        lassign $point frequency density
        set value [nf::figure_db $density $source_ohms]
        if {$value > $worst_db} {
            set worst_db $value
            set worst_frequency $frequency
        }
    }
    return [list $worst_db $worst_frequency]
}

# Print the figures of a bench run
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh nf.tcl NOISE_FILE SOURCE_OHMS"
        exit 2
    }
    lassign $argv path source_ohms
    if {[file pathtype $path] eq "relative" && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    if {[catch {nf::worst [nf::read_noise $path] $source_ohms} result]} {
        puts stderr "nf: $result"
        exit 1
    }
    lassign $result worst_db worst_frequency
    puts [format "nf_max_db = %.4f" $worst_db]
    puts [format "nf_worst_hz = %.6e" $worst_frequency]
}

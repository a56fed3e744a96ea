# Corners of the specification

namespace eval limits {}

# Read the [[corner]] tables of a limits file into a list of dicts
proc limits::corners {path} {
    if {![file readable $path]} {
        error "limits file missing: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set inside 0
    set current {}
    set lineno 0
    foreach line $lines {
        incr lineno
        set line [string trim [regsub {\s#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$lineno: unparsed corner line: $line"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            dict set current $key $text
        } elseif {[string is double -strict $value]} {
            dict set current $key $value
        } else {
            error "$path:$lineno: unparsed value of $key: $value"
        }
    }
    if {$inside} {
        lappend corners $current
    }

    foreach corner $corners {
        foreach key {name process temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    if {[llength $corners] == 0} {
        error "$path: no corners"
    }
    return $corners
}

# List the process and temperature pairs to characterise
proc limits::conditions {corners} {
    set temperatures {}
    set conditions {}
    foreach corner $corners {
        set temp [expr {int([dict get $corner temp])}]
        if {$temp ni $temperatures} {
            lappend temperatures $temp
        }
        lappend conditions [list [dict get $corner process] $temp]
    }

    # Typical at every corner temperature, for the crossing runs
    foreach temp $temperatures {
        if {[list tt $temp] ni $conditions} {
            lappend conditions [list tt $temp]
        }
    }
    return $conditions
}

# Read the [[spec]] rows of a limits file into a dict by row name
proc limits::rows {path} {
    if {![file readable $path]} {
        error "limits file missing: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows [dict create]
    set current {}
    set inside 0
    set lineno 0
    foreach line [concat $lines {{[end]}}] {
        incr lineno
        set line [string trim [regsub {\s#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                if {![dict exists $current name]} {
                    error "$path: a spec row has no name"
                }
                if {[dict exists $rows [dict get $current name]]} {
                    error "$path: spec row [dict get $current name] given twice"
                }
                dict set rows [dict get $current name] $current
            }
            set inside [expr {$line eq {[[spec]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$lineno: unparsed spec line: $line"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            dict set current $key $text
        } elseif {[string is double -strict $value] || $value in {true false}} {
            dict set current $key $value
        } elseif {[regexp {^\{.*\}$} $value]} {
            dict set current $key $value
        } else {
            error "$path:$lineno: unparsed value of $key: $value"
        }
    }
    return $rows
}

# Give the min or max bar of one spec row
proc limits::bar {rows name side} {
    if {![dict exists $rows $name]} {
        error "no spec row $name"
    }
    if {$side ni {min max}} {
        error "side must be min or max, not '$side'"
    }
    if {![dict exists $rows $name $side]} {
        error "spec row $name has no $side"
    }
    return [dict get $rows $name $side]
}

# Parameter files

namespace eval params {}

# Convert a SPICE number with an SI suffix to a double
proc params::spice_number {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "not a SPICE number: '$text'"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {double($mantissa) * [dict get $scale $suffix]}]
}

# Read the Tcl parameter file into a dict, in a safe interpreter
proc params::read_tcl {path} {
    if {![file readable $path]} {
        error "parameter file missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set\s+([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)$} $line -> name value]} {
            error "$path:$lineno: unparsed line: $line"
        }
        if {![string is double -strict $value]} {
            error "$path:$lineno: value of $name is not a number: $value"
        }
        if {[dict exists $values $name]} {
            error "$path:$lineno: $name set twice"
        }
        dict set values $name [expr {double($value)}]
    }
    if {[dict size $values] == 0} {
        error "$path: no parameters"
    }
    return $values
}

# Read the .param lines of the SPICE parameter file into a dict
proc params::read_spice {path} {
    if {![file readable $path]} {
        error "parameter file missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path:$lineno: unparsed line: $line"
        }
        set name [string tolower $name]
        if {[catch {params::spice_number $value} number]} {
            error "$path:$lineno: $number"
        }
        if {[dict exists $values $name]} {
            error "$path:$lineno: $name set twice"
        }
        dict set values $name $number
    }
    if {[dict size $values] == 0} {
        error "$path: no parameters"
    }
    return $values
}

# List the names of the Tcl file that the SPICE file lacks or gives otherwise
proc params::compare {tcl_values spice_values} {
    set problems {}
    dict for {name value} $tcl_values {
        set key [string tolower $name]
        if {![dict exists $spice_values $key]} {
            lappend problems "$name: missing from the SPICE file"
            continue
        }
        set other [dict get $spice_values $key]
        set scale [expr {max(abs($value), abs($other), 1e-30)}]
        if {abs($value - $other) > 1e-9 * $scale} {
            lappend problems "$name: $value in Tcl, $other in SPICE"
        }
    }
    return $problems
}

# List the sizes that break the unit structure of the input and cascode rows.
# M0 and MA share one row of m0_wf fingers. MAC shares the cascode row with
# M1, so it has M1's finger width, which need not be m0_wf.
proc params::check_units {values} {
    set problems {}
    set rules {
        m0_nf  {$n_units * $unit_nf}
        ma_nf  {$unit_nf}
        m0_w   {$m0_nf * $m0_wf}
        ma_w   {$ma_nf * $m0_wf}
        mac_nf {double($m1_nf) / $n_units}
        mac_w  {$mac_nf * double($m1_w) / $m1_nf}
    }
    foreach {name formula} $rules {
        if {[catch {params::_evaluate $values $formula} expected]} {
            lappend problems "$name: $expected"
            continue
        }
        if {![dict exists $values $name]} {
            lappend problems "$name: missing"
            continue
        }
        set value [dict get $values $name]
        if {abs($value - $expected) > 1e-9 * max(abs($expected), 1e-30)} {
            lappend problems "$name: $value, expected $formula = $expected"
        }
    }
    return $problems
}

proc params::_evaluate {values formula} {
    dict with values {
        return [expr $formula]
    }
}

# RFOUT operating point agreement

namespace eval rfout_dc {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# run one bench at tt and return what signoff printed
proc rfout_dc::simulate {root bench flags} {
    set command [list signoff sim signoff/lna.toml $bench --corner tt --samples 0 {*}$flags]
    set here [pwd]
    cd $root
    catch {exec {*}$command 2>@1} output
    cd $here
    return $output
}

# pick one figure of one bench from the result lines
proc rfout_dc::read {output bench name} {
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) [^:]+: (.*)$} $line -> lineBench rest]} {
            continue
        }
        if {$lineBench ne $bench} {
            continue
        }
        set value ""
        foreach item [split $rest ,] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $item -> itemName itemValue]
                    && $itemName eq $name} {
                set value [string trim $itemValue]
            }
        }
        lappend found $value
    }

    # A second result line would mean more than one run at tt.
    if {[llength $found] > 1} {
        error "$bench printed [llength $found] result lines at tt"
    }
    return [lindex $found 0]
}

# check every bench gave a number and all agree within tolerance
proc rfout_dc::compare {benches values tolerance} {
    variable number
    if {[llength $benches] < 2} {
        error "need at least two benches to compare"
    }
    set low {}
    set high {}
    foreach bench $benches {
        if {![dict exists $values $bench] || [dict get $values $bench] eq ""} {
            error "no vout_dc from $bench"
        }
        set value [dict get $values $bench]
        if {![regexp $number $value]} {
            error "unparsable vout_dc from $bench: '$value'"
        }
        if {$low eq "" || $value < [lindex $low 1]} {
            set low [list $bench $value]
        }
        if {$high eq "" || $value > [lindex $high 1]} {
            set high [list $bench $value]
        }
    }

    set spread [expr {[lindex $high 1] - [lindex $low 1]}]
    if {$spread > $tolerance} {
        error [format "V(RFOUT) differs by %.3f mV between %s (%s V) and %s (%s V), limit %.3f mV" \
            [expr {$spread * 1e3}] [lindex $low 0] [lindex $low 1] \
            [lindex $high 0] [lindex $high 1] [expr {$tolerance * 1e3}]]
    }
    return $spread
}

# Two-tone IIP3 and 1 dB compression from transient records

namespace eval linearity {
    variable pi 3.141592653589793
    variable floor_margin_db 20.0
    variable tone_match_db 0.1
    variable small_signal_db 0.1
}

# Whether a field is a finite number
proc linearity::finite {field} {
    expr {[string is double -strict $field] && $field == $field && abs($field) != Inf}
}

# Read the settings and the records of a data file
proc linearity::read_records {path} {
    if {![file exists $path]} {
        error "data file missing: $path"
    }
    if {![file readable $path]} {
        error "data file not readable: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "data file empty: $path"
    }

    set settings [dict create]
    set records {}
    set record {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]

        # take the settings, which precede the records
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> name values]} {
            if {[llength $records] > 0 || $record ne ""} {
                error "$path:$lineno: setting after the data: $line"
            }
            set numbers [regexp -all -inline {\S+} $values]
            if {[llength $numbers] == 0} {
                error "$path:$lineno: setting without a value: $line"
            }
            foreach number $numbers {
                if {![linearity::finite $number]} {
                    error "$path:$lineno: unparsed line: $line"
                }
            }
            dict set settings $name $numbers
            continue
        }

        # start a record at each column header
        if {[string tolower [lindex $fields 0]] eq "time"} {
            if {[llength $fields] != 3} {
                error "$path:$lineno: a header needs time, source and output columns: $line"
            }
            if {$record ne ""} {
                lappend records $record
            }
            set record [dict create times {} sources {} outputs {}]
            continue
        }

        if {$record eq ""} {
            error "$path:$lineno: data before a column header: $line"
        }
        if {[llength $fields] != 3} {
            error "$path:$lineno: unparsed line: $line"
        }
        foreach field $fields {
            if {![linearity::finite $field]} {
                error "$path:$lineno: unparsed line: $line"
            }
        }
        lassign $fields time source output
        dict lappend record times $time
        dict lappend record sources $source
        dict lappend record outputs $output
    }
    if {$record ne ""} {
        lappend records $record
    }

    # check the settings and the records
    foreach name {source_ohms tone_hz} {
        if {![dict exists $settings $name]} {
            error "$path: no $name setting"
        }
    }
    if {[llength [dict get $settings source_ohms]] != 1 || [dict get $settings source_ohms] <= 0} {
        error "$path: source_ohms must be one positive number"
    }
    foreach frequency [dict get $settings tone_hz] {
        if {$frequency <= 0} {
            error "$path: tone_hz must be positive"
        }
    }
    if {[llength $records] == 0} {
        error "$path: no records"
    }
    set index 0
    foreach record $records {
        incr index
        if {[llength [dict get $record times]] < 16} {
            error "$path: record $index has fewer than 16 points"
        }
    }
    return [dict create settings $settings records $records]
}

# Bin numbers of the frequencies in a uniform record that spans whole periods of each
proc linearity::bins {record frequencies} {
    set times [dict get $record times]
    set count [llength $times]
    set first [lindex $times 0]
    set span [expr {[lindex $times end] - $first}]
    if {$span <= 0} {
        error "record time does not increase"
    }
    set step [expr {$span / ($count - 1)}]
    for {set index 0} {$index < $count} {incr index} {
        set expected [expr {$first + $index * $step}]
        if {abs([lindex $times $index] - $expected) > 1e-3 * $step} {
            error "record is not on a uniform time grid near t = [lindex $times $index]"
        }
    }
    set result {}
    foreach frequency $frequencies {
        set periods [expr {$frequency * $span}]
        set bin [expr {round($periods)}]
        if {abs($periods - $bin) > 1e-3 || $bin < 1 || 2 * $bin >= $count - 1} {
            error [format "%.6g Hz does not fall on a bin of the %.6g s record" $frequency $span]
        }
        lappend result $bin
    }
    return $result
}

# Amplitude of one bin, the last sample closing the period
proc linearity::amplitude {samples bin} {
    variable pi
    set count [expr {[llength $samples] - 1}]
    set real 0.0
    set imaginary 0.0
    set phase 0
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2.0 * $pi * $phase / $count}]
        set sample [lindex $samples $index]
        set real [expr {$real + $sample * cos($angle)}]
        set imaginary [expr {$imaginary - $sample * sin($angle)}]
        set phase [expr {($phase + $bin) % $count}]
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Decibels of an amplitude, with a zero as minus infinity
proc linearity::db {amplitude} {
    if {$amplitude <= 0} {
        return -Inf
    }
    return [expr {20.0 * log10($amplitude)}]
}

# Available power in dBm of a source tone
proc linearity::available_dbm {amplitude source_ohms} {
    if {$amplitude <= 0} {
        return -Inf
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (8.0 * $source_ohms) / 1e-3)}]
}

# IIP3 of a two-tone record
proc linearity::ip3 {data} {
    variable floor_margin_db
    variable tone_match_db
    set settings [dict get $data settings]
    set records [dict get $data records]
    set tones [lsort -real [dict get $settings tone_hz]]
    if {[llength $tones] != 2} {
        error "a two-tone record needs two tone_hz values"
    }
    if {[llength $records] != 1} {
        error "a two-tone file needs exactly one record, not [llength $records]"
    }
    set record [lindex $records 0]
    set source_ohms [dict get $settings source_ohms]
    lassign $tones low high
    set products [list [expr {2.0 * $low - $high}] [expr {2.0 * $high - $low}]]
    lassign [linearity::bins $record [concat $tones $products]] bin_low bin_high bin_im3_low bin_im3_high
    set spacing [expr {$bin_high - $bin_low}]
    if {$spacing < 2} {
        error "the tones must lie at least two bins apart"
    }

    # measure the tones at the source
    set sources [dict get $record sources]
    set pin_low [linearity::available_dbm [linearity::amplitude $sources $bin_low] $source_ohms]
    set pin_high [linearity::available_dbm [linearity::amplitude $sources $bin_high] $source_ohms]
    if {$pin_low == -Inf || $pin_high == -Inf} {
        error "no source tone on the tone bins"
    }
    if {abs($pin_low - $pin_high) > $tone_match_db} {
        error [format "source tones differ by %.3f dB" [expr {abs($pin_low - $pin_high)}]]
    }
    set pin_dbm [expr {($pin_low + $pin_high) / 2.0}]

    # measure the tones and the IM3 products at the output
    set outputs [dict get $record outputs]
    set fundamental_db [expr {([linearity::db [linearity::amplitude $outputs $bin_low]] \
        + [linearity::db [linearity::amplitude $outputs $bin_high]]) / 2.0}]
    set im3_low_db [linearity::db [linearity::amplitude $outputs $bin_im3_low]]
    set im3_high_db [linearity::db [linearity::amplitude $outputs $bin_im3_high]]
    set im3_db [expr {max($im3_low_db, $im3_high_db)}]
    if {$fundamental_db == -Inf} {
        error "no output tone on the tone bins"
    }

    # Compare the products with the free bins between the mixing products up to fifth order,
    # because a product lost in numerical noise or settling would read as a high IIP3.
    set floor_db -Inf
    for {set bin [expr {$bin_im3_low - $spacing}]} {$bin <= $bin_im3_high + $spacing} {incr bin} {
        if {($bin - $bin_low) % $spacing != 0} {
            set floor_db [expr {max($floor_db, [linearity::db [linearity::amplitude $outputs $bin]])}]
        }
    }
    if {$im3_db == -Inf || $im3_db - $floor_db < $floor_margin_db} {
        error [format "IM3 products at %.1f dB lie within %.0f dB of the record floor at %.1f dB" \
            $im3_db $floor_margin_db $floor_db]
    }

    set iip3_dbm [expr {$pin_dbm + ($fundamental_db - $im3_db) / 2.0}]
    return [dict create iip3_dbm $iip3_dbm pin_tone_dbm $pin_dbm \
        im3_dbc [expr {$im3_db - $fundamental_db}] floor_dbc [expr {$floor_db - $fundamental_db}]]
}

# Input 1 dB compression point of a power sweep
proc linearity::p1db {data} {
    variable small_signal_db
    set settings [dict get $data settings]
    set records [dict get $data records]
    set tones [dict get $settings tone_hz]
    if {[llength $tones] != 1} {
        error "a compression sweep needs one tone_hz value"
    }
    if {[llength $records] < 3} {
        error "a compression sweep needs at least three records, not [llength $records]"
    }
    set source_ohms [dict get $settings source_ohms]

    # measure the gain of every step
    set points {}
    set index 0
    foreach record $records {
        incr index
        set bin [lindex [linearity::bins $record $tones] 0]
        set source [linearity::amplitude [dict get $record sources] $bin]
        set output [linearity::amplitude [dict get $record outputs] $bin]
        if {$source <= 0 || $output <= 0} {
            error "record $index has no tone at [lindex $tones 0] Hz"
        }
        lappend points [list [linearity::available_dbm $source $source_ohms] \
            [expr {[linearity::db $output] - [linearity::db $source]}]]
    }
    set points [lsort -real -index 0 $points]

    # take the least power as small-signal and check the next step against it
    lassign [lindex $points 0] pin_first gain_db
    lassign [lindex $points 1] pin_second gain_second
    if {$pin_second - $pin_first < 1e-3} {
        error [format "two steps share the input power %.3f dBm" $pin_first]
    }
    if {abs($gain_second - $gain_db) > $small_signal_db} {
        error [format "the gain moves by %.3f dB between the two lowest steps, so the sweep does not start small-signal" \
            [expr {$gain_second - $gain_db}]]
    }

    # interpolate the first step that has lost 1 dB
    set target [expr {$gain_db - 1.0}]
    lassign [lindex $points 0] pin_before gain_before
    foreach point [lrange $points 1 end] {
        lassign $point pin gain
        if {$pin - $pin_before < 1e-3} {
            error [format "two steps share the input power %.3f dBm" $pin]
        }
        if {$gain <= $target} {
            set p1db_dbm [expr {$pin_before + ($target - $gain_before) * ($pin - $pin_before) / ($gain - $gain_before)}]
            return [dict create p1db_dbm $p1db_dbm gain_small_db $gain_db]
        }
        set pin_before $pin
        set gain_before $gain
    }
    set least [tcl::mathfunc::min {*}[lmap point $points {lindex $point 1}]]
    error [format "the gain falls by only %.3f dB up to %.2f dBm, no 1 dB compression within the sweep" \
        [expr {$gain_db - $least}] $pin_before]
}

# Print the figures of a bench run
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {ip3 p1db}} {
        puts stderr "usage: tclsh linearity.tcl ip3|p1db DATA_FILE"
        exit 2
    }
    lassign $argv measurement path
    if {[file pathtype $path] eq "relative" && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    if {[catch {linearity::$measurement [linearity::read_records $path]} result]} {
        puts stderr "linearity $measurement: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.4f" $name $value]
    }
}

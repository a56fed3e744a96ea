# Parameter files

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
foreach library {spice limits table params network passives solve noisesim swing study emit trim} {
    source [file join $root oroma lib $library.tcl]
}
source [file join $root benches gate_resistance.tcl]
set work [file join $root build tests emit]
set cases [file join $root tests cases emit]
file mkdir $work

# Read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Numbers

test scaled-hand {SPICE numbers take the customary suffixes} -body {
    lmap value {1.9e9 20.43e-3 1.333e-9 11e-12 100e-15 0.77 135 0} {emit::scaled $value}
} -result {1.9g 20.43m 1.333n 11p 100f 0.77 135 0}

# Trim results

test trim-committed {the committed trim result reads with its capacitors and gate bias} -body {
    set trim [emit::read_trim design/lna_trim.tcl]
    lmap key {cf_side cx_side vg_dect vg_bt} {string is double -strict [dict get $trim $key]}
} -result {1 1 1 1}

test trim-missing {a missing trim result fails} -body {
    emit::read_trim [file join $cases nofile.tcl]
} -returnCodes error -match glob -result {trim result missing*}

test trim-cut {a trim result cut before its gate bias fails} -body {
    emit::read_trim [file join $cases trim_cut.tcl]
} -returnCodes error -match glob -result {*no vg_dect (truncated?)}

test trim-garbled {a garbled trim result fails} -body {
    emit::read_trim [file join $cases trim_garbled.tcl]
} -returnCodes error -match glob -result {*unparsed line: set cf_side 6.1x}

test trim-foreign {a file that oroma trim did not write fails} -body {
    emit::read_trim [file join $root design lna_params.tcl]
} -returnCodes error -match glob -result {*not written by oroma trim}

# Solve results

test result-missing {a missing solve result fails emit} -body {
    emit::main [dict create result [file join $cases nofile.tcl] trim none out $work] test
} -returnCodes error -match glob -result {solve result missing*}

test result-garbled {a garbled solve result fails emit} -body {
    emit::main [dict create result [file join $root tests cases solve garbled_result.tcl] trim none out $work] test
} -returnCodes error -match glob -result {*unparsed line}

test result-short {a solve result whose design lacks a size fails emit} -body {
    emit::values {design {n_units 3} predictions {}} {}
} -returnCodes error -result {the solve result has no unit_nf}

test units-broken {sizes that break the unit structure fail emit} -body {
    set path [file join $work broken.tcl]
    set values [emit::values [dict create design [dict merge [params::read_tcl design/lna_params.tcl] \
        [params::read_spice design/lna_params.spice] {mac_nf 7}] predictions {}] [emit::read_trim design/lna_trim.tcl]]
    params::check_units $values
} -match glob -result {*mac_nf: 7*}

# Regeneration from the committed solve inputs

puts "running oroma solve on the committed inputs, about two minutes"
set solve_status [catch {exec [info nameofexecutable] oroma/oroma.tcl solve --out [file join $work lna.tcl] \
    --work [file join $work solve] --doc "" 2>@1} solve_output]
puts [lindex [split $solve_output \n] end]

test regenerate {emit regenerates the committed parameter files byte for byte from a fresh solve and the committed trim} -body {
    if {$solve_status} {
        error "oroma solve failed: [lindex [split $solve_output \n] end]"
    }
    set result [solve::read_result [file join $work lna.tcl]]
    set values [emit::values $result [emit::read_trim design/lna_trim.tcl]]
    set folder [file join $work params]
    emit::write $values $folder "tclsh oroma/oroma.tcl emit"
    lmap name {lna_params.tcl lna_params.spice} {
        expr {[slurp [file join $folder $name]] eq [slurp [file join $root design $name]]}
    }
} -result {1 1}

# Trim results tied to their solve

# Write a copy of the committed trim result with one value replaced
proc trim_copy {name key value} {
    set text [slurp design/lna_trim.tcl]
    regsub -line "^set $key .*\$" $text "set $key $value" text
    set path [file join $::work $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Emit a fresh solve with a trim result into a folder of its own
proc emit_fresh {name trim} {
    emit::main [dict create result [file join $::work lna.tcl] trim $trim out [file join $::work $name]] test
}

test centre-inside {a trim whose DECT minimum sits 0.29 % above the centre emits} -body {
    set centre [dict get [solve::read_result [file join $work lna.tcl]] design f_dect]
    emit_fresh centre_inside [trim_copy centre_inside f_min_dect [expr {1.0029 * $centre}]]
    file exists [file join $work centre_inside lna_params.tcl]
} -result 1

test centre-past {a trim whose Bluetooth minimum sits 0.31 % below the centre fails} -body {
    set centre [dict get [solve::read_result [file join $work lna.tcl]] design f_bt]
    emit_fresh centre_past [trim_copy centre_past f_min_bt [expr {0.9969 * $centre}]]
} -returnCodes error -match glob -result {the trim result puts the bt minimum at *, -0.31 % from the solve's centre*}

cleanupTests

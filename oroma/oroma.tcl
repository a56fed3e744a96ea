# OROMA command line

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {spice limits characterise mismatch table params network passives solve noisesim swing study check_solver emit trim servo opamp} {
    source [file join $root oroma lib $library.tcl]
}
source [file join $root benches gate_resistance.tcl]

proc usage {} {
    puts stderr "usage: tclsh oroma/oroma.tcl characterise DEVICE PROCESS TEMP ?--out DIR? ?--work DIR?"
    puts stderr "       tclsh oroma/oroma.tcl characterise --list"
    puts stderr "       tclsh oroma/oroma.tcl fit-avt ?--out DIR? ?--work DIR?"
    puts stderr "       tclsh oroma/oroma.tcl solve ?--inputs FILE? ?--out FILE? ?--work DIR? ?--doc FILE?"
    puts stderr "       tclsh oroma/oroma.tcl check-solver ?--result FILE? ?--work DIR?"
    puts stderr "       tclsh oroma/oroma.tcl trim ?--result FILE? ?--out FILE? ?--limit STEPS?"
    puts stderr "       tclsh oroma/oroma.tcl emit ?--result FILE? ?--trim FILE|none? ?--out DIR?"
    puts stderr "       tclsh oroma/oroma.tcl servo ?--result FILE? ?--out FILE? ?--work DIR? ?--doc FILE? ?--params STEM?"
    puts stderr "       tclsh oroma/oroma.tcl check-servo ?--study FILE?"
    exit 2
}

# Split the options from the words
proc options {words defaults} {
    set positional {}
    set values $defaults
    while {[llength $words] > 0} {
        set words [lassign $words word]
        if {[string match --* $word]} {
            set key [string range $word 2 end]
            if {![dict exists $defaults $key]} {
                puts stderr "unknown option $word"
                usage
            }
            if {[llength $words] == 0} {
                puts stderr "option $word needs a value"
                usage
            }
            set words [lassign $words value]
            dict set values $key $value
        } else {
            lappend positional $word
        }
    }
    return [list $positional $values]
}

cd $root
set words [lassign $argv command]
switch -- $command {
    characterise {
        if {$words eq "--list"} {
            set conditions [limits::conditions [limits::corners signoff/lna.limits.toml]]
            foreach device $characterise::devices {
                foreach condition $conditions {
                    puts [characterise::stem $device {*}$condition]
                }
            }
            exit 0
        }
        lassign [options $words {out tests/cases/gmid work build/oroma/characterise}] positional values
        if {[llength $positional] != 3} {
            usage
        }
        if {[catch {characterise::run {*}$positional [dict get $values out] [dict get $values work]} message]} {
            puts stderr "characterise: $message"
            exit 1
        }
    }
    fit-avt {
        lassign [options $words {out tests/cases/mismatch work build/oroma/fit-avt}] positional values
        if {[llength $positional] != 0} {
            usage
        }
        if {[catch {mismatch::run [dict get $values out] [dict get $values work]} message]} {
            puts stderr "fit-avt: $message"
            exit 1
        }
    }
    solve {
        lassign [options $words {inputs oroma/inputs/lna.tcl out build/oroma/solve/lna.tcl work build/oroma/solve doc doc/n_study.md}] \
            positional values
        if {[llength $positional] != 0} {
            usage
        }
        if {[catch {solve::main $values [string trim "tclsh oroma/oroma.tcl solve [join $words]"]} message]} {
            puts stderr "solve: $message"
            exit 1
        }
    }
    check-solver {
        lassign [options $words {result build/oroma/solve/lna.tcl work build/oroma/check_solver}] positional values
        if {[llength $positional] != 0} {
            usage
        }
        if {[catch {checksolver::main $values [string trim "tclsh oroma/oroma.tcl check-solver [join $words]"]} message]} {
            puts stderr "check-solver: $message"
            exit 1
        }
    }
    trim {
        lassign [options $words {result build/oroma/solve/lna.tcl out design/lna_trim.tcl limit 6}] positional values
        if {[llength $positional] != 0} {
            usage
        }
        if {[catch {trim::main $values [string trim "tclsh oroma/oroma.tcl trim [join $words]"]} message]} {
            puts stderr "trim: $message"
            exit 1
        }
    }
    emit {
        lassign [options $words {result build/oroma/solve/lna.tcl trim design/lna_trim.tcl out design}] positional values
        if {[llength $positional] != 0} {
            usage
        }
        if {[catch {emit::main $values [string trim "tclsh oroma/oroma.tcl emit [join $words]"]} message]} {
            puts stderr "emit: $message"
            exit 1
        }
    }
    servo {
        lassign [options $words {result build/oroma/solve/lna.tcl out build/oroma/servo/servo.tcl work build/oroma/servo doc doc/servo_study.md params design/servo_params}] \
            positional values
        if {[llength $positional] != 0} {
            usage
        }
        if {[catch {servo::main $values [string trim "tclsh oroma/oroma.tcl servo [join $words]"]} message]} {
            puts stderr "servo: $message"
            exit 1
        }
    }
    check-servo {
        lassign [options $words {study build/oroma/servo/servo.tcl}] positional values
        if {[llength $positional] != 0} {
            usage
        }
        if {[catch {servo::check_main $values} message]} {
            puts stderr "check-servo: $message"
            exit 1
        }
    }
    default {
        usage
    }
}

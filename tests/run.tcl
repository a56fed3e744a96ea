# Test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Read the listed misses
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set lineno 0
    foreach line [split [read $channel] \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+:\S+)\s+(\S.*)$} $line -> key reason]} {
            close $channel
            error "$path:$lineno: a miss needs FILE:TEST and a reason"
        }
        dict set misses $key $reason
    }
    close $channel
    return $misses
}

set misses [read_misses [file join $root tests misses]]
set files [lsort [concat [glob -nocomplain oroma/tests/*.test] [glob -nocomplain tests/*.test]]]
if {[llength $files] == 0} {
    puts "no test files found"
    exit 1
}

set passed 0
set failed 0
set missed 0
set problems {}
foreach file $files {
    set name [file tail $file]
    puts "running $file"
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total npass nskip nfail]} {
        incr failed
        lappend problems "$file: no tcltest summary (crashed or did not run)"
        continue
    }
    if {$nskip > 0} {
        incr failed
        lappend problems "$file: $nskip skipped tests"
    }
    incr passed $npass
    foreach {all test} [regexp -all -inline {==== (\S+) FAILED} $output] {
        set key $name:$test
        if {[dict exists $misses $key]} {
            incr missed
            puts "listed miss: $key ([dict get $misses $key])"
            dict unset misses $key
        } else {
            incr failed
            lappend problems "$key failed"
        }
    }
}

# A listed miss that passes must leave the list
dict for {key reason} $misses {
    set file [lindex [split $key :] 0]
    if {[lsearch -glob $files */$file] >= 0} {
        incr failed
        lappend problems "$key is listed as a miss but passed; remove it from tests/misses"
    } else {
        incr failed
        lappend problems "$key is listed as a miss but its file does not exist"
    }
}

foreach problem $problems {
    puts "FAIL: $problem"
}
puts "listed misses: $missed"
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]

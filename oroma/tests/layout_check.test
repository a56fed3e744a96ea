# Cases of the layout check

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set work [file join $root build tests layout_check]
set cases [file join $root tests cases layout_check]
file delete -force $work
file mkdir $work

# Write the planted layouts
puts "layout_check: planting layouts in $work"
if {[catch {exec $python tests/cases/layout_check/plant.py $work 2>@1} output]} {
    puts "layout_check: planting failed: $output"
} else {
    puts $output
}

# Run the check and give its exit status, its fault count and the failed items
proc layout_check {args} {
    set command [list $::python oroma/layout_check.py {*}$args]
    puts "layout_check: $command"
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "failed"}]
    }
    puts $output
    set ::output $output
    set faults none
    regexp -line {^faults = (\d+)$} $output -> faults
    set failed [lmap {all item} [regexp -all -line -inline {^FAULT (\S+ \S+(?: \S+)?):} $output] {set item}]
    return [list exit $status faults $faults failed $failed]
}

# Check a planted layout by its own name
proc planted {name args} {
    layout_check --gds [file join $::work $name.gds] --cell $name {*}$args
}

# Planted layouts

test planted-clean-pair {passes: a ringed pair row reading dummy A A B B B B A A dummy} -body {
    planted clean_pair --ring INP --ring INN --abba INN INP
} -result {exit 0 faults 0 failed {}}

test planted-clean-single {passes: a ringed six-finger RFIN device} -body {
    planted clean_single --ring RFIN
} -result {exit 0 faults 0 failed {}}

test planted-no-ring {finds the RFIN device that has no ring} -body {
    planted no_ring --ring RFIN
} -result {exit 0 faults 1 failed {{ring RFIN}}}

# The gap is cut in the tap alone, with the local interconnect and metal 1
# of the ring carried across it, so a ring of metal must not pass
test planted-ring-gap {finds the gap in the tap ring around RFIN} -body {
    planted ring_gap --ring RFIN
} -result {exit 0 faults 1 failed {{ring RFIN}}}

# The unguarded LOAD row lies in line beyond the missing dummy, too far out to stand in for it
test planted-no-dummy {finds the pair row that lacks its right dummy} -body {
    planted no_dummy --ring INP --ring INN --abba INN INP
} -result {exit 0 faults 1 failed {{abba INN INP}}}

test planted-abab {finds the pair row in ABAB order} -body {
    planted abab --ring INP --ring INN --abba INN INP
} -result {exit 0 faults 1 failed {{abba INN INP}}}

# Common-gate pairs share their gate net, so they are found by their sources

test planted-cg-clean {passes: a common-gate pair reading dummy A B B A dummy in an n ring} -body {
    planted cg_clean --ring-source INP --ring-source INN --abba-source INP INN
} -result {exit 0 faults 0 failed {}}

test planted-ring-kinds {names an n ring around the common-gate pair and a p ring around the gate-driven pair} -body {
    planted cg_clean --ring-source INP
    set n_ring [regexp {inside one closed n-tap ring on net VDD} $::output]
    planted clean_pair --ring INP
    list $n_ring [regexp {inside one closed p-tap ring on net VSS} $::output]
} -result {1 1}

test planted-cg-no-ring {finds the common-gate pair that has no ring} -body {
    planted cg_no_ring --ring-source INP --ring-source INN --abba-source INP INN
} -result {exit 0 faults 2 failed {{ring-source INP} {ring-source INN}}}

test planted-cg-abab {finds the common-gate pair row in ABAB order} -body {
    planted cg_abab --ring-source INP --ring-source INN --abba-source INP INN
} -result {exit 0 faults 1 failed {{abba-source INP INN}}}

test planted-cg-no-dummy {finds the common-gate pair row that lacks its right dummy} -body {
    planted cg_no_dummy --ring-source INP --ring-source INN --abba-source INP INN
} -result {exit 0 faults 1 failed {{abba-source INP INN}}}

# The stray device has no label and reaches INP over metal 2 across the ring
test planted-cg-stray {finds the INP device outside the ring of the common-gate pair} -body {
    planted cg_stray --ring-source INP --ring-source INN
} -result {exit 0 faults 1 failed {{ring-source INP}}}

# Runs that cannot decide

test missing-file {a missing GDS stops the check without a fault count} -body {
    set outcome [layout_check --gds [file join $work absent.gds] --cell absent --ring RFIN]
    expr {[dict get $outcome exit] ne "0" && [dict get $outcome faults] eq "none"}
} -result 1

test missing-label {a label that is not in the layout stops the check without a fault count} -body {
    set outcome [planted clean_pair --ring INP --ring VIN]
    expr {[dict get $outcome exit] ne "0" && [dict get $outcome faults] eq "none"}
} -result 1

test gateless-label {a label whose net holds no gate stops the check without a fault count} -body {
    set outcome [planted clean_pair --ring VSS]
    expr {[dict get $outcome exit] ne "0" && [dict get $outcome faults] eq "none"}
} -result 1

test sourceless-label {a label whose net holds no source or drain stops the check without a fault count} -body {
    set outcome [planted cg_clean --ring-source VDD]
    expr {[dict get $outcome exit] ne "0" && [dict get $outcome faults] eq "none"
          && [string match "*no source or drain on the net of VDD*" $::output]}
} -result 1

test sourceless-pair-label {a pair label whose net holds no source or drain stops the check without a fault count} -body {
    set outcome [planted cg_clean --abba-source INP VDD]
    expr {[dict get $outcome exit] ne "0" && [dict get $outcome faults] eq "none"
          && [string match "*no source or drain on the net of VDD*" $::output]}
} -result 1

test missing-source-label {a source label that is not in the layout stops the check without a fault count} -body {
    set outcome [planted cg_clean --ring-source INP --ring-source VIN]
    expr {[dict get $outcome exit] ne "0" && [dict get $outcome faults] eq "none"
          && [string match "*label VIN not found*" $::output]}
} -result 1

# INP holds sources alone, so the gate options cannot find the common-gate pair
test cg-by-gate {a common-gate source label given to --ring stops the check without a fault count} -body {
    set outcome [planted cg_clean --ring INP]
    expr {[dict get $outcome exit] ne "0" && [dict get $outcome faults] eq "none"
          && [string match "*no gates on the net of INP*" $::output]}
} -result 1

# Cross-checks against a netlist

test netlist-match {passes: the netlist holds the 6 um of RFIN gate that is drawn} -body {
    planted clean_single --ring RFIN --netlist [file join $cases clean_single_match.spice]
} -result {exit 0 faults 0 failed {}}

test netlist-short {finds the netlist whose RFIN gate width is 2 % short} -body {
    planted clean_single --ring RFIN --netlist [file join $cases clean_single_short.spice]
} -result {exit 0 faults 1 failed {{netlist RFIN}}}

test netlist-each-ring {checks every ring label and finds the INN width alone short} -body {
    planted clean_pair --ring INP --ring INN --abba INN INP --netlist [file join $cases clean_pair_inn_short.spice]
} -result {exit 0 faults 1 failed {{netlist INN}}}

test netlist-source-match {passes: the netlist holds the 4 um of gate beside INP and beside INN that is drawn} -body {
    planted cg_clean --ring-source INP --ring-source INN --netlist [file join $cases cg_clean_match.spice]
} -result {exit 0 faults 0 failed {}}

test netlist-source-short {finds the netlist whose gate width beside INN is 2.5 % short} -body {
    planted cg_clean --ring-source INP --ring-source INN --netlist [file join $cases cg_clean_inn_short.spice]
} -result {exit 0 faults 1 failed {{netlist-source INN}}}

test netlist-source-none {a netlist with no source or drain on INN stops the check without a fault count} -body {
    set outcome [planted cg_clean --ring-source INN --netlist [file join $cases cg_clean_no_inn.spice]]
    expr {[dict get $outcome exit] ne "0" && [dict get $outcome faults] eq "none"
          && [string match "*no MOS device with a source or drain on INN*" $::output]}
} -result 1

test netlist-missing {a missing netlist stops the check without a fault count} -body {
    set outcome [planted clean_single --ring RFIN --netlist [file join $cases absent.spice]]
    expr {[dict get $outcome exit] ne "0" && [dict get $outcome faults] eq "none"
          && [string match "*no such netlist*" $::output]}
} -result 1

# The continuation line of the second RFIN device has lost its +, so that
# device has no w and must stop the check rather than count as 2 um short
test netlist-garbled {a garbled RFIN device stops the check without a fault count} -body {
    set outcome [planted clean_single --ring RFIN --netlist [file join $cases clean_single_garbled.spice]]
    expr {[dict get $outcome exit] ne "0" && [dict get $outcome faults] eq "none"
          && [string match "*line 4: MOS device without w*" $::output]}
} -result 1

test netlist-no-device {a netlist with no gate on RFIN stops the check without a fault count} -body {
    set outcome [planted clean_single --ring RFIN --netlist [file join $cases clean_single_no_rfin.spice]]
    expr {[dict get $outcome exit] ne "0" && [dict get $outcome faults] eq "none"
          && [string match "*no MOS device with its gate on RFIN*" $::output]}
} -result 1

# Built layouts

test lna-top-ring {passes: M0 in build/gds/lna_top.gds stands in a closed ring} -body {
    layout_check --gds build/gds/lna_top.gds --cell lna_top --ring RFIN
} -result {exit 0 faults 0 failed {}}

# The extracted netlist is written by signoff extract signoff/lna.toml lna_top, which the case runs first
test lna-top-netlist {passes: M0 has the same gate width in the layout and in its extracted netlist} -body {
    exec signoff extract signoff/lna.toml lna_top >@ stdout 2>@ stderr
    layout_check --gds build/gds/lna_top.gds --cell lna_top --ring RFIN --netlist build/extracted/lna_top.spice
} -result {exit 0 faults 0 failed {}}

test servo-opamp-layout {passes: servo_opamp as drawn keeps its input devices in one ring and its input row in ABBA order, and its source widths agree with its extracted netlist} -body {
    exec signoff extract signoff/lna.toml servo_opamp >@ stdout 2>@ stderr
    layout_check --gds build/gds/servo_opamp.gds --cell servo_opamp --ring-source INP --ring-source INN \
        --abba-source INP INN --netlist build/extracted/servo_opamp.spice
} -result {exit 0 faults 0 failed {}}

cleanupTests

# Netlist the schematics

set root [file dirname [file dirname [file normalize [info script]]]]
set cells $argv
if {$cells eq {}} {
  set cells {lna_core lna_band_switch lna_top servo_opamp}
}
set out [file join $root build xschem]
file mkdir $out

# Give xschem a home folder, because it crashes without HOME and can exit 1 without ~/.xschem
if {![info exists env(HOME)] || $env(HOME) eq {}} {
  set env(HOME) [file join $out home]
}
file mkdir [file join $env(HOME) .xschem]

# Read the bypass unit counts
namespace eval sizes [list source [file join $root design lna_params.tcl]]
source [file join $root oroma lib diffusion.tcl]
array set units [list XCCAS $sizes::ccas_n XCVG $sizes::cvg_n XCDD $sizes::cdd_n]

# Read the op-amp unit counts
namespace eval servo [list source [file join $root design servo_params.tcl]]
array set servo_units [list XRBIAS $servo::op_rbias_n XMDP [expr {2 * $servo::op_dummies}] \
  XMDN [expr {2 * $servo::op_dummies}]]

# Remove a bad netlist, so that make builds it again
proc fail {cell message} {
  puts "  FAIL $cell: $message"
  file delete $::netlist
  incr ::failures
}

set failures 0
foreach cell $cells {
  set netlist [file join $out $cell.spice]
  set log [file join $out $cell.log]
  set failures_before $failures
  file delete $netlist
  puts "netlisting $cell"

  # Run xschem in batch, which also exits non-zero on an open net
  set status [catch {
    exec xschem -r -n -s -q -x --rcfile [file join $root xschem xschemrc] \
      --tcl {set undo_type memory} -o $out -N $cell.spice \
      [file join $root xschem $cell.sch] < /dev/null > $log 2>@1
  } message]
  if {$status} {
    fail $cell "xschem failed ($message), see $log"
    continue
  }
  if {![file exists $netlist] || [file size $netlist] == 0} {
    fail $cell "no netlist written"
    continue
  }

  # Collect the device lines of the cell's own subcircuit
  set file [open $netlist]
  set text [read $file]
  close $file
  set inside 0
  set devices {}
  foreach line [split $text \n] {
    if {[regexp -nocase "^\\.subckt $cell " $line]} {
      set inside 1
    } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
      break
    } elseif {$inside && [regexp {^[^*+\s]} $line]} {
      lappend devices $line
    }
  }
  if {!$inside} {
    fail $cell "no .subckt $cell in $netlist"
    continue
  }

  # Reject sizes that tcleval could not resolve
  if {[string first ? $text] >= 0} {
    fail $cell "unresolved size (?) in $netlist"
    continue
  }

  # Require ad, as, pd and ps on every MOS line
  if {[catch {diffusion::check_netlist $netlist} message]} {
    fail $cell $message
    continue
  }

  # Match the drawn bypass units to the counts in lna_params.tcl
  if {$cell eq "lna_top"} {
    foreach prefix [array names units] {
      set drawn [llength [lsearch -all -regexp $devices "^$prefix\\d* "]]
      if {$drawn != $units($prefix)} {
        fail $cell "$drawn $prefix units drawn, lna_params.tcl asks for $units($prefix)"
      }
    }
  }

  # Match the drawn RBIAS units and dummies to servo_params.tcl, because the generator fixes their count
  if {$cell eq "servo_opamp"} {
    foreach prefix [array names servo_units] {
      set drawn [llength [lsearch -all -regexp $devices "^$prefix\\d+ "]]
      if {$drawn != $servo_units($prefix)} {
        fail $cell "$drawn $prefix units drawn, servo_params.tcl asks for $servo_units($prefix)\
          (run tclsh xschem/servo_opamp_sch.tcl)"
      }
    }
  }
  if {$failures == $failures_before} {
    puts "  $netlist: [llength $devices] devices"
  }
}

if {$failures} {
  puts "netlists: $failures failed"
  exit 1
}
puts "netlists: all written"

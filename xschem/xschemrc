# OROMA xschem setup

# Find this folder first, because the kit rc changes [info script] while it runs
set oroma_xschem_dir [file dirname [file normalize [info script]]]

# Stop on a missing kit or size file, because xschem would go on and netlist '?' for every size
proc oroma_source {path} {
  if {[catch {uplevel #0 [list source $path]} message]} {
    puts stderr "xschemrc: $message"
    exit 1
  }
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}

# Load the kit setup and our own cells
oroma_source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$oroma_xschem_dir

# Keep undo in memory and open no waveform port, because parallel batch runs collide on both
set undo_type memory
set bespice_listen_port {}

# Write every cell as its own .subckt with the kit LVS device lines
set lvs_netlist 1

# Load device sizes and the diffusion formula for the tcleval() attributes
oroma_source [file normalize [file join $oroma_xschem_dir .. design lna_params.tcl]]
oroma_source [file normalize [file join $oroma_xschem_dir .. design servo_params.tcl]]
oroma_source [file normalize [file join $oroma_xschem_dir .. oroma lib diffusion.tcl]]

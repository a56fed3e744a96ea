# Layout build

# find the repository from this script, or else from the working directory
set script [info script]
if {$script ne "" && [file exists $script]} {
    set root [file dirname [file dirname [file normalize $script]]]
} else {
    set root [pwd]
}
set gds_dir [file join $root build gds]
file mkdir $gds_dir
foreach cell {lna_core lna_band_switch lna_top servo_opamp} {
    file delete [file join $gds_dir $cell.gds]
}

# Magic writes the RPM layer of a res_high_po only the first time a cell is
# written in a session, so every GDS is written from freshly drawn cells.
proc clear_cells {} {
    cellname create build_scratch
    load build_scratch
    foreach cell [cellname list allcells] {
        if {$cell ni {build_scratch (UNNAMED)}} {
            catch {cellname delete $cell -noprompt}
        }
    }
}

if {[catch {
    crashbackups stop
    foreach {cell params sources} {
        lna_core lna_params {lna_core}
        lna_band_switch lna_params {lna_band_switch}
        lna_top lna_params {lna_core lna_band_switch lna_top}
        servo_opamp servo_params {rows servo_opamp}
    } {
        # draw the cell and what it places
        clear_cells
        source [file join $root design $params.tcl]
        foreach part $sources {
            puts "build: drawing $part"
            source [file join $root layout $part.tcl]
        }

        # write it as the top of its own GDS
        cif ostyle gdsii
        load $cell
        set path [file join $gds_dir $cell.gds]
        gds write $path
        puts "build: wrote $path"
    }
    puts "build: finished"
} problem]} {
    puts stderr "build: failed: $::errorInfo"
    exit 1
}
quit -noprompt

# Drain and source diffusion of the schematic netlists against the extraction

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {spice limits params diffusion noisesim} {
    source [file join $root oroma lib $library.tcl]
}
set cases [file join $root tests cases junctions]
set schematics [file join $root build xschem]
file mkdir [file join $root build tests junctions]
configure -tmpdir [file join $root build tests junctions]

set corners [limits::corners [file join $root signoff lna.limits.toml]]
set typical [lindex $corners [lsearch -index 1 -exact $corners tt]]

# Extract the two cells from the current layout
puts "junctions: signoff extract lna_band_switch lna_core"
set extracted [makeDirectory extracted]
set started [clock milliseconds]
if {[catch {exec signoff extract [file join $root signoff lna.toml] lna_band_switch lna_core \
        --to $extracted 2>@1} message]} {
    puts "junctions: signoff extract failed: $message"
}
puts "junctions: extracted in [expr {[clock milliseconds] - $started}] ms"

# Give the MOS line of one instance of a netlist
proc device_line {path instance} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line "^$instance\\s.*\$" $text]
    if {[llength $found] != 1} {
        error "$path: [llength $found] lines of $instance"
    }
    return [lindex $found 0]
}

# Give the extracted fingers with the given gate as {drain gate source body parameters} by base node
proc fingers {path gate} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8\s+(.*)$} \
                $line -> drain node source body parameters]} {
            continue
        }
        set nodes {}
        foreach name [list $drain $node $source $body] {
            regsub {__.*$} $name {} name
            lappend nodes [string tolower $name]
        }
        if {[lindex $nodes 1] eq $gate} {
            lappend found [list {*}$nodes $parameters]
        }
    }
    if {[llength $found] == 0} {
        error "$path: no fingers with gate $gate"
    }
    return $found
}

# Add up the diffusion of the fingers on each node as {node {area perimeter}}
proc node_sums {fingers} {
    set sums [dict create]
    foreach finger $fingers {
        lassign $finger drain gate source body parameters
        foreach node [list $drain $source] area {ad as} perimeter {pd ps} {
            foreach key [list $area $perimeter] {
                if {![regexp -nocase "(?:^|\\s)$key=(\\S+)" $parameters -> value($key)]} {
                    error "finger without $key: $parameters"
                }
            }
            lassign [expr {[dict exists $sums $node] ? [dict get $sums $node] : {0 0}}] a p
            dict set sums $node [list [expr {$a + $value($area)}] [expr {$p + $value($perimeter)}]]
        }
    }
    return $sums
}

# Give the relative difference of two figures
proc off_by {figure reference} {
    return [expr {abs($figure - $reference) / abs($reference)}]
}

# Formula

test pairs-odd-hand {an odd finger of the input row is an island of its own, as drawn} -body {
    # One pair: drain 2.25 x 0.33 and sources 2 x 2.25 x 0.31; the single: 2.25 x 0.31 on each side
    set geometry [diffusion::geometry pairs 6.75 3 0.15]
    list [dict get $geometry ad] [dict get $geometry as] [dict get $geometry pd] [dict get $geometry ps]
} -result {1.44 2.0925 10.28 15.36}

test unknown-layout {an unknown layout fails} -body {
    diffusion::geometry nokit 108 48 0.15
} -returnCodes error -result {unknown diffusion layout 'nokit', expected one of generator pairs}

test garbled-width {a width that is not a number fails} -body {
    diffusion::value pairs ad 10x8 48 0.15
} -returnCodes error -result {device width must be a number above zero: '10x8'}

# Schematic against extraction

test m0-sums {M0 of the schematic has the extracted diffusion on D0 and RFSRC within 5 %} -body {
    set line [device_line [file join $schematics lna_core.spice] XM0]
    set sums [node_sums [fingers [file join $extracted lna_core.spice] rfin]]
    set close {}
    foreach key {ad pd as ps} node {d0 d0 rfsrc rfsrc} index {0 1 0 1} {
        regexp "\\s$key=(\\S+)" $line -> drawn
        set magic [lindex [dict get $sums $node] $index]
        puts [format "  M0 %s %.4g in the schematic, %.4g extracted on %s" $key $drawn $magic $node]
        lappend close [expr {[off_by $drawn $magic] < 0.05}]
    }
    set close
} -result {1 1 1 1}

# Drive the drain of each MSW version with the gate, source and body at 0 V and read cdd.
# The extracted fingers are joined at their base nodes, leaving out the wiring.
proc msw_cdd {folder corner schematic extracted frequency} {
    set line [device_line $schematic XMSW]
    regexp {\s(sky130_fd_pr__nfet_01v8\s.*)$} $line -> device
    regsub -all {\s(ad|as|pd|ps)=\S+} $device {} bare
    set versions [dict create schematic [list [list d g s b $device]] bare [list [list d g s b $bare]]]
    set magic {}
    foreach finger [fingers $extracted mode] {
        lassign $finger drain gate source body parameters
        set pins {}
        foreach node [list $drain $gate $source $body] {
            if {![dict exists {cxb d mode g rfsrc s vss b} $node]} {
                error "$extracted: MSW finger on an unexpected node $node"
            }
            lappend pins [dict get {cxb d mode g rfsrc s vss b} $node]
        }
        lappend magic [list {*}$pins "sky130_fd_pr__nfet_01v8 $parameters"]
    }
    dict set versions extracted $magic

    set lines [list "* MSW off, schematic against extraction"]
    lappend lines {*}[spice::corner_models $corner] ".temp [dict get $corner temp]"
    set index 0
    dict for {version devices} $versions {
        foreach pin {d g s b} {
            lappend lines "V${pin}_$version ${pin}_$version 0 dc 0 ac [expr {$pin eq "d"}]"
        }
        foreach device $devices {
            lassign $device d g s b text
            lappend lines "X$index ${d}_$version ${g}_$version ${s}_$version ${b}_$version $text"
            incr index
        }
    }
    lappend lines ".control" "set filetype=ascii" "ac lin 1 $frequency $frequency" "write cdd.raw" ".endc" ".end"
    spice::prepare $folder
    spice::run $folder [join $lines \n] cdd

    set raw [spice::read_raw [file join $folder cdd.raw]]
    set omega [expr {2 * acos(-1.0) * $frequency}]
    set result [dict create]
    foreach version [dict keys $versions] {
        dict set result $version [expr {-[lindex [spice::column $raw i(vd_$version)] 0 1] / $omega}]
    }
    return $result
}

test msw-cdd {the off MSW of the schematic has the extracted cdd within 10 %, and without ad misses it} -body {
    puts "junctions: MSW cdd at tt, 2.4 GHz"
    set cdd [msw_cdd [makeDirectory msw] $typical [file join $schematics lna_band_switch.spice] \
        [file join $extracted lna_band_switch.spice] 2.4e9]
    puts [format "  cdd %.2f fF schematic, %.2f fF extracted, %.2f fF without ad, as, pd and ps" \
        [expr {[dict get $cdd schematic] * 1e15}] [expr {[dict get $cdd extracted] * 1e15}] \
        [expr {[dict get $cdd bare] * 1e15}]]
    list [expr {[off_by [dict get $cdd schematic] [dict get $cdd extracted]] < 0.1}] \
        [expr {[off_by [dict get $cdd bare] [dict get $cdd extracted]] < 0.1}]
} -result {1 0}

# Netlist check

test netlists-complete {every MOS line of the schematic netlists gives ad, as, pd and ps} -body {
    lmap cell {lna_core lna_band_switch lna_top} {
        diffusion::check_netlist [file join $schematics $cell.spice]
    }
} -result {4 1 5}

test planted-no-ad {a MOS line without ad fails} -body {
    diffusion::check_netlist [file join $cases no_ad.spice]
} -returnCodes error -match glob -result {*no_ad.spice:3: XM0 has no ad}

test planted-zero-ad {ad=0 fails and ad=0.001 on a continuation line passes} -body {
    set zero [catch {diffusion::check_netlist [file join $cases zero_ad.spice]} message]
    list $zero [file tail $message] [diffusion::check_netlist [file join $cases continued.spice]]
} -result {1 {zero_ad.spice:3: XM0 has ad=0, not a number above zero} 1}

test planted-garbled-ad {a garbled ad fails} -body {
    diffusion::check_netlist [file join $cases garbled_ad.spice]
} -returnCodes error -match glob -result {*XM0 has ad=17.8x, not a number above zero}

test planted-no-mos {a netlist without MOS lines fails} -body {
    diffusion::check_netlist [file join $cases no_mos.spice]
} -returnCodes error -match glob -result {*no_mos.spice: no MOS lines found}

test missing-netlist {a missing netlist fails} -body {
    diffusion::check_netlist [file join $cases nofile.spice]
} -returnCodes error -match glob -result {netlist missing: *nofile.spice}

# Overridden copies

test override-m0-width {an M0 width override recomputes its diffusion in the noisesim copy} -body {
    # At 96 um the fingers are 2.0 um: 24 drains of 2.0 x 0.33 and 48 sources of 2.0 x 0.31
    set folder [makeDirectory override]
    noisesim::deck $folder $typical dect {m0_w 96}
    set copy [file join $folder lna_top.spice]
    set m0 [device_line $copy XM0]
    set ma [device_line $copy XMA]
    set found {}
    foreach key {W ad as pd ps} {
        regexp "\\s$key=(\\S+)" $m0 -> value
        lappend found $value
    }
    # MA keeps its 8 drains of 2.25 x 0.33
    regexp {\sad=(\S+)} $ma -> value
    lappend found $value
} -result {96 15.84 29.76 111.84 221.76 5.94}

test override-switch-fingers {an MSW finger override recomputes its diffusion and a CF override leaves it} -body {
    set folder [makeDirectory override_switch]
    noisesim::deck $folder $typical bt {msw_nf 12 cf_w 5.1}
    set line [device_line [file join $folder lna_top.spice] XMSW]
    regexp {\snf=(\S+)} $line -> fingers
    regexp {\sad=(\S+)} $line -> ad
    regexp {\sas=(\S+)} $line -> as
    # The 96 um switch in 12 fingers has 6 drains of 8 x 0.33
    list $fingers $ad $as [dict get [diffusion::geometry generator 96 12 0.15] as]
} -result {12 15.84 18.16 18.16}

cleanupTests

# Noise breakdown of the schematic

namespace eval noisesim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable netlist [file join $root build xschem lna_top.spice]

    # The schematics that lna_top holds, whose sizes the parameter file design/lna_params.tcl gives;
    # servo_opamp takes its sizes from design/servo_params.tcl and is not placed in lna_top yet
    variable cells {lna_core lna_band_switch lna_top}
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable source_ohms 50.0
    variable tolerance 0.005
    variable m0 m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8
    variable groups {
        m0   {^m\.xdut\.xcore\.xm0\.}
        m1   {^m\.xdut\.xcore\.xm1\.}
        ma   {^m\.xdut\.xcore\.xma\.}
        mac  {^m\.xdut\.xcore\.xmac\.}
        rd   {^r\.xdut\.xcore\.xrd\.}
        rb   {^r\.xdut\.xcore\.xrb\.}
        msw  {^m\.xdut\.xsw\.xmsw\.}
        rp   {^r\.xdut\.xsw\.xrp\.}
        rcas {^r\.xdut\.xrc[tb]\.}
        lg   {^rlg$}
        ls   {^rls$}
        cin  {^rcin$}
    }
}
source [file join $noisesim::root oroma lib spice.tcl]
source [file join $noisesim::root oroma lib params.tcl]
source [file join $noisesim::root oroma lib diffusion.tcl]

# Read a whole file
proc noisesim::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Map each size parameter of the schematics to the netlist lines it sets
proc noisesim::size_map {} {
    variable root
    variable cells
    set map [dict create]
    foreach path [lmap cell $cells {file join $root xschem $cell.sch}] {
        set cell [file rootname [file tail $path]]
        set text [read_text $path]
        foreach {all properties} [regexp -all -inline {\nC \{[^\}]*\}[^\{\n]*\{([^\}]*)\}} $text] {
            if {![regexp {(?:^|\s)name=(\S+)} $properties -> instance]} {
                continue
            }
            foreach {all key name} [regexp -all -inline {(\w+)=tcleval\(\$(\w+)\)} $properties] {
                dict lappend map [string tolower $name] [list $cell $instance $key]
            }
        }
    }
    if {[dict size $map] == 0} {
        error "no tcleval sizes found in [file join $root xschem]"
    }
    return $map
}

# Map each MOS instance of the schematics to the diffusion layout that its ad attribute names
proc noisesim::layout_map {} {
    variable root
    variable cells
    set map [dict create]
    foreach path [lmap cell $cells {file join $root xschem $cell.sch}] {
        set cell [string tolower [file rootname [file tail $path]]]
        set text [read_text $path]
        foreach {all properties} [regexp -all -inline {\nC \{[^\}]*\}[^\{\n]*\{([^\}]*)\}} $text] {
            if {[regexp {(?:^|\s)name=(\S+)} $properties -> instance]
                    && [regexp {(?:^|\s)ad="?tcleval\(\[diffusion::value\s+(\w+)\s} $properties -> layout]} {
                dict set map [list $cell [string tolower x$instance]] $layout
            }
        }
    }
    return $map
}

# Give the parameter names that the bench network and the mode lines read
proc noisesim::bench_names {} {
    variable root
    set text [read_text [file join $root benches lna_network.spice]]
    set names {f_dect f_bt vg_dect vg_bt}
    foreach {all expression} [regexp -all -inline {\{([^\}]*)\}} $text] {
        foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression] {
            lappend names [string tolower $word]
        }
    }
    return [lsort -unique $names]
}

# Copy the parameter file with the overrides on their own lines
proc noisesim::write_params {source target overrides} {
    if {![file readable $source]} {
        error "parameter file missing: $source"
    }
    set lines [split [read_text $source] \n]
    dict for {name value} $overrides {
        if {[catch {params::spice_number $value} message]} {
            error "override $name: $message"
        }
        set found 0
        set index 0
        foreach line $lines {
            if {[regexp -nocase {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*\S+\s*$} $line -> key] \
                    && [string equal -nocase $key $name]} {
                lset lines $index ".param $key = $value"
                incr found
            }
            incr index
        }
        if {$found == 0} {
            error "unknown parameter $name: no .param line in $source"
        }
    }
    set channel [open $target w]
    puts $channel "* Written by oroma/lib/noisesim.tcl from [file tail $source]"
    puts -nonewline $channel [join $lines \n]
    close $channel
    return [params::read_spice $target]
}

# Set the overridden sizes in a copy of the netlist, after checking the others against the parameters
proc noisesim::write_netlist {source target values overrides} {
    set lines [split [read_text $source] \n]

    # Index the device lines by cell and instance
    set where [dict create]
    set cell ""
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            set cell [string tolower $cell]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp {^(\S+)} $line -> instance]} {
            dict lappend where [list $cell [string tolower $instance]] $index
        }
        incr index
    }

    set changed 0
    set resized [dict create]
    dict for {name places} [size_map] {
        if {![dict exists $values $name]} {
            error "schematic size $name missing from the parameter file"
        }
        set expected [dict get $values $name]
        foreach place $places {
            lassign $place cell instance key
            set address [list [string tolower $cell] [string tolower x$instance]]
            if {![dict exists $where $address] || [llength [dict get $where $address]] != 1} {
                error "$source: no single line of X$instance in $cell; run make netlists"
            }
            set index [dict get $where $address]
            set line [lindex $lines $index]
            if {![regexp -nocase "\\s$key=(\\S+)" $line -> drawn]} {
                error "$source: X$instance of $cell has no $key"
            }
            if {[dict exists $overrides $name]} {
                regsub -nocase "(\\s)$key=\\S+" $line "\\1$key=[format %.12g $expected]" line
                lset lines $index $line
                incr changed
                if {[string tolower $key] in {w l nf} && [regexp -nocase {\ssky130_fd_pr__[np]fet\w*\s} $line]} {
                    dict set resized $address $index
                }
            } elseif {[catch {params::spice_number $drawn} number]
                    || abs($number - $expected) > 1e-9 * max(abs($expected), 1e-30)} {
                error "$source: X$instance $key=$drawn, but $name is $expected in the parameter file; run make netlists"
            }
        }
    }
    if {$changed == 0} {
        return $source
    }

    # Recompute ad, as, pd and ps of every resized device, or its junctions stay at the old size
    if {[dict size $resized]} {
        set layouts [layout_map]
    }
    dict for {address index} $resized {
        set instance [string toupper [lindex $address 1]]
        if {![dict exists $layouts $address]} {
            error "no diffusion layout for $instance of [lindex $address 0] in the schematics"
        }
        set line [lindex $lines $index]
        set size {}
        foreach key {w nf l} {
            if {![regexp -nocase "\\s$key=(\\S+)" $line -> drawn] || [catch {params::spice_number $drawn} number]} {
                error "$source: $instance has no usable $key"
            }
            lappend size $number
        }
        lassign $size width fingers length
        if {abs($fingers - round($fingers)) > 1e-9} {
            error "$instance nf=$fingers is not a whole number"
        }
        set geometry [diffusion::geometry [dict get $layouts $address] $width [expr {int(round($fingers))}] $length]
        foreach key $diffusion::keys {
            if {![regsub -nocase "(\\s)$key=\\S+" $line "\\1$key=[dict get $geometry $key]" line]} {
                error "$source: $instance has no $key; run make netlists"
            }
        }
        lset lines $index $line
    }

    set channel [open $target w]
    puts $channel "* Written by oroma/lib/noisesim.tcl from $source with sizes set"
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $target
}

# Write the parameter and netlist copies into the folder and give the deck
proc noisesim::deck {folder corner mode overrides {frequency {}} {summary 1}} {
    variable root
    variable netlist
    variable m0
    if {$mode ni {dect bt}} {
        error "unknown mode $mode: use dect or bt"
    }
    foreach key {name process temp vdd} {
        if {![dict exists $corner $key]} {
            error "corner has no $key: $corner"
        }
    }
    if {![file readable $netlist]} {
        error "schematic netlist missing: $netlist; run make netlists"
    }

    # Refuse a name that reaches neither the netlist nor the bench
    set map [size_map]
    set known [bench_names]
    set normal [dict create]
    dict for {name value} $overrides {
        set name [string tolower $name]
        dict set normal $name $value
    }
    set values [write_params [file join $root design lna_params.spice] \
        [file join $folder lna_params.spice] $normal]
    dict for {name value} $normal {
        if {![dict exists $map $name] && $name ni $known} {
            error "override $name reaches neither the schematic netlist nor the bench network"
        }
    }
    set included [write_netlist $netlist [file join $folder lna_top.spice] $values $normal]
    if {$included ne $netlist} {
        set included lna_top.spice
    }

    if {$frequency eq ""} {
        set frequency [dict get $values f_$mode]
    }
    if {[catch {params::spice_number $frequency} hertz] || $hertz <= 0} {
        error "bad frequency: $frequency"
    }
    set point [format %.10g $hertz]

    set lines [list "* lna_top noise at $point Hz, $mode mode, corner [dict get $corner name]"]
    lappend lines {*}[spice::corner_models $corner]
    lappend lines ".temp [dict get $corner temp]" ".param vdd = [dict get $corner vdd]" \
        ".include $included" ".include lna_params.spice"
    if {$mode eq "dect"} {
        lappend lines ".param fc = {f_dect}" ".param vmode = {vdd}" ".param vgate = {vg_dect}"
    } else {
        lappend lines ".param fc = {f_bt}" ".param vmode = 0" ".param vgate = {vg_bt}"
    }
    lappend lines ".include [file join $root benches lna_network.spice]" \
        "Vsrc SRC 0 dc 0 ac 1" "Rsrc SRC PIN 50 noisy=0"

    # Write the operating point, the gain and the noise at one point
    lappend lines ".control" "set filetype=ascii" "op" \
        "write op.raw v(rfout) i(vdd) @$m0\[gm\] @$m0\[id\]" \
        "ac lin 1 $point $point" "write ac.raw v(rfout) v(pin)"
    if {$summary} {
        lappend lines "noise v(rfout) vsrc lin 1 $point $point 1" "setplot noise1" "write noise.raw"
    } else {
        lappend lines "noise v(rfout) vsrc lin 1 $point $point" "setplot noise1" \
            "wrdata noise.txt inoise_spectrum"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Read a one-point noise raw file into a dict of densities
proc noisesim::read_noise {path} {
    set raw [spice::read_raw $path]
    if {[dict get $raw plot] ne "Noise Spectral Density Curves"} {
        error "$path: no noise plot (plot is '[dict get $raw plot]')"
    }
    if {[llength [dict get $raw points]] != 1} {
        error "$path: [llength [dict get $raw points]] noise points, one expected"
    }
    set densities [dict create]
    foreach name [dict get $raw names] value [lindex [dict get $raw points] 0] {
        if {!($value == $value) || abs($value) == Inf || $value < 0} {
            error "$path: $name is $value, not a density"
        }
        dict set densities $name $value
    }
    foreach name {frequency inoise_spectrum onoise_spectrum} {
        if {![dict exists $densities $name]} {
            error "$path: $name missing"
        }
    }
    return $densities
}

# Split the densities into device totals and their parts, and give each its noise factor share
proc noisesim::breakdown {densities} {
    variable boltzmann
    variable t0
    variable source_ohms
    variable tolerance
    variable groups
    variable m0

    set inoise [dict get $densities inoise_spectrum]
    set onoise [dict get $densities onoise_spectrum]
    if {$inoise <= 0 || $onoise <= 0} {
        error "zero noise: inoise $inoise, onoise $onoise"
    }
    set factor [expr {1.0 + $inoise * $inoise / (4.0 * $boltzmann * $t0 * $source_ohms)}]
    set transfer [expr {$onoise / $inoise}]
    set source_density [expr {4.0 * $boltzmann * $t0 * $source_ohms * $transfer * $transfer}]

    # Take as a part any entry that is another entry plus one more word
    set totals [dict create]
    set parts [dict create]
    dict for {name value} $densities {
        if {![regexp {^onoise[._](.+)$} $name -> element] || $name eq "onoise_spectrum"} {
            continue
        }
        set whole ""
        foreach separator {. _} {
            set cut [string last $separator $name]
            if {$cut > 0 && [dict exists $densities [string range $name 0 [expr {$cut - 1}]]]} {
                set whole [string range $name 0 [expr {$cut - 1}]]
                set part [string range $name [expr {$cut + 1}] end]
                break
            }
        }
        if {$whole eq ""} {
            dict set totals $element [expr {$value * $value / $source_density}]
        } else {
            regexp {^onoise[._](.+)$} $whole -> owner
            dict set parts $owner $part [expr {$value * $value / $source_density}]
        }
    }
    if {[dict size $totals] == 0} {
        error "no device entries in the noise plot; the summary points were off"
    }

    # Group the devices
    set terms [dict create]
    foreach group [concat [dict keys $groups] other] {
        dict set terms $group 0.0
    }
    set found [dict create]
    set others {}
    dict for {element share} $totals {
        set home other
        dict for {group pattern} $groups {
            if {[regexp $pattern $element]} {
                set home $group
                dict set found $group 1
                break
            }
        }
        if {$home eq "other" && $share > 0} {
            lappend others $element
        }
        dict set terms $home [expr {[dict get $terms $home] + $share}]
    }
    foreach group [dict keys $groups] {
        if {![dict exists $found $group]} {
            error "no onoise entry for group $group"
        }
    }
    if {![dict exists $parts $m0]} {
        error "no onoise parts for $m0"
    }

    set sum 1.0
    foreach share [dict values $terms] {
        set sum [expr {$sum + $share}]
    }
    if {abs($sum - $factor) > $tolerance * $factor} {
        error [format "1 + sum of the terms is %.6g, the noise factor is %.6g" $sum $factor]
    }
    return [dict create frequency [dict get $densities frequency] \
        nf_db [expr {10.0 * log10($factor)}] factor $factor \
        inoise $inoise onoise $onoise source_density $source_density \
        terms $terms devices $totals m0_parts [dict get $parts $m0] other_devices $others]
}

# Run the deck and give the noise factor, its terms and the operating point
proc noisesim::run {folder corner mode overrides {frequency {}}} {
    variable m0
    spice::prepare $folder
    spice::run $folder [deck $folder $corner $mode $overrides $frequency 1] noise
    set result [breakdown [read_noise [file join $folder noise.raw]]]

    set ac [spice::read_raw [file join $folder ac.raw]]
    lassign [lindex [spice::column $ac v(rfout)] 0] out_re out_im
    lassign [lindex [spice::column $ac v(pin)] 0] in_re in_im
    set magnitude_in [expr {hypot($in_re, $in_im)}]
    if {$magnitude_in == 0} {
        error "zero signal at PIN in [file join $folder ac.raw]"
    }
    dict set result gain_db [expr {20.0 * log10(hypot($out_re, $out_im) / $magnitude_in)}]

    set op [spice::read_raw [file join $folder op.raw]]
    dict set result vout_dc [lindex [spice::column $op v(rfout)] 0]
    dict set result idd [expr {-[lindex [spice::column $op i(vdd)] 0]}]
    dict set result m0_gm [lindex [spice::column $op @$m0\[gm\]] 0]
    dict set result m0_id [lindex [spice::column $op @$m0\[id\]] 0]
    return $result
}

# Give only the noise figure in dB
proc noisesim::nf_db {folder corner mode overrides} {
    return [dict get [run $folder $corner $mode $overrides] nf_db]
}

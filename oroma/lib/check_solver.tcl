# Solver predictions against ngspice

namespace eval checksolver {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable bar 0.15
    variable low 0.8
    variable high 1.25
    variable points 451
    variable gm_hertz 100e6
    variable figures {gm zin_re resonance}
    variable modes {dect bt}
    variable deck_names {cblock_out}
    variable tables {}
}

# Give a finite number or fail with the name of the figure
proc checksolver::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# Load the nfet tables of the limits file's corners once
proc checksolver::tables {} {
    variable root
    variable tables
    if {[dict size $tables] == 0} {
        set corners [limits::corners [file join $root signoff lna.limits.toml]]
        set tables [solve::tables [file join $root tests cases gmid] $corners]
    }
    return $tables
}

# Give the values of a design that the schematic netlist, the bench network or the check's decks read
proc checksolver::design_values {path design} {
    variable root
    variable deck_names
    if {[catch {solve::schematic_overrides $design} values]} {
        error "$path: the design gives no sizing for the schematic ($values)"
    }

    # Take the bench parts from the design too, or the deck keeps the committed ones
    set read [concat [dict keys [noisesim::size_map]] [noisesim::bench_names] $deck_names]
    foreach name [dict keys [params::read_spice [file join $root design lna_params.spice]]] {
        if {$name in {vg_dect vg_bt} || $name ni $read || [dict exists $values $name]} {
            continue
        }
        if {![dict exists $design $name]} {
            error "$path: the design gives no $name for the schematic or the bench"
        }
        dict set values $name [dict get $design $name]
    }
    dict for {name value} $values {
        number $value "$path: design $name"
    }
    return $values
}

# Check the figures of one mode's prediction that the comparison needs
proc checksolver::prediction_figures {prediction path label} {
    set figures [dict create]
    foreach key {gm zin_re resonance centre vg} {
        if {![dict exists $prediction $key]} {
            error "$path: the $label prediction has no $key"
        }
        set value [number [dict get $prediction $key] "$path: $label $key"]
        if {$key in {gm resonance centre} && $value <= 0} {
            error "$path: $label $key is $value, not above zero"
        }
        dict set figures $key $value
    }
    return $figures
}

# Read a solve result and check what the comparison needs of it
proc checksolver::load_result {path} {
    variable modes
    set result [solve::read_result $path]
    set design [dict get $result design]
    set overrides [design_values $path $design]

    # Check the result's own predictions, which hold the layout extras
    set predictions [dict create]
    foreach mode $modes {
        if {![dict exists $result predictions $mode]} {
            error "$path: no $mode predictions"
        }
        dict set predictions $mode [prediction_figures [dict get $result predictions $mode] $path $mode]
    }
    if {![dict exists $result kit]} {
        error "$path: no kit figures, which the model needs to predict the schematic; run make solve"
    }
    set extras [dict create extra_gs 0.0 extra_cxb 0.0]
    foreach name [dict keys $extras] {
        if {[dict exists $design $name]} {
            dict set extras $name [number [dict get $design $name] "$path: design $name"]
        }
    }
    return [dict create path $path design $design overrides $overrides predictions $predictions \
        kit [dict get $result kit] extras $extras]
}

# Predict a loaded result on the schematic, with the layout extras at zero since the schematic has none
proc checksolver::schematic_predictions {loaded} {
    variable modes
    set path [dict get $loaded path]
    set bare [dict replace [dict get $loaded design] extra_gs 0.0 extra_cxb 0.0]
    set predictions [dict create]
    foreach mode $modes {
        if {[catch {solve::predict $bare [tables] [dict get $loaded kit] $mode} prediction]} {
            error "$path: the model cannot predict the schematic in $mode mode: $prediction"
        }
        dict set predictions $mode [prediction_figures $prediction $path "schematic $mode"]
    }
    return $predictions
}

# Give the overrides of one mode: the design's values, the predicted VG and the mode centre
proc checksolver::mode_overrides {loaded mode} {
    set overrides [dict get $loaded overrides]
    dict set overrides vg_$mode [format %.6f [dict get $loaded predictions $mode vg]]
    dict set overrides f_$mode [format %.10g [dict get $loaded predictions $mode centre]]
    return $overrides
}

# Write the parameter and netlist copies into the run folder and give the netlist to include
proc checksolver::write_inputs {folder overrides} {
    variable root
    variable deck_names
    set netlist $noisesim::netlist
    if {![file readable $netlist]} {
        error "schematic netlist missing: $netlist; run make netlists"
    }
    set normal [dict create]
    dict for {name value} $overrides {
        dict set normal [string tolower $name] $value
    }
    set values [noisesim::write_params [file join $root design lna_params.spice] \
        [file join $folder lna_params.spice] $normal]

    # Refuse a name that reaches neither the netlist nor the bench
    set map [noisesim::size_map]
    set known [concat [noisesim::bench_names] $deck_names]
    dict for {name value} $normal {
        if {![dict exists $map $name] && $name ni $known} {
            error "override $name reaches neither the schematic netlist nor the bench network"
        }
    }
    set included [noisesim::write_netlist $netlist [file join $folder lna_top.spice] $values $normal]
    if {$included ne $netlist} {
        set included lna_top.spice
    }
    return $included
}

# Give the deck lines of the schematic in one mode, up to the bench network
proc checksolver::header {folder corner mode overrides title} {
    variable root
    if {$mode ni {dect bt}} {
        error "unknown mode $mode: use dect or bt"
    }
    foreach key {name process temp vdd} {
        if {![dict exists $corner $key]} {
            error "corner has no $key: $corner"
        }
    }
    set included [write_inputs $folder $overrides]
    set lines [list "* $title, $mode mode, corner [dict get $corner name]"]
    lappend lines {*}[spice::corner_models $corner]
    lappend lines ".temp [dict get $corner temp]" ".param vdd = [dict get $corner vdd]" \
        ".include $included" ".include lna_params.spice"
    if {$mode eq "dect"} {
        lappend lines ".param fc = {f_dect}" ".param vmode = {vdd}" ".param vgate = {vg_dect}"
    } else {
        lappend lines ".param fc = {f_bt}" ".param vmode = 0" ".param vgate = {vg_bt}"
    }
    lappend lines ".include [file join $root benches lna_network.spice]"
    return $lines
}

# Give the source and control lines that sweep the impedance at node PIN around a centre
proc checksolver::sweep_lines {centre} {
    variable low
    variable high
    variable points
    if {[catch {number $centre centre} hertz] || $hertz <= 0} {
        error "bad centre frequency: $centre"
    }
    set start [format %.10g [expr {$low * $hertz}]]
    set stop [format %.10g [expr {$high * $hertz}]]
    return [list "* drive PIN with 1 V and no source resistance" "Vin PIN 0 dc 0 ac 1" \
        ".control" "set filetype=ascii" "ac lin $points $start $stop" "write zin.raw v(pin) i(vin)" \
        ".endc" ".end"]
}

# Give the deck of the input impedance at PIN, swept by .ac or at the centre by .sp
proc checksolver::zin_deck {folder corner mode overrides centre {analysis ac}} {
    set lines [header $folder $corner $mode $overrides "lna_top input impedance at PIN"]
    if {$analysis eq "ac"} {
        lappend lines {*}[sweep_lines $centre]
    } elseif {$analysis eq "sp"} {
        set point [format %.10g [number $centre centre]]

        # Give ngspice its second port on a node of its own, since .sp refuses a single port
        lappend lines "Vp1 PIN 0 dc 0 ac 1 portnum 1 z0 50" "Vp2 SPARE 0 dc 0 ac 0 portnum 2 z0 50" \
            ".control" "set filetype=ascii" "sp lin 1 $point $point" "write sp.raw s_1_1" ".endc" ".end"
    } else {
        error "unknown analysis $analysis: use ac or sp"
    }
    return [join $lines \n]
}

# Give the deck of the bench gm, with RFOUT shorted at AC as in benches/gm_dect.sp
proc checksolver::gm_deck {folder corner mode overrides} {
    variable gm_hertz
    set lines [header $folder $corner $mode $overrides "lna_top bench gm"]
    lappend lines "Vsrc SRC 0 dc 0 ac 1" "Rsrc SRC PIN 50" "Cshort RFOUT SHORT {cblock_out}" "Vshort SHORT 0 0" \
        ".control" "set filetype=ascii" "ac lin 1 $gm_hertz $gm_hertz" "write gm.raw i(vshort) v(rfin) v(rfsrc)" \
        ".endc" ".end"
    return [join $lines \n]
}

# Give the impedance rows {frequency re im} of a swept raw file
proc checksolver::impedance {path} {
    set raw [spice::read_raw $path]
    if {![dict get $raw complex]} {
        error "$path: no complex AC plot"
    }
    set rows {}
    foreach frequency [spice::column $raw frequency] voltage [spice::column $raw v(pin)] \
            current [spice::column $raw i(vin)] {
        lassign $voltage v_re v_im
        lassign $current i_re i_im
        foreach value [concat $frequency $voltage $current] {
            number $value "$path: impedance point"
        }

        # Take the current into PIN, which flows out of the source's positive node
        set i_re [expr {-$i_re}]
        set i_im [expr {-$i_im}]
        set magnitude [expr {$i_re * $i_re + $i_im * $i_im}]
        if {$magnitude == 0} {
            error "$path: no current into PIN at [lindex $frequency 0] Hz"
        }
        lappend rows [list [lindex $frequency 0] \
            [expr {($v_re * $i_re + $v_im * $i_im) / $magnitude}] \
            [expr {($v_im * $i_re - $v_re * $i_im) / $magnitude}]]
    }
    return $rows
}

# Read Re and Im of the impedance at the centre and the rising zero crossing of Im nearest the centre
proc checksolver::read_impedance {rows centre} {
    if {[llength $rows] < 2} {
        error "[llength $rows] impedance points, a sweep needs two or more"
    }
    set previous ""
    foreach row $rows {
        lassign $row frequency re im
        foreach value $row {
            number $value "impedance point at $frequency Hz"
        }
        if {$previous ne "" && $frequency <= [lindex $previous 0]} {
            error "the sweep frequencies do not rise at $frequency Hz"
        }
        set previous $row
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$centre < $first || $centre > $last} {
        error [format "the centre %.6g Hz lies outside the sweep from %.6g to %.6g Hz" $centre $first $last]
    }

    # Interpolate Re and Im at the centre
    set crossings {}
    set falling 0
    for {set index 0} {$index < [llength $rows] - 1} {incr index} {
        lassign [lindex $rows $index] f0 re0 im0
        lassign [lindex $rows $index+1] f1 re1 im1
        if {$centre >= $f0 && $centre <= $f1 && ![info exists zin_re]} {
            set share [expr {($centre - $f0) / ($f1 - $f0)}]
            set zin_re [expr {$re0 + $share * ($re1 - $re0)}]
            set zin_im [expr {$im0 + $share * ($im1 - $im0)}]
        }
        if {$im0 < 0 && $im1 >= 0} {
            lappend crossings [expr {$f0 + ($f1 - $f0) * $im0 / ($im0 - $im1)}]
        } elseif {$im0 >= 0 && $im1 < 0} {
            incr falling
        }
    }

    # Take the rising crossing nearest the centre. A falling one is a parallel resonance, which
    # the solver's bisection does not find
    if {[llength $crossings] == 0 && $falling > 0} {
        error [format "Im(Zin) crosses zero only falling between %.6g and %.6g Hz, with no series resonance" \
            $first $last]
    }
    if {[llength $crossings] == 0} {
        error [format "Im(Zin) does not cross zero between %.6g and %.6g Hz" $first $last]
    }
    set resonance [lindex $crossings 0]
    foreach crossing $crossings {
        if {abs($crossing - $centre) < abs($resonance - $centre)} {
            set resonance $crossing
        }
    }
    return [dict create zin_re $zin_re zin_im $zin_im resonance $resonance crossings $crossings]
}

# Give the bench gm of a gm raw file
proc checksolver::read_gm {path} {
    set raw [spice::read_raw $path]
    if {![dict get $raw complex] || [llength [dict get $raw points]] != 1} {
        error "$path: one complex AC point expected"
    }
    set point {}
    foreach name {i(vshort) v(rfin) v(rfsrc)} {
        foreach value [lindex [spice::column $raw $name] 0] {
            lappend point [number $value "$path: $name"]
        }
    }
    lassign $point i_re i_im gate_re gate_im source_re source_im
    set drive [expr {hypot($gate_re - $source_re, $gate_im - $source_im)}]
    if {$drive == 0} {
        error "$path: no gate-source voltage"
    }
    set gm [expr {hypot($i_re, $i_im) / $drive}]
    if {!($gm > 0)} {
        error "$path: bench gm is $gm"
    }
    return $gm
}

# Run both decks of one mode and give the ngspice figures
proc checksolver::measure {folder corner mode overrides centre} {
    set zin_folder [file join $folder ${mode}_zin]
    spice::prepare $zin_folder
    spice::run $zin_folder [zin_deck $zin_folder $corner $mode $overrides $centre] zin
    set reading [read_impedance [impedance [file join $zin_folder zin.raw]] $centre]

    set gm_folder [file join $folder ${mode}_gm]
    spice::prepare $gm_folder
    spice::run $gm_folder [gm_deck $gm_folder $corner $mode $overrides] gm
    dict set reading gm [read_gm [file join $gm_folder gm.raw]]
    return $reading
}

# Give a row of prediction, ngspice figure and relative difference for every mode and figure
proc checksolver::compare {predictions measured} {
    variable modes
    variable figures
    set rows {}
    foreach mode $modes {
        foreach figure $figures {
            foreach {side source} [list prediction $predictions ngspice $measured] {
                if {![dict exists $source $mode $figure]} {
                    error "no $side of $figure in $mode mode"
                }
                set $side [number [dict get $source $mode $figure] "$side of $figure in $mode mode"]
            }
            if {$ngspice == 0} {
                error "the ngspice $figure in $mode mode is zero"
            }
            lappend rows [dict create mode $mode figure $figure prediction $prediction ngspice $ngspice \
                difference [expr {($prediction - $ngspice) / $ngspice}]]
        }
    }
    return $rows
}

# List the rows more than the bar away, largest difference first
proc checksolver::misses {rows bar} {
    set keyed {}
    foreach row $rows {
        set size [expr {abs([dict get $row difference])}]
        if {$size > $bar} {
            lappend keyed [list $size $row]
        }
    }
    return [lmap entry [lsort -real -decreasing -index 0 $keyed] {lindex $entry 1}]
}

# Format a figure in its unit
proc checksolver::shown {figure value} {
    switch -- $figure {
        gm {return [format "%.3f mS" [expr {$value * 1e3}]]}
        zin_re {return [format "%.2f ohm" $value]}
        resonance {return [format "%.4f GHz" [expr {$value / 1e9}]]}
    }
    error "unknown figure $figure"
}

# Print the misses and the table of all figures
proc checksolver::report {rows misses bar} {
    puts [format "check-solver: %d of %d predictions more than %g %% from ngspice" [llength $misses] \
        [llength $rows] [expr {$bar * 100}]]
    foreach row $misses {
        dict with row {
            puts [format "check-solver: miss %-4s %-9s prediction %s, ngspice %s, %+.1f %%" $mode $figure \
                [shown $figure $prediction] [shown $figure $ngspice] [expr {$difference * 100}]]
        }
    }
    puts [format "check-solver: %-4s %-9s %14s %14s %10s" mode figure prediction ngspice difference]
    foreach row $rows {
        dict with row {
            puts [format "check-solver: %-4s %-9s %14s %14s %+9.1f%%" $mode $figure \
                [shown $figure $prediction] [shown $figure $ngspice] [expr {$difference * 100}]]
        }
    }
}

# Write the figures and the misses beside their generator line
proc checksolver::write {path command entries} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel "# generated by oroma check-solver (oroma/lib/check_solver.tcl): $command"
    foreach {key value} $entries {
        puts $channel [list $key $value]
    }
    close $channel
    file rename -force $path.part $path
}

# Run the sizing of a result on the schematic at tt and compare it with the predictions
proc checksolver::main {options command} {
    variable root
    variable modes
    variable bar
    set started [clock milliseconds]
    set path [dict get $options result]
    set work [dict get $options work]
    set loaded [load_result $path]

    # Compare the schematic with the model of the schematic, and apply that model's VG
    puts [format "check-solver: predicting the schematic without the extras, %.1f fF gate-source and %.1f fF at CX" \
        [expr {[dict get $loaded extras extra_gs] * 1e15}] [expr {[dict get $loaded extras extra_cxb] * 1e15}]]
    dict set loaded predictions [schematic_predictions $loaded]

    set corners [limits::corners [file join $root signoff lna.limits.toml]]
    set position [lsearch -exact -index 1 $corners tt]
    if {$position < 0} {
        error "the limits file has no tt corner"
    }
    set corner [lindex $corners $position]

    # Measure each mode at the predicted VG
    set measured [dict create]
    foreach mode $modes {
        set prediction [dict get $loaded predictions $mode]
        puts [format "check-solver: %s mode at tt, VG %.4f V, centre %.4f GHz" $mode [dict get $prediction vg] \
            [expr {[dict get $prediction centre] / 1e9}]]
        dict set measured $mode [measure $work $corner $mode [mode_overrides $loaded $mode] \
            [dict get $prediction centre]]
    }

    set rows [compare [dict get $loaded predictions] $measured]
    set misses [misses $rows $bar]
    report $rows $misses $bar
    set target [file join $work misses.tcl]
    write $target $command [list result $path corner tt bar $bar figures $rows misses $misses]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "check-solver: wrote $target in $seconds s"
    return [dict create rows $rows misses $misses measured $measured seconds $seconds]
}

# Saturation margins under a large signal

namespace eval swing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable netlist [file join $root build xschem lna_top.spice]
    variable settle 5e-9
    variable periods 4
    variable points_per_period 64
    variable least_points_per_period 40
    variable map_tolerance 0.01
    variable source_ohms 50
    variable devices {
        m0 {instance xm0 drain xdut.xcore.d0 source rfsrc}
        m1 {instance xm1 drain rfout source xdut.xcore.d0}
        ma {instance xma drain xdut.xcore.da source rfsrc}
        mac {instance xmac drain repl source xdut.xcore.da}
    }
    variable modes {
        dect {frequency f_dect vmode {{vdd}} gate vg_dect}
        bt {frequency f_bt vmode 0 gate vg_bt}
    }
    variable number {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1}
}
source [file join $swing::root oroma lib noisesim.tcl]

# Give the value of a number with a spice scale suffix
proc swing::spice_number {text} {
    variable number
    variable scales
    if {![regexp -nocase $number $text -> mantissa - - suffix]} {
        error "'$text' is not a number"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Give the value on the .param line of one name in a parameter text
proc swing::parameter {text name} {
    set found [regexp -all -inline -nocase -line "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "parameter $name needs one .param line with a plain value, found [expr {[llength $found] / 2}]"
    }
    return [spice_number [lindex $found 1]]
}

# Whether a field is a finite number
proc swing::finite {field} {
    expr {[string is double -strict $field] && $field == $field && abs($field) != Inf}
}

# Give the raw-file name of one device quantity
proc swing::vector {device quantity} {
    variable devices
    set instance [dict get $devices $device instance]
    return "v(@m.xdut.xcore.$instance.msky130_fd_pr__nfet_01v8\[$quantity\])"
}

# Give the least value of a list and the label at its place, the first one on a tie
proc swing::least {labels values} {
    if {[llength $values] == 0} {
        error "no values to pick the least from"
    }
    if {[llength $labels] != [llength $values]} {
        error "[llength $labels] labels for [llength $values] values"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $best]} {
            set best $index
        }
    }
    return [list [lindex $values $best] [lindex $labels $best]]
}

# Give the device with the least margin under the swing and that margin
proc swing::worst {result} {
    variable devices
    set names {}
    set margins {}
    foreach device [dict keys $devices] {
        if {![dict exists $result $device min_margin]} {
            error "result has no min_margin of $device"
        }
        lappend names $device
        lappend margins [dict get $result $device min_margin]
    }
    lassign [least $names $margins] margin device
    return [list $device $margin]
}

# Copy the parameter file into the run folder with some values replaced
proc swing::parameters {folder overrides} {
    variable root
    variable number
    set source [file join $root design lna_params.spice]
    if {![file readable $source]} {
        error "parameter file missing: $source"
    }
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel

    dict for {name value} $overrides {
        if {![regexp {^\w+$} $name]} {
            error "unknown parameter '$name'"
        }
        if {![regexp -nocase $number $value]} {
            error "override $name = '$value' is not a number"
        }
        set found [lsearch -all -regexp -nocase $lines "^\\s*\\.param\\s+$name\\s*="]
        if {[llength $found] == 0} {
            error "unknown parameter $name: no .param line in $source"
        }
        if {[llength $found] > 1} {
            error "parameter $name has [llength $found] .param lines in $source"
        }
        set index [lindex $found 0]
        lset lines $index ".param $name = $value"
    }

    set path [file join $folder lna_params.spice]
    set channel [open $path w]
    puts $channel "* written by oroma/lib/swing.tcl from design/lna_params.spice, overrides: [expr {[dict size $overrides] ? $overrides : {none}}]"
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# Whether a deck text uses a parameter outside its own .param line
proc swing::uses {text name} {
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "*" || [regexp -nocase "^\\.param\\s+$name\\s*=" $line]} {
            continue
        }
        regsub {[$;].*$} $line "" line
        if {[regexp -nocase "\\m$name\\M" $line]} {
            return 1
        }
    }
    return 0
}

# Read a text file whole
proc swing::slurp {path what} {
    if {![file readable $path]} {
        error "$what missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write the one-tone deck of one corner, mode and power
proc swing::deck {folder corner mode power_dbm overrides} {
    variable root
    variable netlist
    variable modes
    variable devices
    variable settle
    variable periods
    variable points_per_period
    variable source_ohms

    # check the arguments
    if {![dict exists $modes $mode]} {
        error "unknown mode '$mode', give dect or bt"
    }
    foreach key {name vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner has no $key: $corner"
        }
    }
    foreach key {vdd temp} {
        if {![finite [dict get $corner $key]]} {
            error "corner $key '[dict get $corner $key]' is not a number"
        }
    }
    if {![finite $power_dbm]} {
        error "power '$power_dbm' is not a number of dBm"
    }
    set parameters [parameters $folder $overrides]
    set parameters_text [slurp $parameters "parameter copy"]
    slurp $netlist "schematic netlist (make netlists)"

    # Put overridden device sizes into a copy of the netlist, as the noise breakdown does
    set sizes [dict filter $overrides script {name value} {dict exists [noisesim::size_map] [string tolower $name]}]
    set used_netlist [noisesim::write_netlist $netlist [file join $folder lna_top.spice] \
        [params::read_spice $parameters] $sizes]
    set netlist_text [slurp $used_netlist "schematic netlist copy"]
    if {![regexp -nocase -line {^\.subckt\s+lna_top\s} $netlist_text]} {
        error "no .subckt lna_top in $used_netlist"
    }
    set network [file join $root benches lna_network.spice]
    set network_text [slurp $network "bench network"]

    # The available power of the 50 ohm source is A^2 / (8 R), as in the p1db benches.
    set amplitude [expr {sqrt(8.0 * $source_ohms * 1e-3 * 10.0 ** ($power_dbm / 10.0))}]
    set setting [dict get $modes $mode]
    set tone_hz [parameter $parameters_text [dict get $setting frequency]]
    if {$tone_hz <= 0} {
        error "tone frequency $tone_hz Hz is not positive"
    }

    # Give the step and the stop time as numbers, because ngspice prints a
    # .csparam value with six digits and would stop the run short of the window.
    set step [expr {1.0 / ($points_per_period * $tone_hz)}]
    set stop [expr {$settle + $periods / $tone_hz}]

    # write the corner, the block and the bench network
    set lines [list "* swing of lna_top, $mode mode, [dict get $corner name] at [dict get $corner vdd] V and [dict get $corner temp] C, $power_dbm dBm"]
    lappend lines {*}[spice::corner_models $corner]
    lappend lines ".temp [dict get $corner temp]" ".param vdd = [dict get $corner vdd]" \
        ".include $used_netlist" ".include $parameters"
    set mode_lines [list "" "* set the mode and the tone" \
        ".param fc = {[dict get $setting frequency]}" ".param vmode = [dict get $setting vmode]" \
        ".param vgate = {[dict get $setting gate]}" ".param rsource = $source_ohms" \
        ".csparam ftone = {fc}"]
    lappend lines {*}$mode_lines ".include $network" "" \
        "* drive the input network with one tone from the 50 ohm source" \
        [format "Vtone SRC 0 dc 0 sin(0 %.9g {fc})" $amplitude] "Rsrc SRC PIN {rsource}"

    # refuse an override that no line of the deck reads
    set used [join [list $netlist_text $network_text $parameters_text [join $mode_lines \n]] \n]
    dict for {name value} $overrides {
        if {![dict exists $sizes $name] && ![uses $used $name]} {
            error "override $name is read by no line of the $mode deck, and the schematic netlist holds every device size as a number"
        }
    }

    # save the node voltages and the model's vds and vdsat of each device
    set saves {v(rfout)}
    dict for {device pins} $devices {
        foreach pin {drain source} {
            set node "v([dict get $pins $pin])"
            if {$node ni $saves} {
                lappend saves $node
            }
        }
        lappend saves [string range [vector $device vds] 2 end-1] [string range [vector $device vdsat] 2 end-1]
    }

    lappend lines "" ".control" "set filetype=ascii" "save [join $saves]" \
        "echo \"tone_hz = \$&ftone\" > tone.txt" \
        "op" "write op.raw" \
        [format "tran %.15g %.15g %.15g %.15g" $step $stop $settle $step] "write tran.raw" ".endc" ".end"
    return [list [join $lines \n] $tone_hz $stop]
}

# Check the tone frequency the deck wrote against the one it was given
proc swing::tone {folder tone_hz} {
    set path [file join $folder tone.txt]
    set text [slurp $path "tone file"]
    if {![regexp {^tone_hz = (\S+)\s*$} $text -> written] || ![finite $written]} {
        error "$path: unparsed tone frequency: [string trim $text]"
    }
    if {abs($written - $tone_hz) > 1e-5 * $tone_hz} {
        error "$path: ngspice ran the tone at $written Hz, not at $tone_hz Hz"
    }
}

# Give one column of a raw file, every value a finite number
proc swing::numbers {raw path name} {
    if {[catch {spice::column $raw $name} values]} {
        error "$path: $values"
    }
    set index 0
    foreach value $values {
        if {![finite $value]} {
            error "$path: $name has the non-number '$value' at point $index"
        }
        incr index
    }
    return $values
}

# Measure the margins of an operating point and a transient window
proc swing::measure {op_path tran_path tone_hz start stop} {
    variable devices
    variable map_tolerance
    variable least_points_per_period

    # read both runs
    set op [spice::read_raw $op_path]
    set tran [spice::read_raw $tran_path]
    if {[dict get $op plot] ne "Operating Point"} {
        error "$op_path: plot '[dict get $op plot]' is not an operating point"
    }
    if {[dict get $tran plot] ne "Transient Analysis"} {
        error "$tran_path: plot '[dict get $tran plot]' is not a transient"
    }
    if {[llength [dict get $op points]] != 1} {
        error "$op_path: [llength [dict get $op points]] points where the operating point has one"
    }

    # pick the points of the window
    set times [numbers $tran $tran_path time]
    set slack [expr {1e-6 / $tone_hz}]
    set step_limit [expr {1.0 / ($least_points_per_period * $tone_hz) + $slack}]
    if {[llength $times] == 0 || [lindex $times end] < $stop - $slack} {
        error [format "%s: the transient ends at %.6g s, before the window ends at %.6g s" \
            $tran_path [lindex $times end] $stop]
    }
    set window {}
    set previous $start
    set index 0
    foreach time $times {
        if {$time >= $start - $slack && $time <= $stop + $slack} {
            if {$time <= $previous && [llength $window] > 0} {
                error [format "%s: time does not increase at %.6g s" $tran_path $time]
            }
            if {$time - $previous > $step_limit} {
                error [format "%s: a step of %.4g s at %.6g s is longer than 1/%d of the tone period" \
                    $tran_path [expr {$time - $previous}] $time $least_points_per_period]
            }
            lappend window $index
            set previous $time
        }
        incr index
    }
    if {[llength $window] == 0} {
        error [format "%s: no point between %.6g and %.6g s" $tran_path $start $stop]
    }
    set window_times [lmap index $window {lindex $times $index}]
    if {$stop - [lindex $window_times end] > $step_limit} {
        error [format "%s: the last point of the window lies at %.6g s, short of %.6g s" \
            $tran_path [lindex $window_times end] $stop]
    }

    # take the output swing
    set result [dict create]
    set outputs [numbers $tran $tran_path v(rfout)]
    set outputs [lmap index $window {lindex $outputs $index}]
    dict set result rfout_swing [expr {[tcl::mathfunc::max {*}$outputs] - [tcl::mathfunc::min {*}$outputs]}]

    dict for {device pins} $devices {
        set drain "v([dict get $pins drain])"
        set source "v([dict get $pins source])"

        # Take VDS at the terminals, as the device tables do. The model's own vds leaves out the
        # drop on its internal source and drain resistance and reads a few mV lower.
        set vds [expr {[numbers $op $op_path $drain] - [numbers $op $op_path $source]}]
        set model_vds [numbers $op $op_path [vector $device vds]]
        set vdsat [numbers $op $op_path [vector $device vdsat]]
        if {abs($vds - $model_vds) > $map_tolerance} {
            error [format "%s: %s has %.4f V between %s and %s but a model vds of %.4f V, so the node map does not fit the netlist" \
                $op_path $device $vds $drain $source $model_vds]
        }
        dict set result $device dc_margin [expr {$vds - $vdsat}]

        # find the least margin in the window
        set drains [numbers $tran $tran_path $drain]
        set sources [numbers $tran $tran_path $source]
        set saturations [numbers $tran $tran_path [vector $device vdsat]]
        set margins [lmap index $window {
            expr {[lindex $drains $index] - [lindex $sources $index] - [lindex $saturations $index]}
        }]
        lassign [least $window_times $margins] margin time
        dict set result $device min_margin $margin
        dict set result $device time $time
    }
    return $result
}

# Run the one-tone transient and give the margins of M0, M1, MA and MAC
proc swing::run {folder corner mode power_dbm overrides} {
    variable settle

    # Name the folder in full, because the deck includes files from it and runs inside it
    set folder [file normalize $folder]
    spice::prepare $folder
    lassign [deck $folder $corner $mode $power_dbm $overrides] deck tone_hz stop
    spice::run $folder $deck swing
    tone $folder $tone_hz

    # measure and label the run
    set result [measure [file join $folder op.raw] [file join $folder tran.raw] $tone_hz $settle $stop]
    dict set result corner $corner
    dict set result mode $mode
    dict set result power_dbm $power_dbm
    dict set result tone_hz $tone_hz
    dict set result folder $folder
    return $result
}

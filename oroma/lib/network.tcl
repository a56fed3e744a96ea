# Small-signal networks

namespace eval network {
    variable boltzmann 1.380649e-23
}

# Start an empty network at one angular frequency
proc network::new {omega} {
    if {![string is double -strict $omega] || $omega <= 0} {
        error "angular frequency must be positive, not '$omega'"
    }
    return [dict create omega $omega nodes {} elements {}]
}

# Note the nodes of an element, ground being 0
proc network::_nodes {netVar args} {
    upvar 1 $netVar net
    foreach node $args {
        if {$node ne "0" && $node ni [dict get $net nodes]} {
            dict lappend net nodes $node
        }
    }
}

# Add a complex admittance between two nodes
proc network::admittance {netVar name a b re im} {
    upvar 1 $netVar net
    foreach value [list $re $im] {
        if {![string is double -strict $value] || $value != $value} {
            error "$name: admittance is not a number: $re $im"
        }
    }
    _nodes net $a $b
    dict lappend net elements [list Y $name $a $b $re $im]
}

# Add a noise current source between two nodes, in A^2/Hz, under a group name
proc network::noise {netVar name group a b density} {
    upvar 1 $netVar net
    if {![string is double -strict $density] || !($density >= 0)} {
        error "$name: noise density must be zero or more, not '$density'"
    }
    _nodes net $a $b
    dict lappend net elements [list N $name $a $b $density $group]
}

# Add a resistor, with its thermal noise at a temperature in kelvin (0 for none)
proc network::resistor {netVar name group a b ohms kelvin} {
    upvar 1 $netVar net
    variable boltzmann
    if {![string is double -strict $ohms] || !($ohms > 0)} {
        error "$name: resistance must be positive, not '$ohms'"
    }
    admittance net $name $a $b [expr {1.0 / $ohms}] 0.0
    if {$kelvin > 0} {
        noise net $name $group $a $b [expr {4.0 * $boltzmann * $kelvin / $ohms}]
    }
}

# Add an ideal capacitor
proc network::capacitor {netVar name a b farads} {
    upvar 1 $netVar net
    if {![string is double -strict $farads] || !($farads >= 0)} {
        error "$name: capacitance must be zero or more, not '$farads'"
    }
    admittance net $name $a $b 0.0 [expr {[dict get $net omega] * $farads}]
}

# Add a series branch of R, L and C, with the noise of its resistance
proc network::series {netVar name group a b ohms henries farads kelvin} {
    upvar 1 $netVar net
    variable boltzmann
    set omega [dict get $net omega]
    set reactance [expr {$omega * $henries - ($farads > 0 ? 1.0 / ($omega * $farads) : 0.0)}]
    set magnitude [expr {$ohms * $ohms + $reactance * $reactance}]
    if {!($magnitude > 0)} {
        error "$name: series branch has no impedance"
    }
    admittance net $name $a $b [expr {$ohms / $magnitude}] [expr {-$reactance / $magnitude}]
    if {$kelvin > 0 && $ohms > 0} {
        noise net $name $group $a $b [expr {4.0 * $boltzmann * $kelvin * $ohms / $magnitude}]
    }
}

# Add a transconductance, gm (v(cp) - v(cn)) flowing from node a through the element into node b
proc network::vccs {netVar name a b cp cn gm} {
    upvar 1 $netVar net
    if {![string is double -strict $gm] || $gm != $gm} {
        error "$name: transconductance is not a number: '$gm'"
    }
    _nodes net $a $b $cp $cn
    dict lappend net elements [list G $name $a $b $cp $cn $gm]
}

# Build the admittance matrix as two arrays of rows
proc network::matrix {net} {
    set nodes [dict get $net nodes]
    set size [llength $nodes]
    set index [dict create]
    set position 0
    foreach node $nodes {
        dict set index $node $position
        incr position
    }
    set real [lrepeat $size [lrepeat $size 0.0]]
    set imag [lrepeat $size [lrepeat $size 0.0]]
    foreach element [dict get $net elements] {
        switch -- [lindex $element 0] {
            Y {
                lassign $element - - a b re im
                foreach {row column sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                    if {$row eq "0" || $column eq "0"} {
                        continue
                    }
                    set i [dict get $index $row]
                    set j [dict get $index $column]
                    lset real $i $j [expr {[lindex $real $i $j] + $sign * $re}]
                    lset imag $i $j [expr {[lindex $imag $i $j] + $sign * $im}]
                }
            }
            G {
                lassign $element - - a b cp cn gm
                foreach {row column sign} [list $a $cp 1 $a $cn -1 $b $cp -1 $b $cn 1] {
                    if {$row eq "0" || $column eq "0"} {
                        continue
                    }
                    set i [dict get $index $row]
                    set j [dict get $index $column]
                    lset real $i $j [expr {[lindex $real $i $j] + $sign * $gm}]
                }
            }
        }
    }
    return [list $index $real $imag]
}

# Solve the complex system A x = b by Gaussian elimination with partial pivoting
proc network::linear {real imag rhs_real rhs_imag} {
    set size [llength $rhs_real]
    for {set k 0} {$k < $size} {incr k} {

        # Pick the pivot row
        set pivot $k
        set best -1.0
        for {set i $k} {$i < $size} {incr i} {
            set magnitude [expr {hypot([lindex $real $i $k], [lindex $imag $i $k])}]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $i
            }
        }
        if {!($best > 0)} {
            error "singular network: no path from node $k to ground"
        }
        if {$pivot != $k} {
            foreach name {real imag} {
                set row [lindex [set $name] $k]
                lset $name $k [lindex [set $name] $pivot]
                lset $name $pivot $row
            }
            foreach name {rhs_real rhs_imag} {
                set value [lindex [set $name] $k]
                lset $name $k [lindex [set $name] $pivot]
                lset $name $pivot $value
            }
        }

        # Eliminate below the pivot
        set pr [lindex $real $k $k]
        set pi [lindex $imag $k $k]
        set denominator [expr {$pr * $pr + $pi * $pi}]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set ar [lindex $real $i $k]
            set ai [lindex $imag $i $k]
            if {$ar == 0 && $ai == 0} {
                continue
            }
            set fr [expr {($ar * $pr + $ai * $pi) / $denominator}]
            set fi [expr {($ai * $pr - $ar * $pi) / $denominator}]
            for {set j $k} {$j < $size} {incr j} {
                set br [lindex $real $k $j]
                set bi [lindex $imag $k $j]
                lset real $i $j [expr {[lindex $real $i $j] - ($fr * $br - $fi * $bi)}]
                lset imag $i $j [expr {[lindex $imag $i $j] - ($fr * $bi + $fi * $br)}]
            }
            set br [lindex $rhs_real $k]
            set bi [lindex $rhs_imag $k]
            lset rhs_real $i [expr {[lindex $rhs_real $i] - ($fr * $br - $fi * $bi)}]
            lset rhs_imag $i [expr {[lindex $rhs_imag $i] - ($fr * $bi + $fi * $br)}]
        }
    }

    # Substitute back
    set xr [lrepeat $size 0.0]
    set xi [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sr [lindex $rhs_real $i]
        set si [lindex $rhs_imag $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set ar [lindex $real $i $j]
            set ai [lindex $imag $i $j]
            set vr [lindex $xr $j]
            set vi [lindex $xi $j]
            set sr [expr {$sr - ($ar * $vr - $ai * $vi)}]
            set si [expr {$si - ($ar * $vi + $ai * $vr)}]
        }
        set pr [lindex $real $i $i]
        set pi [lindex $imag $i $i]
        set denominator [expr {$pr * $pr + $pi * $pi}]
        lset xr $i [expr {($sr * $pr + $si * $pi) / $denominator}]
        lset xi $i [expr {($si * $pr - $sr * $pi) / $denominator}]
    }
    return [list $xr $xi]
}

# Give the node voltages for currents driven into nodes, as a dict of {re im}
proc network::voltages {net currents} {
    lassign [matrix $net] index real imag
    set size [dict size $index]
    set rhs_real [lrepeat $size 0.0]
    set rhs_imag [lrepeat $size 0.0]
    dict for {node current} $currents {
        if {![dict exists $index $node]} {
            error "no node $node in the network"
        }
        set i [dict get $index $node]
        lassign $current re im
        lset rhs_real $i [expr {[lindex $rhs_real $i] + $re}]
        lset rhs_imag $i [expr {[lindex $rhs_imag $i] + $im}]
    }
    lassign [linear $real $imag $rhs_real $rhs_imag] xr xi
    set result [dict create 0 {0.0 0.0}]
    dict for {node i} $index {
        dict set result $node [list [lindex $xr $i] [lindex $xi $i]]
    }
    return $result
}

# Give, for every node, the voltage at the output node per unit current driven into that node
proc network::transfers {net output} {
    lassign [matrix $net] index real imag
    if {![dict exists $index $output]} {
        error "no node $output in the network"
    }

    # Solve the transposed system once, since v_out = u^T Y^-1 J
    set size [dict size $index]
    set transposed_real {}
    set transposed_imag {}
    for {set j 0} {$j < $size} {incr j} {
        set row_real {}
        set row_imag {}
        for {set i 0} {$i < $size} {incr i} {
            lappend row_real [lindex $real $i $j]
            lappend row_imag [lindex $imag $i $j]
        }
        lappend transposed_real $row_real
        lappend transposed_imag $row_imag
    }
    set unit [lrepeat $size 0.0]
    lset unit [dict get $index $output] 1.0
    lassign [linear $transposed_real $transposed_imag $unit [lrepeat $size 0.0]] zr zi
    set result [dict create 0 {0.0 0.0}]
    dict for {node i} $index {
        dict set result $node [list [lindex $zr $i] [lindex $zi $i]]
    }
    return $result
}

# Give the output noise density of every noise source, as a list of name, group and V^2/Hz
proc network::noise_at {net output} {
    set transfer [transfers $net $output]
    set terms {}
    foreach element [dict get $net elements] {
        if {[lindex $element 0] ne "N"} {
            continue
        }
        lassign $element - name a b density group
        lassign [dict get $transfer $a] ar ai
        lassign [dict get $transfer $b] br bi
        set gain [expr {($ar - $br) ** 2 + ($ai - $bi) ** 2}]
        lappend terms [list $name $group [expr {$density * $gain}]]
    }
    return $terms
}

# Device tables

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root oroma lib table.tcl]
set cases [file join $root tests cases table]
set gmid [file join $root tests cases gmid]

puts "reading the small tables in $cases"
set small [table::read [file join $cases small.tsv]]
set small_ss [table::read [file join $cases small_ss.tsv]]
set hump [table::read [file join $cases hump.tsv]]

# Read the small table

test read-small {the small table gives its line-2 keys, columns and axes} -body {
    list [dict get $small meta device] [dict get $small meta process] [dict get $small meta temp] \
        [dict get $small columns] [dict get $small axes]
} -result {nfet_01v8 tt 27 {l vds vgs id_w gm_id ft cgg_w gds_id} {l {0.15 0.5} vds {0.2 0.6} vgs {0.4 0.6 0.8}}}

test read-small-points {the small table gives its points count} -body {
    dict get $small meta points
} -result 12

test read-hump {the hump table reads as a 2 x 2 x 5 grid of a cold pfet} -body {
    list [dict get $hump meta device] [dict get $hump meta temp] [dict get $hump meta points] \
        [lmap axis {l vds vgs} {llength [dict get $hump axes $axis]}]
} -result {pfet_01v8 -40 20 {2 2 5}}

# Interpolate

test value-between {gm_id between grid points in every axis matches the hand value} -body {
    # Along vgs 0.55: 15.5, 16.75, 18, 20. Along vds 0.3: 15.8125, 18.5. Along l 0.325: 17.15625
    format %.8g [table::value $small gm_id 0.325 0.3 0.55]
} -result 17.15625

test value-grid-inside {gm_id on an inner grid point is the stored value} -body {
    table::value $small gm_id 0.15 0.6 0.6
} -result 15.0

test value-grid-corner {gm_id on the far corner is the stored value} -body {
    table::value $small gm_id 0.5 0.6 0.8
} -result 11.0

test value-edges {points on the edges of every axis pass} -body {
    list [table::value $small gm_id 0.15 0.2 0.4] [format %.8g [table::value $small gm_id 0.5 0.4 0.8]] \
        [format %.8g [table::value $small id_w 0.15 0.6 0.5]]
} -result {20.0 10.5 5e-06}

foreach {name l vds vgs} {
    l-low     0.149999 0.4 0.6
    l-high    0.500001 0.4 0.6
    vds-low   0.3 0.199999 0.6
    vds-high  0.3 0.600001 0.6
    vgs-low   0.3 0.4 0.399999
    vgs-high  0.3 0.4 0.800001
} {
    test value-outside-$name "a point just outside the table ($name) fails" \
        -body [list table::value $small gm_id $l $vds $vgs] \
        -returnCodes error -match glob -result {*outside the table*}
}

test value-unknown-column {an unknown column fails and names it} -body {
    table::value $small gm 0.15 0.2 0.4
} -returnCodes error -match glob -result {unknown column gm*}

test value-not-a-number {a coordinate that is not a number fails} -body {
    table::value $small gm_id 0.15 0.2 abc
} -returnCodes error -match glob -result {*outside the table*}

# Solve for the bias

test vgs-for-falling {vgs_for finds the hand vgs of a falling gm_id between grid points} -body {
    # At l 0.325 and vds 0.4, gm_id is 15.75 at vgs 0.6 and 9.5 at vgs 0.8, so 13.25 is at 0.68
    format %.8g [table::vgs_for $small gm_id 13.25 0.325 0.4]
} -result 0.68

test vgs-for-rising {vgs_for finds the hand vgs of a rising id_w} -body {
    format %.8g [table::vgs_for $small id_w 3e-6 0.15 0.2]
} -result 0.5

test vgs-for-sample {vgs_for returns the sample vgs when the target is a stored value} -body {
    table::vgs_for $small gm_id 14 0.15 0.2
} -result 0.6

test vgs-for-above {a gm_id target above the column's range fails} -body {
    table::vgs_for $small gm_id 30 0.15 0.2
} -returnCodes error -match glob -result {gm_id never reaches 30*}

test vgs-for-below {a gm_id target below the column's range fails} -body {
    table::vgs_for $small gm_id 7.9 0.15 0.2
} -returnCodes error -match glob -result {gm_id never reaches 7.9*}

test vgs-for-outside {an l outside the table fails} -body {
    table::vgs_for $small gm_id 15 1.0 0.2
} -returnCodes error -match glob -result {*outside the table*}

test vgs-for-falling-high {from high finds the same vgs as from low on a monotonic column} -body {
    format %.8g [table::vgs_for $small gm_id 13.25 0.325 0.4 high]
} -result 0.68

test vgs-for-rising-high {from high finds the same vgs as from low on a rising id_w} -body {
    format %.8g [table::vgs_for $small id_w 3e-6 0.15 0.2 high]
} -result 0.5

# Solve across a hump in gm_id

test vgs-for-hump-low {from low finds the crossing below the hump} -body {
    # At l 0.15 and vds 0.6, gm_id is 2 at vgs 0.2 and 26 at vgs 0.4, so 20 is at 0.35
    format %.8g [table::vgs_for $hump gm_id 20 0.15 0.6 low]
} -result 0.35

test vgs-for-hump-high {from high finds the crossing above the hump} -body {
    # At l 0.15 and vds 0.6, gm_id is 28 at vgs 0.6 and 12 at vgs 0.8, so 20 is at 0.7
    format %.8g [table::vgs_for $hump gm_id 20 0.15 0.6 high]
} -result 0.7

test vgs-for-hump-default {without from the search starts at low vgs} -body {
    format %.8g [table::vgs_for $hump gm_id 20 0.15 0.6]
} -result 0.35

test vgs-for-hump-between {both searches interpolate over l between the grid points} -body {
    # At l 0.325 and vds 0.6, gm_id along vgs is 2, 27, 30, 15, 9.5, so 21 is at 0.352 from low and 0.72 from high
    list [format %.8g [table::vgs_for $hump gm_id 21 0.325 0.6 low]] \
        [format %.8g [table::vgs_for $hump gm_id 21 0.325 0.6 high]]
} -result {0.352 0.72}

test vgs-for-hump-sample {a stored value is returned as its sample vgs only in the direction that meets it first} -body {
    # At l 0.15 and vds 0.6, 26 is stored at vgs 0.4, and from high it is met between 0.8 (12) and 0.6 (28) at 0.625
    list [table::vgs_for $hump gm_id 26 0.15 0.6 low] [format %.8g [table::vgs_for $hump gm_id 26 0.15 0.6 high]]
} -result {0.4 0.625}

test vgs-for-hump-above {a target above the hump fails from high too} -body {
    table::vgs_for $hump gm_id 40 0.15 0.6 high
} -returnCodes error -match glob -result {gm_id never reaches 40*}

test vgs-for-bad-from {a from other than low or high fails} -body {
    table::vgs_for $hump gm_id 20 0.15 0.6 middle
} -returnCodes error -result {from must be low or high, not 'middle'}

test vgs-for-empty-from {an empty from fails} -body {
    table::vgs_for $hump gm_id 20 0.15 0.6 {}
} -returnCodes error -result {from must be low or high, not ''}

# Pick corners

test extreme-least-second {least picks ss when it is listed second} -body {
    lassign [table::extreme [dict create tt $small ss $small_ss] gm_id least 0.325 0.3 0.55] name value
    list $name [format %.8g $value]
} -result {ss 15.15625}

test extreme-least-first {least picks ss when it is listed first} -body {
    lassign [table::extreme [dict create ss $small_ss tt $small] gm_id least 0.325 0.3 0.55] name value
    list $name [format %.8g $value]
} -result {ss 15.15625}

test extreme-greatest-first {greatest picks tt when it is listed first} -body {
    lassign [table::extreme [dict create tt $small ss $small_ss] gm_id greatest 0.325 0.3 0.55] name value
    list $name [format %.8g $value]
} -result {tt 17.15625}

test extreme-greatest-second {greatest picks tt when it is listed second} -body {
    lassign [table::extreme [dict create ss $small_ss tt $small] gm_id greatest 0.325 0.3 0.55] name value
    list $name [format %.8g $value]
} -result {tt 17.15625}

test extreme-empty {an empty dict of tables fails} -body {
    table::extreme {} gm_id least 0.325 0.3 0.55
} -returnCodes error -match glob -result {no tables*}

test extreme-bad-pick {a pick other than least or greatest fails} -body {
    table::extreme [dict create tt $small] gm_id most 0.325 0.3 0.55
} -returnCodes error -match glob -result {pick must be least or greatest*}

test extreme-outside {a corner asked outside its table fails} -body {
    table::extreme [dict create tt $small ss $small_ss] gm_id least 0.325 0.3 0.9
} -returnCodes error -match glob -result {*outside the table*}

# Reject broken files

foreach {file pattern} {
    nofile.tsv          {table missing:*}
    blank.tsv           {*blank.tsv:1: not written by oroma characterise*}
    no_generator.tsv    {*no_generator.tsv:1: not written by oroma characterise*}
    wrong_generator.tsv {*wrong_generator.tsv:1: not written by oroma characterise*}
    wrong_header.tsv    {*wrong_header.tsv:4: header must be*}
    missing_header.tsv  {*missing_header.tsv:4: header must be*}
    unparsed.tsv        {*unparsed.tsv:10: unparsed line*}
    garbled.tsv         {*garbled.tsv:8: id_w is not a number: '2.0.6'}
    infinite.tsv        {*infinite.tsv:9: gm_id is not finite*}
    truncated.tsv       {*truncated.tsv: does not end with a newline, so it is truncated}
    short.tsv           {*short.tsv: grid incomplete, 9 of 12 points*}
    duplicated.tsv      {*duplicated.tsv:10: duplicated grid point l 0.15 vds 0.6 vgs 0.6}
    missing_point.tsv   {*missing_point.tsv:9: grid point missing or out of order, expected l 0.15 vds 0.6 vgs 0.6, found l 0.15 vds 0.6 vgs 0.8}
    out_of_order.tsv    {*out_of_order.tsv:9: grid point missing or out of order, expected l 0.15 vds 0.6 vgs 0.6, found l 0.15 vds 0.6 vgs 0.8}
    empty.tsv           {*empty.tsv: table has no rows}
    points_missing.tsv  {*points_missing.tsv:2: no points count in the line-2 keys*}
    points_no_value.tsv {*points_no_value.tsv:2: expected key value pairs*}
    points_garbled.tsv  {*points_garbled.tsv:2: points must be a positive whole number, not '12x'}
    points_zero.tsv     {*points_zero.tsv:2: points must be a positive whole number, not '0'}
    points_octal.tsv    {*points_octal.tsv:2: points must be a positive whole number, not '012'}
    points_fraction.tsv {*points_fraction.tsv:2: points must be a positive whole number, not '12.0'}
    points_over.tsv     {*points_over.tsv: 12 rows but line 2 gives points 13*}
    points_under.tsv    {*points_under.tsv: 12 rows but line 2 gives points 11*}
} {
    test read-[file rootname $file] "reading $file fails" \
        -body [list table::read [file join $cases $file]] \
        -returnCodes error -match glob -result $pattern
}

test read-short-l-block {a table cut cleanly after a whole l block fails} -body {
    table::read [file join $cases short_l.tsv]
} -returnCodes error -match glob -result {*short_l.tsv*}

# Check the characterised tables

set stems {}
foreach device {nfet_01v8 pfet_01v8} {
    foreach condition {tt_27 ss_85 ff_m40 tt_85 tt_m40} {
        lappend stems ${device}_$condition
    }
}

foreach stem $stems {
    test gmid-$stem "$stem.tsv reads as a full 5 x 18 x 65 grid of its own device and corner" -body {
        set path [file join $gmid $stem.tsv]
        puts "reading $path"
        set tbl [table::read $path]
        set meta [dict get $tbl meta]
        set name [format %s_%s_%s [dict get $meta device] [dict get $meta process] [string map {- m} [dict get $meta temp]]]
        list $name [lmap axis {l vds vgs} {llength [dict get $tbl axes $axis]}] [llength [dict get $tbl data gm_id]]
    } -result [list $stem {5 18 65} 5850]
}

test gmid-physics {nfet_01v8_tt_27 gm_id at l 0.15, vds 0.5 rises as vgs falls from 0.8 to 0.3 V} -body {
    set tbl [table::read [file join $gmid nfet_01v8_tt_27.tsv]]
    set problems {}
    set previous {}
    for {set step 32} {$step >= 12} {incr step -1} {
        set vgs [expr {$step * 0.025}]
        set value [table::value $tbl gm_id 0.15 0.5 $vgs]
        if {$previous ne "" && $value <= $previous} {
            lappend problems [format "vgs %.3f: gm_id %.4g, not above %.4g" $vgs $value $previous]
        }
        set previous $value
    }
    set problems
} -result {}

cleanupTests

# Noise budget against ngspice, and the n study report

namespace eval study {
    variable ratio_bar 1.4
    variable share_bar 0.10
    variable sized_db 0.3
    variable sized_gm 0.05
    variable check_n {1 4 12}
}

# Evaluate the committed design with the solver's model at one corner and mode, without gate
# resistance, and give the VG that the model puts on M0 for the gm target
proc study::model_point {design tables kit corner mode {overrides {}}} {
    set realised [solve::at_corner [dict merge $design $overrides] $kit $corner]
    dict set realised rg_ohms 0.0
    set op [solve::mode_point $realised $tables $corner $mode [dict get $kit vdd $corner]]
    set result [solve::analyse $realised $op $mode [dict get $realised f_$mode] [solve::kelvin $tables $corner]]
    dict set result vg [expr {[dict get $op m0 vgs] + [dict get $op vs]}]
    dict set result gm [dict get $op m0 gm]
    return $result
}

# Compare the model's noise terms with an ngspice breakdown; list the terms above the share bar
# whose ratio lies outside the ratio bar
proc study::compare_terms {model simulated} {
    variable ratio_bar
    variable share_bar
    set model_terms [dict get $model terms]
    set simulated_terms [dict get $simulated terms]
    set model_excess [expr {[dict get $model factor] - 1.0}]
    set simulated_excess [expr {[dict get $simulated factor] - 1.0}]
    if {!($model_excess > 0) || !($simulated_excess > 0)} {
        error "a noise factor of 1 or less leaves no terms to compare"
    }
    set rows {}
    set misses {}
    foreach group [lsort -unique [concat [dict keys $model_terms] [dict keys $simulated_terms]]] {
        if {$group in {rg other}} {
            continue
        }
        set ours [expr {[dict exists $model_terms $group] ? [dict get $model_terms $group] : 0.0}]
        set theirs [expr {[dict exists $simulated_terms $group] ? [dict get $simulated_terms $group] : 0.0}]
        set share [expr {max($ours / $model_excess, $theirs / $simulated_excess)}]
        set ratio [expr {$theirs > 0 ? $ours / $theirs : ($ours > 0 ? Inf : 1.0)}]
        lappend rows [dict create group $group model $ours ngspice $theirs share $share ratio $ratio]
        if {$share > $share_bar && ($ratio > $ratio_bar || $ratio < 1.0 / $ratio_bar)} {
            lappend misses $group
        }
    }
    return [dict create rows $rows misses $misses]
}

# Run ngspice on the schematic at the model's VG and compare the terms at one point
proc study::check_point {design tables kit corner mode folder} {
    set model [model_point $design $tables $kit $corner $mode]
    set overrides [dict create vg_$mode [format %.5f [dict get $model vg]]]
    set simulated [noisesim::run $folder [corner_dict $kit $corner] $mode $overrides]
    return [dict merge [compare_terms $model $simulated] [dict create model $model ngspice $simulated \
        corner $corner mode $mode]]
}

# Give the corner dict that noisesim reads
proc study::corner_dict {kit corner} {
    if {![dict exists $kit corners $corner]} {
        error "no corner $corner in the kit figures"
    }
    return [dict get $kit corners $corner]
}

# Run the committed design at three n with ideal parts, in the model and in ngspice on the schematic
proc study::check_trend {design tables kit folder} {
    variable check_n
    set rows {}
    set gm [dict get $design gm_dect]
    dict unset design cf_side
    dict unset design cx_side
    foreach n $check_n {
        dict set design n $n
        set sized [solve::apportion [solve::with_gm $design $gm] $tables $kit]
        dict set sized q_ind 1e12
        dict set sized q_cap 1e12
        set realised [solve::at_corner $sized $kit tt]
        set vdd [dict get $kit vdd tt]
        set centred [solve::centre $realised [solve::mode_point $realised $tables tt dect $vdd] \
            [solve::mode_point $realised $tables tt bt $vdd]]
        solve::check_split $centred 0
        set cf_side [solve::mim_side $kit tt [dict get $centred cf]]
        set cx_side [solve::mim_side $kit tt [dict get $centred cx]]
        set trial [dict merge $sized [dict create cf_side $cf_side cx_side $cx_side]]
        set model [model_point $trial $tables $kit tt dect]
        set overrides [dict create ls [dict get $sized ls] lg [dict get $sized lg] cin [dict get $sized cin] \
            q_ind 1e9 q_cap 1e9 cf_w $cf_side cf_l $cf_side cx_w $cx_side cx_l $cx_side \
            vg_dect [format %.5f [dict get $model vg]]]
        set simulated [noisesim::nf_db [file join $folder n_$n] [corner_dict $kit tt] dect $overrides]
        lappend rows [dict create n $n model_db [dict get $model nf_db] ngspice_db $simulated \
            cf_side $cf_side cx_side $cx_side]
    }
    return $rows
}

# Tell whether a list of figures falls as n rises
proc study::falls {values} {
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        if {!($next < $previous)} {
            return 0
        }
    }
    return 1
}

# Give the commit that the work tree stands on, marking local changes
proc study::commit {} {
    if {[catch {exec git rev-parse --short=12 HEAD} hash]} {
        error "git can't name the commit: $hash"
    }
    if {[catch {exec git status --porcelain --untracked-files=no} changes]} {
        error "git can't read the work tree: $changes"
    }
    return [expr {$changes eq "" ? $hash : "$hash with local changes"}]
}

# Draw NF against n for the four curves of the study as an SVG
proc study::svg {rows commit} {
    set width 640
    set height 400
    set left 60
    set right 160
    set top 20
    set bottom 50
    set curves {
        nf_tt_q    "tt 27 C, Q-limited"  "#1f77b4" ""
        nf_ss_q    "ss 85 C, Q-limited"  "#d62728" ""
        nf_tt_ideal "tt 27 C, ideal"     "#1f77b4" "6,4"
        nf_ss_ideal "ss 85 C, ideal"     "#d62728" "6,4"
    }
    set values {}
    foreach row $rows {
        foreach {key - - -} $curves {
            lappend values [dict get $row $key]
        }
    }
    set high [expr {ceil([tcl::mathfunc::max {*}$values])}]
    set low [expr {min(0.0, floor([tcl::mathfunc::min {*}$values]))}]
    set ns [lmap row $rows {dict get $row n}]
    set n_high [tcl::mathfunc::max {*}$ns]
    set x_of {{n n_high left width right} {expr {$left + ($width - $left - $right) * ($n - 1.0) / ($n_high - 1.0)}}}
    set y_of {{v low high top height bottom} {expr {$top + ($height - $top - $bottom) * ($high - $v) / ($high - $low)}}}

    set lines [list "<!-- generated by oroma solve (oroma/lib/study.tcl) on commit $commit: tclsh oroma/oroma.tcl solve -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"12\">" \
        "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"]

    # Draw the axes, grid and labels
    set x0 [apply $x_of 1 $n_high $left $width $right]
    set x1 [apply $x_of $n_high $n_high $left $width $right]
    set y0 [apply $y_of $low $low $high $top $height $bottom]
    set y1 [apply $y_of $high $low $high $top $height $bottom]
    for {set v $low} {$v <= $high} {set v [expr {$v + 1}]} {
        set y [apply $y_of $v $low $high $top $height $bottom]
        lappend lines [format "<line x1=\"%.1f\" y1=\"%.1f\" x2=\"%.1f\" y2=\"%.1f\" stroke=\"#ddd\"/>" $x0 $y $x1 $y]
        lappend lines [format "<text x=\"%.1f\" y=\"%.1f\" text-anchor=\"end\">%g</text>" [expr {$x0 - 6}] [expr {$y + 4}] $v]
    }
    foreach n $ns {
        set x [apply $x_of $n $n_high $left $width $right]
        lappend lines [format "<line x1=\"%.1f\" y1=\"%.1f\" x2=\"%.1f\" y2=\"%.1f\" stroke=\"#ddd\"/>" $x $y0 $x $y1]
        lappend lines [format "<text x=\"%.1f\" y=\"%.1f\" text-anchor=\"middle\">%g</text>" $x [expr {$y0 + 16}] $n]
    }
    lappend lines [format "<rect x=\"%.1f\" y=\"%.1f\" width=\"%.1f\" height=\"%.1f\" fill=\"none\" stroke=\"black\"/>" \
        $x0 $y1 [expr {$x1 - $x0}] [expr {$y0 - $y1}]]
    lappend lines [format "<text x=\"%.1f\" y=\"%.1f\" text-anchor=\"middle\">n = Lg / Ls</text>" \
        [expr {($x0 + $x1) / 2}] [expr {$height - 12}]]
    lappend lines [format "<text x=\"16\" y=\"%.1f\" text-anchor=\"middle\" transform=\"rotate(-90 16 %.1f)\">DECT NF at 1.9 GHz (dB)</text>" \
        [expr {($y0 + $y1) / 2}] [expr {($y0 + $y1) / 2}]]

    # Draw each curve and its legend entry
    set legend [expr {$top + 10}]
    foreach {key label colour dash} $curves {
        set points [lmap row $rows {format "%.1f,%.1f" [apply $x_of [dict get $row n] $n_high $left $width $right] \
            [apply $y_of [dict get $row $key] $low $high $top $height $bottom]}]
        set style [expr {$dash eq "" ? "" : " stroke-dasharray=\"$dash\""}]
        lappend lines "<polyline points=\"[join $points { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"2\"$style/>"
        lappend lines [format "<line x1=\"%.1f\" y1=\"%.1f\" x2=\"%.1f\" y2=\"%.1f\" stroke=\"%s\" stroke-width=\"2\"%s/>" \
            [expr {$x1 + 10}] $legend [expr {$x1 + 34}] $legend $colour $style]
        lappend lines [format "<text x=\"%.1f\" y=\"%.1f\">%s</text>" [expr {$x1 + 38}] [expr {$legend + 4}] $label]
        set legend [expr {$legend + 18}]
    }
    lappend lines "</svg>"
    return [join $lines \n]\n
}

# Format a number or a dash for a table cell
proc study::cell {format value} {
    if {$value eq "" || ![string is double -strict $value]} {
        return "-"
    }
    return [format $format $value]
}

# Write the n study report as Markdown
proc study::markdown {result limits commit} {
    variable ratio_bar
    variable share_bar
    set design [dict get $result design]
    set rows [dict get $result study]
    set limit [dict get $limits nf_dect]
    set slow [dict get $result budgets ss dect nf_db]
    set verdict [expr {$slow <= $limit ? "meets" : "does not meet"}]
    set lines [list "<!-- generated by oroma solve (oroma/lib/study.tcl) on commit $commit: tclsh oroma/oroma.tcl solve -->" \
        "# n study" ""]

    lappend lines \
        "The gate inductor of the LNA is n times its source inductor (thesis section 7.2). With gm and the" \
        "frequency fixed, the match sets the gate-source total Ct = sqrt(gm / ((n + 1) w0^2 Rs)) and" \
        "Ls = Rs Ct / gm, so a larger n lowers the channel noise of M0 at the output (thesis equation (81))" \
        "and raises the loss of a Q-limited Lg. \`oroma solve\` sizes the block for each n below with the" \
        "device it picked (M0 [format %g [dict get $design m0_w]] um in [format %d [dict get $design m0_nf]] fingers of [format %g [dict get $design m0_wf]] um, switch [format %g [dict get $design msw_w]] um," \
        "gm_dect [format %.2f [expr {[dict get $design gm_dect] * 1e3}]] mS), centres both modes at tt and gives the DECT spot noise figure at 1.9 GHz" \
        "with gm held at its target. The Q-limited columns use Q = [format %g [dict get $design q_ind]] inductors and Q = [format %g [dict get $design q_cap]] capacitors, the ideal" \
        "columns lossless ones. The noise figure counts the source at 290 K and every other part at the" \
        "corner temperature, as the noise benches do." ""

    # Study table and plot
    lappend lines "| n | Ls (nH) | Lg (nH) | Ct DECT (fF) | CF (fF) | NF tt ideal (dB) | NF ss ideal (dB) | NF tt Q (dB) | NF ss Q (dB) | CF |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend lines [format "| %g | %.3f | %.2f | %.0f | %.0f | %.2f | %.2f | %.2f | %.2f | %s |" [dict get $row n] \
            [expr {[dict get $row ls] * 1e9}] [expr {[dict get $row lg] * 1e9}] [expr {[dict get $row ct_dect] * 1e15}] \
            [expr {[dict get $row cf] * 1e15}] [dict get $row nf_tt_ideal] [dict get $row nf_ss_ideal] \
            [dict get $row nf_tt_q] [dict get $row nf_ss_q] [expr {[dict get $row cf_ok] ? "fits" : "below the allowance"}]]
    }
    lappend lines "" "!\[DECT noise figure against n\](n_study.svg)" ""
    set ideal_falls [falls [lmap row $rows {dict get $row nf_tt_ideal}]]
    set turns {}
    foreach corner [expr {[llength $rows] > 0 ? {tt ss} : {}}] {
        set least [lindex [lsort -real -index 1 [lmap row $rows {list [dict get $row n] [dict get $row nf_${corner}_q]}]] 0 0]
        lappend turns [expr {$least == [dict get [lindex $rows end] n] ?
            "At $corner the Q-limited figure keeps falling up to n = $least, whatever CF it needs." :
            "At $corner the Q-limited figure is least at n = $least, where the Lg loss turns it, whatever CF it needs."}]
    }
    lappend lines "With ideal parts the noise figure [expr {$ideal_falls ? "falls at every step of n" : "does not fall at every step of n"}], as equation (81) states." \
        {*}$turns \
        [expr {[dict get $result study_n] == [dict get $design n] ?
            "Among the n whose CF covers the wiring allowance, the least Q-limited slow-corner figure is at n = [dict get $design n], which the solver takes." :
            "The solver took n = [dict get $design n] from the study at the first bias; at the final bias, shown here, the study would pick n = [dict get $result study_n]."}] \
        "A CF below the wiring allowance of [format %.0f [expr {[dict get $design cf_allowance] * 1e15}]] fF rules an n out, because the layout adds that much" \
        "capacitance on RFIN and the trim needs room to remove it." ""

    # Verdict and budget
    set sized [dict get $result checks sized]
    set spice_verdict [expr {[dict get $sized ngspice_db] <= $limit ? "meets" : "does not meet"}]
    lappend lines "## Noise at the slow corner" "" \
        [format "At ss, 85 C and %.2f V, with gm held at %.2f mS, the solver predicts nf_dect = %.2f dB for its sizing, which %s the %g dB limit." \
            [dict get $limits vdd_ss] [expr {[dict get $design gm_dect] * 1e3}] $slow $verdict $limit] \
        [format "ngspice on the schematic with the same sizes and the model's VG reads %.2f dB, which %s it (the model gives %.2f dB there without the gate poly, and M0's gm reads %.2f mS in ngspice against %.2f mS in the model)." \
            [dict get $sized ngspice_db] $spice_verdict [dict get $sized model_db] \
            [expr {[dict get $sized ngspice_gm] * 1e3}] [expr {[dict get $sized model_gm] * 1e3}]] \
        [expr {[llength [dict get $sized misses]] == 0 ? "Both agree within 0.3 dB and 5 %." : "This misses the bars of 0.3 dB and 5 % in: [join [dict get $sized misses] {, }]."}] \
        "Neither figure holds the wiring and gate poly of the layout. For the committed design, doc/first_sizing.md gives the figures of the extracted block beside which the schematic figures of the check below can be set." "" \
        "The budget below gives each part's share of the noise factor F, so that F = 1 plus the sum of a column." ""
    set groups {lg ls cin m0 rg msw rd m1 ma mac rb rp}
    set header "| Term |"
    set rule "|---|"
    foreach corner {tt ss} {
        foreach mode {dect bt} {
            append header " $corner $mode |"
            append rule "---|"
        }
    }
    lappend lines $header $rule
    set names {lg "Lg series resistance" ls "Ls series resistance" cin "Cin series resistance" m0 "M0 channel" \
        rg "M0 gate poly" msw "MSW on-resistance" rd "RD" m1 "M1 channel" ma "MA at RFSRC" mac "MAC" rb "RB" rp "RP"}
    foreach group $groups {
        set line "| [dict get $names $group] |"
        foreach corner {tt ss} {
            foreach mode {dect bt} {
                set terms [dict get $result budgets $corner $mode terms]
                append line " [cell %.3f [expr {[dict exists $terms $group] ? [dict get $terms $group] : {}}]] |"
            }
        }
        lappend lines $line
    }
    foreach {label key format} {"NF (dB)" nf_db %.2f "Gain (dB)" gain_db %.2f "Re(Zin) at the port (ohm)" zin_re %.1f} {
        set line "| $label |"
        foreach corner {tt ss} {
            foreach mode {dect bt} {
                append line " [format $format [dict get $result budgets $corner $mode $key]] |"
            }
        }
        lappend lines $line
    }
    lappend lines "" "Re(Zin) at the port includes the series resistance of the Q-limited Lg and Cin, so it lies" \
        "above the 50 ohm that gm Ls / Ct gives. The gate poly term uses the distributed resistance of the" \
        "drawn fingers, [format %.2f [dict get $design rg_ohms]] ohm." ""

    # ngspice checks
    lappend lines "## Check against ngspice" "" \
        "The model was run against ngspice on the schematic of the committed design (design/lna_params.spice)," \
        "with VG set to the model's bias for the gm target and no gate resistance on either side, because" \
        "the schematic has none. A term above [format %.0f [expr {$share_bar * 100}]] % of F - 1 must agree within a factor of [format %.1f $ratio_bar]." ""
    foreach check [dict get $result checks points] {
        lappend lines [format "At %s in %s mode the model gives NF %.2f dB and ngspice %.2f dB." [dict get $check corner] \
            [string toupper [dict get $check mode]] [dict get $check model nf_db] [dict get $check ngspice nf_db]] ""
        lappend lines "| Term | Model | ngspice | Ratio |" "|---|---|---|---|"
        foreach row [dict get $check rows] {
            if {[dict get $row share] < 0.01} {
                continue
            }
            lappend lines [format "| %s | %.3f | %.3f | %.2f |" [dict get $names [dict get $row group]] \
                [dict get $row model] [dict get $row ngspice] [dict get $row ratio]]
        }
        set misses [dict get $check misses]
        lappend lines "" [expr {[llength $misses] == 0 ? "Every term above the share bar agrees." : "Terms outside the bar: [join $misses {, }]."}] ""
    }
    lappend lines "With ideal parts at tt, the model and ngspice give these DECT noise figures for three n, each" \
        "with its own Ls, Lg, Cin, CF and CX and the committed devices:" "" \
        "| n | Model (dB) | ngspice (dB) |" "|---|---|---|"
    foreach row [dict get $result checks trend] {
        lappend lines [format "| %g | %.2f | %.2f |" [dict get $row n] [dict get $row model_db] [dict get $row ngspice_db]]
    }
    set model_falls [falls [lmap row [dict get $result checks trend] {dict get $row model_db}]]
    set spice_falls [falls [lmap row [dict get $result checks trend] {dict get $row ngspice_db}]]
    lappend lines "" [format "The noise figure %s with n in the model and %s in ngspice." \
        [expr {$model_falls ? "falls" : "does not fall"}] [expr {$spice_falls ? "falls" : "does not fall"}]] ""

    # Headroom and supply
    lappend lines "## Headroom and supply" "" \
        [format "The margins below are VDS - VDSAT at ss, 85 C and %.2f V with RFOUT swinging at the P1dB bar of each mode (%g dBm)," \
            [dict get $limits vdd_ss] [dict get $limits p1db_dect]] \
        "from the tables, with VDSAT the model's own saturation voltage and gm [format %.0f [expr {[dict get $design gm_tolerance] * 100}]] % above its target. MAC's drain sits at VDD until the servo exists." "" \
        "| Device | DECT margin (mV) | Bluetooth margin (mV) |" "|---|---|---|"
    foreach device {m0 m1 ma mac} {
        lappend lines [format "| %s | %.0f | %.0f |" [string toupper $device] \
            [expr {[dict get $result headroom dect $device margin] * 1e3}] [expr {[dict get $result headroom bt $device margin] * 1e3}]]
    }
    set transient [dict get $result checks swing]
    lappend lines "" [format "For the committed design the tables give these DECT margins at the operating point and with the swing added, and a one-tone transient on the schematic at %g dBm with the same VG gives the margin at its operating point and the least margin over four periods:" \
        [dict get $limits p1db_dect]] "" \
        "| Device | Tables, DC (mV) | Transient, DC (mV) | Tables, with swing (mV) | Transient, least (mV) |" "|---|---|---|---|---|"
    foreach device {m0 m1 ma mac} {
        set figures [dict get $transient tables $device]
        lappend lines [format "| %s | %.0f | %.0f | %.0f | %.0f |" [string toupper $device] \
            [expr {([dict get $figures vds] - [dict get $figures vdsat]) * 1e3}] \
            [expr {[dict get $transient transient $device dc_margin] * 1e3}] \
            [expr {[dict get $figures margin] * 1e3}] [expr {[dict get $transient transient $device min_margin] * 1e3}]]
    }
    set transient [dict get $result transient]
    lappend lines "" [format "A transient of the solver's own sizing on the schematic at ss in DECT mode, at the same power and with VG for gm %.0f %% above its target, leaves %s %.0f mV." \
        [expr {[dict get $design gm_tolerance] * 100}] [string toupper [dict get $transient device]] [expr {[dict get $transient margin] * 1e3}]] \
        [format "The tables were asked for %.0f mV to reach that." [expr {[dict get $design headroom] * 1e3}]]
    lappend lines "" "The tables hold each device with its source on the body, so the solver raises M1's gate by a body" \
        "shift measured at one current density, and it takes the swing from the small-signal gain." "" \
        "The supply rows are checked at 1.8 V with gm [format %.0f [expr {[dict get $design gm_tolerance] * 100}]] % above its target. The block current counts M0, two servo" \
        "branches of M0's current over N and the op-amp and bias currents." "" \
        "| Corner | Mode | M0 (mA) | Block (mA) | Limit (mA) |" "|---|---|---|---|---|"
    foreach row [dict get $result supply rows] {
        lappend lines [format "| %s | %s | %.3f | %.3f | %g |" [dict get $row corner] [dict get $row mode] \
            [dict get $row m0_ma] [dict get $row total_ma] [dict get $row limit_ma]]
    }
    return [join $lines \n]\n
}

# Hold the committed design's DECT margins at ss from the tables against a one-tone transient
proc study::check_swing {design tables kit limits folder} {
    set corner ss
    set power [dict get $limits p1db_dect]
    set tables_result [solve::margins $design $tables $kit $corner dect [dict get $kit vdd $corner] $power]
    set vg [expr {[dict get $tables_result op m0 vgs] + [dict get $tables_result op vs]}]
    set transient [swing::run $folder [corner_dict $kit $corner] dect $power \
        [dict create vg_dect [format %.5f $vg]]]
    return [dict create tables [dict get $tables_result margins] transient $transient vg $vg power_dbm $power]
}

# Run the solver's own sizing in ngspice on the schematic at ss with the model's VG for the gm target,
# and say whether the noise figure and gm agree within their bars
proc study::check_sized {design tables kit folder} {
    variable sized_db
    variable sized_gm
    set model [model_point $design $tables $kit ss dect]
    set overrides [solve::schematic_overrides $design]
    dict set overrides vg_dect [format %.5f [dict get $model vg]]
    set simulated [noisesim::run $folder [corner_dict $kit ss] dect $overrides]
    set misses {}
    if {abs([dict get $model nf_db] - [dict get $simulated nf_db]) > $sized_db} {
        lappend misses nf_db
    }
    if {abs([dict get $simulated m0_gm] / [dict get $model gm] - 1) > $sized_gm} {
        lappend misses gm
    }
    return [dict create model_db [dict get $model nf_db] ngspice_db [dict get $simulated nf_db] \
        model_gm [dict get $model gm] ngspice_gm [dict get $simulated m0_gm] vg [dict get $model vg] \
        compare [compare_terms $model $simulated] misses $misses]
}

# Run the ngspice checks of the model on the committed design
proc study::checks {inputs tables kit limits sized work} {
    set design [solve::from_params $inputs $kit [params::read_tcl design/lna_params.tcl] \
        [params::read_spice design/lna_params.spice]]
    set points {}
    foreach corner {tt ss} {
        puts "solve: checking the noise model against ngspice at $corner"
        lappend points [check_point $design $tables $kit $corner dect [file join $work noise_$corner]]
    }
    puts "solve: checking the n trend against ngspice"
    set trend [check_trend $design $tables $kit [file join $work trend]]
    puts "solve: checking the headroom against a transient"
    set swing [check_swing $design $tables $kit $limits [file join $work swing]]
    puts "solve: running the solver's sizing in ngspice at ss"
    set own [check_sized $sized $tables $kit [file join $work sized]]
    return [dict create points $points trend $trend swing $swing sized $own]
}

# Write the report and its plot
proc study::write {result limits markdown_path svg_path} {
    set commit [commit]
    foreach {path text} [list $markdown_path [markdown $result $limits $commit] $svg_path [svg [dict get $result study] $commit]] {
        set channel [open $path.part w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.part $path
        puts "solve: wrote $path"
    }
}

# ------------------------------------------------------------------------
# sizes_file.tcl
# The size stage and the sizes file it writes
# ------------------------------------------------------------------------

namespace eval rgc {
    # figures of each corner, with their printed decimals
    variable prediction_format {
        vos_mv         2
        vds_ref_mv     2
        vdsat_ref_mv   2
        vov_ref_mv     2
        vos_eq8_mv     2
        vth_ref_mv     2
        vth_b_mv       2
        vdss_ref_mv    2
        vin_mv         2
        vy_mv          2
        gm_id_ref      3
        gds_id_ref     3
        iaux_ua        4
        ios_ua         5
        ibias_ua       4
        idd_ua         3
        iout_ratio_pct 3
        rout_mohm      2
        sigma_pct      3
        sigma_vxy_mv   3
    }
    variable device_order {ref cas b os bias pd pa ps clamp hsen htw hp hin hip hc hs hd cgr}
}

# ------------------------------------------------------------------------
# Stage

proc rgc::stage_size {design_path tables_dir out} {
    set design [load_design $design_path]
    set rules [design_rules $design]
    set corners [dict get $design corners]
    set name [dict get $design name]
    open_tables $corners $tables_dir

    lassign [size_design $design $rules] sizes est misses
    set sizes [dict merge [dict create design $name kit [dict get $design kit]] $sizes]
    check_sizes $sizes "sizes of $name" $design

    lassign [predict_all $design $sizes $est $out.sweeps $rules] sizes predictions trim_misses dropped
    check_sizes $sizes "sizes of $name" $design
    lappend misses {*}$trim_misses

    lappend misses {*}[predicted_misses $design $predictions $rules]
    set checksums {}
    variable handles
    foreach kind {nmos pmos} {
        foreach corner $corners {
            dict set checksums sg13_lv_${kind}_$corner \
                [table_checksum [dict get $handles $kind $corner]]
        }
    }

    file mkdir $out
    write_file [file join $out sizes.tcl] \
        [sizes_text $design $sizes $est $predictions $misses $dropped $checksums]
    print_summary $design $sizes $predictions $misses $dropped
}

# Targets of the design checked against the prediction of every corner.
# The bias currents may stray 10 % from the design's values.
proc rgc::predicted_misses {design predictions {rules {}}} {
    set targets [dict get $design targets]
    lassign [dict get $targets vds_ref_tt_mv] tt_low tt_high
    lassign [dict get $targets vds_ref_window_mv] low high
    set margin [dict get $targets vds_ref_margin_mv]
    set first tt
    set misses {}
    dict for {corner point} $predictions {
        set vds [dict get $point vds_ref_mv]
        if {$vds < $low + $margin || $vds > $high - $margin} {
            lappend misses [list vds_ref $corner [format "V_DS(REF) %.1f mV outside %g mV to %g mV" \
                $vds [expr {$low + $margin}] [expr {$high - $margin}]]]
        }
        if {$corner eq $first && ($vds < $tt_low || $vds > $tt_high)} {
            lappend misses [list vds_ref $corner [format "V_DS(REF) %.1f mV outside %g mV to %g mV" \
                $vds $tt_low $tt_high]]
        }
        set track [expr {abs($vds - [dict get $point vdsat_ref_mv])}]
        if {$track > [dict get $targets vdsat_tracking_mv]} {
            lappend misses [list vdsat_tracking $corner [format "V_DS(REF) - V_DSAT(REF) of %.1f mV above %g mV" \
                $track [dict get $targets vdsat_tracking_mv]]]
        }
        if {[dict get $point idd_ua] > [dict get $targets idd_ua]} {
            lappend misses [list supply $corner [format "I_DD %.3f uA above %g uA" \
                [dict get $point idd_ua] [dict get $targets idd_ua]]]
        }
        if {[dict get $point rout_mohm] < [dict get $targets rout_mohm]} {
            lappend misses [list rout $corner [format "R_OUT %.1f MOhm below %g MOhm" \
                [dict get $point rout_mohm] [dict get $targets rout_mohm]]]
        }
        if {$corner eq $first && [dict get $point sigma_pct] > [dict get $targets sigma_pct]} {
            lappend misses [list sigma $corner [format "sigma %.3f %% above %g %%" \
                [dict get $point sigma_pct] [dict get $targets sigma_pct]]]
        }
        if {$corner eq $first && [dict exists $rules sigma_vxy_mv]
                && [dict get $point sigma_vxy_mv] > [dict get $rules sigma_vxy_mv]} {
            lappend misses [list sigma_vxy $corner [format "sigma(V_X - V_Y) %.3f mV above %g mV" \
                [dict get $point sigma_vxy_mv] [dict get $rules sigma_vxy_mv]]]
        }
        set error [expr {[dict get $point ibias_ua] / [dict get $design i_bias_ua] - 1}]
        if {abs($error) > 0.1 + 1e-9} {
            lappend misses [list bias $corner [format "I_BIAS %.4f uA is %+.1f %% from %g uA" \
                [dict get $point ibias_ua] [expr {100 * $error}] [dict get $design i_bias_ua]]]
        }
    }
    return $misses
}

# ------------------------------------------------------------------------
# Text

proc rgc::sizes_text {design sizes est predictions misses dropped checksums} {
    variable tool_version
    variable device_order
    variable prediction_format

    set rule [string repeat - 72]
    set text "# $rule\n# sizes.tcl\n# Sizes and predictions of [dict get $design name], written by rgcsize size\n# $rule\n\n"
    append text "# Widths are totals over the fingers and lengths are per segment of a\n"
    append text "# series stack, in um. Figures are at V_OUT = 0.6 V.\n\n"

    append text [format "%-8s %s\n" design [dict get $design name]]
    append text [format "%-8s %s\n" kit [dict get $design kit]]
    append text [format "%-8s %s\n" origin rgcsize]
    append text [format "%-8s %s\n\n" version $tool_version]

    append text "tables {\n"
    dict for {table sum} $checksums {
        append text [format "    %-22s %s\n" $table $sum]
    }
    append text "}\n\n"

    foreach role $device_order {
        set device [dict get $sizes $role]
        append text [format "%-7s {w %-7s l %-6s nf %-3s stack %s}\n" $role \
            [dict get $device w] [dict get $device l] [dict get $device nf] [dict get $device stack]]
    }
    foreach role {cos cgo} {
        set cap [dict get $sizes $role]
        append text [format "%-7s {w %-7s l %-6s units %s}\n" $role \
            [dict get $cap w] [dict get $cap l] [dict get $cap units]]
    }

    append text "\n# offset target of eq. (8) from the tables, which set the width of M_OS\n"
    append text "# before its trim on the exact sweeps, mV\nvos_target_mv {"
    foreach corner [dict get $design corners] {
        append text [format " %s %.2f" $corner [expr {1e3 * [dict get $est $corner vos_target]}]]
    }
    append text " }\n\npredictions {\n"
    dict for {corner point} $predictions {
        append text "    $corner {\n"
        dict for {key digits} $prediction_format {
            append text [format "        %-15s %.*f\n" $key $digits [dict get $point $key]]
        }
        append text "        sigma_terms    \{"
        dict for {term value} [dict get $point sigma_terms] {
            append text [format " %s %.3f" $term $value]
        }
        append text " \}\n    }\n"
    }
    append text "}\n\nmisses {\n"
    foreach miss $misses {
        lassign $miss row corner reason
        append text [format "    {%-15s %-8s {%s}}\n" $row $corner $reason]
    }
    append text "}\n\n# variants of M_BIAS and M_OS that could not be solved\ndropped {\n"
    foreach entry $dropped {
        lassign $entry role index corner reason
        append text [format "    {%-4s %2d %-8s {%s}}\n" $role $index $corner $reason]
    }
    append text "}\n"
    return $text
}

proc rgc::print_summary {design sizes predictions misses dropped} {
    variable device_order
    puts "sized [dict get $design name]"
    foreach role $device_order {
        set device [dict get $sizes $role]
        puts [format "  %-5s W %7.2f um  L %5.2f um  nf %2d  stack %d" $role \
            [dict get $device w] [dict get $device l] [dict get $device nf] [dict get $device stack]]
    }
    foreach role {cos cgo} {
        set cap [dict get $sizes $role]
        puts [format "  %-5s %d units of %g um by %g um" $role [dict get $cap units] \
            [dict get $cap w] [dict get $cap l]]
    }
    puts [format "  %-8s %8s %8s %8s %8s %8s %8s" corner V_OS V_DS V_DSAT I_DD R_OUT sigma]
    dict for {corner point} $predictions {
        puts [format "  %-8s %8.2f %8.2f %8.2f %8.3f %8.2f %8.3f" $corner \
            [dict get $point vos_mv] [dict get $point vds_ref_mv] [dict get $point vdsat_ref_mv] \
            [dict get $point idd_ua] [dict get $point rout_mohm] [dict get $point sigma_pct]]
    }
    foreach miss $misses {
        lassign $miss row corner reason
        puts "  predicted miss: $row at $corner: $reason"
    }
    foreach entry $dropped {
        lassign $entry role index corner reason
        puts "  dropped: $role variant $index at $corner: $reason"
    }
}

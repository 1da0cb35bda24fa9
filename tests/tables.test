# ------------------------------------------------------------------------
# tables.test
# Device tables, their lookups and the parallel runner
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {corners jobs tables} {
    source [file join $root tool $part.tcl]
}

set case_dir [file join $cases tables]
set big_folders {}

# ---------------------------------------------------------------- synthetic table

# A full-size table whose columns follow simple rules, so that every lookup
# has an answer by hand. With axis places il, iw, iv, is and grid step s:
#   log10 id_w = -15 + 0.1 (s + il + 2 iw + 3 iv + 4 is)
#   gm_id = 10 + l    gds_id = 1 + 1/wf    cgg_w = 1e-15 vds
#   cgd_w = 1e-16 (1 + vsb)    vth = 0.3 + 0.1 vsb    vdss = 0.05 + 0.5 vgs
proc synthetic_table {dir {device sg13_lv_nmos} {corner tt}} {
    set axes $rgc::table_axes
    set steps {}
    set tails {}
    for {set step 0} {$step < $rgc::vgs_count} {incr step} {
        set vgs [expr {$step * $rgc::vgs_step}]
        lappend steps [format "%5.3f\t" $vgs]
        lappend tails [format "%11.4e\n" [expr {0.05 + 0.5 * $vgs}]]
    }
    set currents {}
    for {set tenth 0} {$tenth < 200} {incr tenth} {
        lappend currents [format %11.4e [expr {10 ** (-15 + 0.1 * $tenth)}]]
    }

    set path [file join $dir ${device}_$corner.tsv]
    set handle [open $path w]
    fconfigure $handle -translation lf
    puts -nonewline $handle [rgc::table_header $device $corner]
    set il 0
    foreach l [dict get $axes l_um] {
        set iw 0
        foreach wf [dict get $axes wf_um] {
            set iv 0
            foreach vds [dict get $axes vds_v] {
                set is 0
                foreach vsb [dict get $axes vsb_v] {
                    set offset [expr {$il + 2 * $iw + 3 * $iv + 4 * $is}]
                    set head [format "%6.3f\t%6.3f\t%5.3f\t%5.3f\t" $l $wf $vds $vsb]
                    set middle [format "\t%11.4e\t%11.4e\t%11.4e\t%11.4e\t%11.4e\t" \
                        [expr {10.0 + $l}] [expr {1.0 + 1.0 / $wf}] [expr {1e-15 * $vds}] \
                        [expr {1e-16 * (1.0 + $vsb)}] [expr {0.3 + 0.1 * $vsb}]]
                    set block {}
                    set step 0
                    foreach text $steps tail $tails {
                        append block $head $text [lindex $currents $step+$offset] $middle $tail
                        incr step
                    }
                    puts -nonewline $handle $block
                    incr is
                }
                incr iv
            }
            incr iw
        }
        incr il
    }
    close $handle
    return $path
}

proc big_scratch {} {
    set dir [scratch]
    lappend ::big_folders $dir
    return $dir
}

set synthetic_dir [big_scratch]
synthetic_table $synthetic_dir
set synthetic [rgc::table_open sg13_lv_nmos tt $synthetic_dir]

# A copy of the synthetic table with LENGTH bytes at OFFSET replaced by TEXT
proc damaged_copy {offset text} {
    set dir [big_scratch]
    set path [file join $dir sg13_lv_nmos_tt.tsv]
    file copy [file join $::synthetic_dir sg13_lv_nmos_tt.tsv] $path
    set handle [open $path r+]
    fconfigure $handle -translation binary
    seek $handle $offset
    puts -nonewline $handle $text
    close $handle
    return $dir
}

# Byte offset of ROW (from 0) of the block at l 1, wf 1, vds 0.6, vsb 0.2
proc probe_offset {row} {
    set index [expr {((3 * 8 + 4) * 9 + 6) * 5 + 2}]
    return [expr {[dict get $::synthetic header]
        + ($index * $rgc::vgs_count + $row) * $rgc::table_row_bytes}]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# ---------------------------------------------------------------- interpolation by hand

# Between grid points in every axis, l 1.5 (t 0.5), wf 0.4 (t 0.625 in
# 1/wf, 0.5 in wf), vds 0.4 (t 2/3), vsb 0.25 (t 0.5). The blended offset is
# 3.5 + 2 (2.625) + 3 (4 + 2/3) + 4 (2.5) = 32.75 tenths, so at 1 nA/um
# V_GS = 0.6 - 0.3275 = 0.2725 V. Blending in wf instead of 1/wf gives
# 0.275 V, a doubled id_w 0.3025 V.
test tables-1.1 {V_GS between grid points in every axis} -body {
    near [dict get [rgc::table_at $synthetic 1.5 0.4 0.4 0.25 1e-9] vgs] 0.2725 2e-4
} -result ok

test tables-1.2 {other columns between grid points} -body {
    set point [rgc::table_at $synthetic 1.5 0.4 0.4 0.25 1e-9]
    list [near [dict get $point gm_id]  11.5     1e-3] \
         [near [dict get $point gds_id] 3.5      1e-3] \
         [near [dict get $point cgg_w]  4e-16    1e-20] \
         [near [dict get $point cgd_w]  1.25e-16 1e-20] \
         [near [dict get $point vth]    0.325    1e-4] \
         [near [dict get $point vdss]   0.18625  1e-4] \
         [dict get $point id_w]
} -result {ok ok ok ok ok ok 1e-9}

# id_w blends in log: 10^(-15 + 10 (0.2725) + 3.275) = 1 nA/um
test tables-1.3 {id_w at a given V_GS between grid points} -body {
    set point [rgc::table_vgs $synthetic 1.5 0.4 0.4 0.25 0.2725]
    list [near [expr {[dict get $point id_w] / 1e-9}] 1.0 1e-3] \
         [near [dict get $point gds_id] 3.5 1e-3] [dict get $point vgs]
} -result {ok ok 0.2725}

test tables-1.4 {a grid point is read alone} -body {
    set point [rgc::table_at $synthetic 1 1 0.6 0.2 1e-9]
    # offset 3 + 8 + 18 + 8 = 37 tenths, V_GS = 0.6 - 0.37
    list [near [dict get $point vgs] 0.23 2e-5] [near [dict get $point gm_id] 11.0 1e-4]
} -result {ok ok}

test tables-1.5 {V_GS on a grid row} -body {
    set point [rgc::table_vgs $synthetic 1 1 0.6 0.2 0.5]
    near [expr {log10([dict get $point id_w])}] [expr {-15 + 0.1 * (50 + 37)}] 1e-4
} -result ok

# ---------------------------------------------------------------- axis ends

proc axis_case {l wf vds vsb {id_w 1e-9}} {
    rgc::table_at $::synthetic $l $wf $vds $vsb $id_w
    return ok
}

set number 0
foreach {label arguments outcome} {
    {l 10}        {10 1 0.6 0.2}      ok
    {l 10.01}     {10.01 1 0.6 0.2}   {l_um = 10.01 is outside the table axis (0.13 to 10)}
    {l 10.001}    {10.001 1 0.6 0.2}  {l_um = 10.001 is outside the table axis (0.13 to 10)}
    {l 0.13}      {0.13 1 0.6 0.2}    ok
    {l 0.129}     {0.129 1 0.6 0.2}   {l_um = 0.129 is outside the table axis (0.13 to 10)}
    {wf 0.15}     {1 0.15 0.6 0.2}    ok
    {wf 0.149}    {1 0.149 0.6 0.2}   {wf_um = 0.149 is outside the table axis (0.15 to 10)}
    {wf 0.1499}   {1 0.1499 0.6 0.2}  {wf_um = 0.1499 is outside the table axis (0.15 to 10)}
    {wf 10}       {1 10 0.6 0.2}      ok
    {wf 10.01}    {1 10.01 0.6 0.2}   {wf_um = 10.01 is outside the table axis (0.15 to 10)}
    {vds 0.05}    {1 1 0.05 0.2}      ok
    {vds 0.049}   {1 1 0.049 0.2}     {vds_v = 0.049 is outside the table axis (0.05 to 1.2)}
    {vds 1.2}     {1 1 1.2 0.2}       ok
    {vds 1.21}    {1 1 1.21 0.2}      {vds_v = 1.21 is outside the table axis (0.05 to 1.2)}
    {vsb 0}       {1 1 0.6 0}         ok
    {vsb -0.01}   {1 1 0.6 -0.01}     {vsb_v = -0.01 is outside the table axis (0 to 0.4)}
    {vsb 0.4}     {1 1 0.6 0.4}       ok
    {vsb 0.41}    {1 1 0.6 0.41}      {vsb_v = 0.41 is outside the table axis (0 to 0.4)}
    {all top}     {10 10 1.2 0.4 2e-9} ok
    {all bottom}  {0.13 0.15 0.05 0}  ok
} {
    if {$outcome eq {ok}} {
        test tables-2.[incr number] "$label passes" -body {
            axis_case {*}$arguments
        } -result ok
    } else {
        test tables-2.[incr number] "$label fails" -body {
            axis_case {*}$arguments
        } -returnCodes error -result $outcome
    }
}

# At l 1 .. 2 the lowest id_w of the sweep is 10^-11.3 and 10^-11.2 A/um
test tables-2.[incr number] {id_w below the sweep fails} -body {
    axis_case 1 1 0.6 0.2 1e-20
} -returnCodes error -match glob -result {id_w = 1e-20 A/um is outside the sweep (* to * A/um) at l_um 1, wf_um 1, vds_v 0.6, vsb_v 0.2 of table sg13_lv_nmos_tt.tsv}
test tables-2.[incr number] {id_w above the sweep fails} -body {
    axis_case 1 1 0.6 0.2 1e5
} -returnCodes error -match glob -result {id_w = 100000 A/um is outside the sweep*}
test tables-2.[incr number] {id_w beyond the sweep of one neighbour fails} -body {
    axis_case 1.5 1 0.6 0.2 [expr {10 ** -11.25}]
} -returnCodes error -match glob -result {*outside the sweep*at l_um 2,*}
test tables-2.[incr number] {id_w inside both neighbours passes} -body {
    axis_case 1.5 1 0.6 0.2 [expr {10 ** -11.15}]
} -result ok
test tables-2.[incr number] {zero id_w fails} -body {
    axis_case 1 1 0.6 0.2 0
} -returnCodes error -result {id_w is not a positive number: '0'}
test tables-2.[incr number] {V_GS past the sweep fails} -body {
    rgc::table_vgs $synthetic 1 1 0.6 0.2 1.33
} -returnCodes error -result {vgs_v = 1.33 is outside the table axis (0 to 1.32)}
test tables-2.[incr number] {V_GS at the sweep end passes} -body {
    dict get [rgc::table_vgs $synthetic 1 1 0.6 0.2 1.32] vgs
} -result 1.32
test tables-2.[incr number] {length that is not a number fails} -body {
    axis_case 1u 1 0.6 0.2
} -returnCodes error -result {l_um is not a number: '1u'}

# ---------------------------------------------------------------- bad tables

test tables-3.1 {missing table fails} -body {
    rgc::table_open sg13_lv_nmos tt [scratch]
} -returnCodes error -match glob -result {table sg13_lv_nmos tt: *sg13_lv_nmos_tt.tsv does not exist (run rgcsize tables)}

test tables-3.2 {truncated table fails} -body {
    set dir [big_scratch]
    set path [file join $dir sg13_lv_nmos_tt.tsv]
    file copy [file join $synthetic_dir sg13_lv_nmos_tt.tsv] $path
    set handle [open $path r+]
    chan truncate $handle [expr {[file size $path] - 50}]
    close $handle
    rgc::table_open sg13_lv_nmos tt $dir
} -returnCodes error -match glob -result {table sg13_lv_nmos_tt.tsv: 49987073 bytes, not 49987123 (truncated or padded)}

test tables-3.3 {garbled number in a block that a lookup reads fails} -body {
    # gm_id of row 10 becomes " 1.1O00e+01"
    set dir [damaged_copy [expr {[probe_offset 9] + 44}] " 1.1O00e+01"]
    set handle [rgc::table_open sg13_lv_nmos tt $dir]
    rgc::table_at $handle 1 1 0.6 0.2 1e-9
} -returnCodes error -result {table sg13_lv_nmos_tt.tsv: garbled number in block 1292}

test tables-3.4 {a number split in two fails} -body {
    set dir [damaged_copy [expr {[probe_offset 9] + 44}] " 1.1 00e+01"]
    set handle [rgc::table_open sg13_lv_nmos tt $dir]
    rgc::table_at $handle 1 1 0.6 0.2 1e-9
} -returnCodes error -result {table sg13_lv_nmos_tt.tsv: garbled number in block 1292}

test tables-3.5 {row off its place fails} -body {
    set dir [damaged_copy [probe_offset 20] " 2.000"]
    set handle [rgc::table_open sg13_lv_nmos tt $dir]
    rgc::table_vgs $handle 1 1 0.6 0.2 0.5
} -returnCodes error -match glob -result {table sg13_lv_nmos_tt.tsv: row 21 of block 1292 is at 2.0 1.0 0.6 0.2 0.2*, not at 1 1 0.6 0.2}

test tables-3.6 {a lookup reads only the blocks it blends} -body {
    set dir [damaged_copy [expr {[probe_offset 9] + 44}] " 1.1O00e+01"]
    set handle [rgc::table_open sg13_lv_nmos tt $dir]
    near [dict get [rgc::table_at $handle 2 1 0.6 0.2 1e-9] vgs] 0.22 2e-5
} -result ok

proc case_table {name} {
    set dir [scratch]
    file copy [file join $::case_dir $name] [file join $dir sg13_lv_nmos_tt.tsv]
    return $dir
}

test tables-3.7 {header for other axes fails} -body {
    rgc::table_open sg13_lv_nmos tt [case_table other_axes.tsv]
} -returnCodes error -result {table sg13_lv_nmos_tt.tsv: header holds l_um 1, not 0.13 0.26 0.5 1 2 4 6 8 10}

test tables-3.8 {garbled header fails} -body {
    rgc::table_open sg13_lv_nmos tt [case_table garbled_header.tsv]
} -returnCodes error -match glob -result {table sg13_lv_nmos_tt.tsv: garbled header line '# l_um *'}

test tables-3.9 {pmos table under the nmos name fails} -body {
    rgc::table_open sg13_lv_nmos tt [case_table pmos_header.tsv]
} -returnCodes error -result {table sg13_lv_nmos_tt.tsv: header holds device sg13_lv_pmos, not sg13_lv_nmos}

test tables-3.10 {device nokit_nmos fails} -body {
    rgc::table_open nokit_nmos tt $synthetic_dir
} -returnCodes error -result {unknown device 'nokit_nmos' (known: sg13_lv_nmos, sg13_lv_pmos)}

test tables-3.11 {unknown corner fails} -body {
    rgc::table_open sg13_lv_nmos nn_hot $synthetic_dir
} -returnCodes error -match glob -result {unknown corner 'nn_hot'*}

test tables-3.12 {a table of another corner is refused} -body {
    set dir [scratch]
    file link -symbolic [file join $dir sg13_lv_nmos_ss_hot.tsv] \
        [file join $synthetic_dir sg13_lv_nmos_tt.tsv]
    rgc::table_open sg13_lv_nmos ss_hot $dir
} -returnCodes error -result {table sg13_lv_nmos_ss_hot.tsv: header holds corner tt, not ss_hot}

test tables-3.13 {checksum is cksum of the whole file} -body {
    set expected [lrange [exec cksum [file join $synthetic_dir sg13_lv_nmos_tt.tsv]] 0 1]
    expr {[rgc::table_checksum $synthetic] eq $expected}
} -result 1

test tables-3.14 {the stage refuses an unknown corner before running} -body {
    rgc::stage_tables {tt nn_hot} [scratch]
} -returnCodes error -match glob -result {unknown corner 'nn_hot'*}

# ---------------------------------------------------------------- against ngspice

# The built tt tables against operating points of single 0.22 um fingers,
# one on the grid and two between grid points in l, vds and vsb. ngspice
# is biased at the table's V_GS for the given id_w, and the V_GS error is
# ln(I_D / I_table) / (gm/ID) from the simulated point. Tolerances, on the
# grid and between grid points: V_GS 2 and 10 mV, gm/ID 2 and 5 %, vth 1 and
# 10 mV. A factor of 2 in id_w moves V_GS by ln 2 / (gm/ID), 40 mV or more
# below gm/ID = 17, so the V_GS bound catches it, like the others do for a
# factor of 2 in gm/ID or vth.
set check_points {
    sg13_lv_nmos {
        {on   1   0.6 0    1e-6}
        {off  1.5 0.4 0.15 1e-6}
        {off  1.5 0.4 0.15 2e-5}
    }
    sg13_lv_pmos {
        {on   1   0.6 0    1e-7}
        {off  1.5 0.4 0.15 1e-7}
        {off  1.5 0.4 0.15 5e-6}
    }
}

proc check_against_ngspice {device} {
    require_tool ngspice
    set path [require_file [file join $::build tables ${device}_tt.tsv]]
    set handle [rgc::table_open $device tt [file dirname $path]]
    set sign [expr {$device eq {sg13_lv_nmos} ? 1 : -1}]

    set deck "table check against operating points of $device\n"
    append deck ".lib cornerMOSlv.lib mos_tt\n.temp 27\n"
    set index 0
    set points {}
    foreach point [dict get $::check_points $device] {
        lassign $point kind l vds vsb id_w
        incr index
        set table [rgc::table_at $handle $l 0.22 $vds $vsb $id_w]
        lappend points [list $kind $id_w $table]
        append deck "vg$index g$index 0 [expr {$sign * [dict get $table vgs]}]\n"
        append deck "vd$index d$index 0 [expr {$sign * $vds}]\n"
        append deck "vb$index b$index 0 [expr {-$sign * $vsb}]\n"
        append deck "xm$index d$index g$index 0 b$index $device w=0.22u l=${l}u ng=1\n"
    }
    append deck ".control\nset num_threads=1\nop\n"
    for {set at 1} {$at <= $index} {incr at} {
        foreach quantity {ids gm vth} {
            append deck "print @n.xm$at.n$device\[$quantity\]\n"
        }
    }
    append deck ".endc\n.end\n"

    set dir [scratch]
    spill [file join $dir check.sp] $deck
    rgc::run_jobs [list [dict create label check dir $dir deck check.sp]]
    set log [slurp [file join $dir ngspice.log]]
    set found {}
    foreach {- at quantity value} [regexp -all -inline \
            {@n\.xm(\d+)\.n\w+\[(\w+)\]\s*=\s*(\S+)} $log] {
        dict set found $at $quantity [expr {abs($value)}]
    }

    set result {}
    set index 0
    foreach point $points {
        lassign $point kind id_w table
        incr index
        if {![dict exists $found $index vth]} {
            error "no operating point of xm$index in $dir/ngspice.log"
        }
        set ids [dict get $found $index ids]
        set gm_id [expr {[dict get $found $index gm] / $ids}]
        set vgs_error [expr {log($ids / ($id_w * 0.22)) / $gm_id}]
        set gm_error  [expr {[dict get $table gm_id] / $gm_id - 1}]
        set vth_error [expr {[dict get $table vth] - [dict get $found $index vth]}]
        if {$kind eq {on}} {
            set limits {0.002 0.02 0.001}
        } else {
            set limits {0.010 0.05 0.010}
        }
        set verdict ok
        foreach error [list $vgs_error $gm_error $vth_error] limit $limits \
                name {V_GS gm/ID vth} {
            if {abs($error) > $limit} {
                set verdict "$name off by [format %.4g $error]"
                break
            }
        }
        lappend result $verdict
        lappend ::check_errors [list $device $kind $id_w $vgs_error $gm_error $vth_error]
    }
    return $result
}

test tables-4.1 {nmos table against ngspice at a 0.22 um finger} -body {
    check_against_ngspice sg13_lv_nmos
} -result {ok ok ok}

test tables-4.2 {pmos table against ngspice at a 0.22 um finger} -body {
    check_against_ngspice sg13_lv_pmos
} -result {ok ok ok}

# ---------------------------------------------------------------- parallel runner

proc case_job {label deck} {
    set dir [scratch]
    file copy [file join $::case_dir $deck] [file join $dir $deck]
    return [dict create label $label dir $dir deck $deck]
}

proc with_jobs {count script} {
    set saved [expr {[info exists ::env(RGC_JOBS)] ? $::env(RGC_JOBS) : {}}]
    set ::env(RGC_JOBS) $count
    set status [catch {uplevel 1 $script} result options]
    if {$saved eq {}} {
        unset ::env(RGC_JOBS)
    } else {
        set ::env(RGC_JOBS) $saved
    }
    return -options $options $result
}

proc record {label done total} {
    lappend ::progress [list $label $done $total]
}

test tables-5.1 {progress is called once a job} -body {
    require_tool ngspice
    set ::progress {}
    set jobs [list [case_job first good.sp] [case_job second good.sp] [case_job third good.sp]]
    with_jobs 2 {rgc::run_jobs $jobs record}
    list [lsort [lmap entry $::progress {lindex $entry 0}]] \
         [lmap entry $::progress {lrange $entry 1 2}]
} -result {{first second third} {{1 3} {2 3} {3 3}}}

test tables-5.2 {each job runs in its own folder with the kit's start-up file} -body {
    require_tool ngspice
    set job [case_job divider good.sp]
    rgc::run_jobs [list $job]
    set dir [dict get $job dir]
    list [file exists [file join $dir .spiceinit]] \
         [regexp {v\(b\) = 5\.0+e-01} [slurp [file join $dir ngspice.log]]]
} -result {1 1}

test tables-5.3 {a job that fails raises with its label} -body {
    require_tool ngspice
    set jobs [list [case_job fine good.sp] [case_job broken unknown_subckt.sp]]
    with_jobs 2 {rgc::run_jobs $jobs}
} -returnCodes error -match glob -result {job broken failed: ngspice exited with status 1*unknown subckt*}

test tables-5.4 {an error line with exit status 0 raises with the label} -body {
    require_tool ngspice
    with_jobs 1 {rgc::run_jobs [list [case_job quiet error_line.sp]]}
} -returnCodes error -match glob -result {job quiet failed: ngspice reported: Error: no such vector*}

test tables-5.5 {jobs running when one fails end before the error} -body {
    require_tool ngspice
    set slow [case_job slow good.sp]
    set jobs [list [case_job broken unknown_subckt.sp] $slow]
    catch {with_jobs 2 {rgc::run_jobs $jobs}}
    regexp {Simulation executed} [slurp [file join [dict get $slow dir] ngspice.log]]
} -result 1

proc refuse {args} {
    error oops
}

test tables-5.6 {a failing progress command raises after the jobs end} -body {
    require_tool ngspice
    with_jobs 1 {rgc::run_jobs [list [case_job first good.sp]] refuse}
} -returnCodes error -result {progress of job first: oops}

test tables-5.7 {a bad RGC_JOBS fails} -body {
    with_jobs 0 {rgc::run_jobs [list [case_job first good.sp]]}
} -returnCodes error -result {RGC_JOBS is not a positive whole number: '0'}

test tables-5.8 {a missing deck fails with its label} -body {
    set job [dict create label lost dir [scratch] deck none.sp]
    rgc::run_jobs [list $job]
} -returnCodes error -match glob -result {job lost failed: deck none.sp does not exist*}

# ---------------------------------------------------------------- decks

test tables-6.1 {table deck: one thread, 72 fingers, 9 sweeps} -body {
    set deck [rgc::table_deck sg13_lv_pmos ss_hot]
    list [regexp -line {^set num_threads=1$} $deck] \
         [regexp -all -line {^xm\d+ d g 0 b sg13_lv_pmos w=\S+u l=\S+u ng=1$} $deck] \
         [regexp -all -line {^dc vg 0 -1.32 -0.01 vb 0 0.4 0.1$} $deck] \
         [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $deck] \
         [regexp -line {^\.temp 125$} $deck]
} -result {1 72 9 1 1}

foreach dir $big_folders {
    file delete -force $dir
}
cleanupTests

# ------------------------------------------------------------------------
# benchmark.tcl
# Times of rgcsize size against the ngspice operating points
# ------------------------------------------------------------------------

# Run from the project root after make and make tables-study:
#   tclsh doc/rgcsize/benchmark.tcl
# Sizes rgc_mirror_10u at its five corners and at seven (with sf and fs),
# counts the operating points that the size stage solves, and times one
# ngspice operating point of the whole mirror at each of the seven corners.

set argv {}
foreach part {
    corners design jobs tables sweep size predict sigma sizes_file check
    emit emit_schematic emit_benches emit_layout
} {
    source [file join tool $part.tcl]
}
set env(PDK) ihp-sg13g2
set work build/benchmark
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- tables of seven corners

set tables [file join $work tables]
file mkdir $tables
foreach folder {build/tables build/tables-study} {
    foreach path [glob -directory $folder *.tsv] {
        file link -symbolic [file join $tables [file tail $path]] [file normalize $path]
    }
}

# ---------------------------------------------------------------- counted stages

set solves 0
set lookups 0
rename rgc::lookup rgc::lookup_counted
proc rgc::lookup {args} {
    incr ::lookups
    return [rgc::lookup_counted {*}$args]
}
rename rgc::solve_op rgc::solve_op_counted
proc rgc::solve_op {args} {
    incr ::solves
    return [rgc::solve_op_counted {*}$args]
}
foreach stage {size_design sweep_all} {
    rename rgc::$stage rgc::${stage}_timed
    proc rgc::$stage {args} [string map [list @STAGE@ $stage] {
        set start [clock milliseconds]
        set result [rgc::@STAGE@_timed {*}$args]
        dict incr ::spent @STAGE@ [expr {[clock milliseconds] - $start}]
        return $result
    }]
}

proc size_at {corners} {
    global work tables
    set text [string map [list "corners   {tt ss_hot ff_cold ss_cold ff_hot}" "corners   {$corners}"] \
        [read [open designs/rgc_mirror_10u.tcl]]]
    set folder [file join $work [llength $corners]]
    file mkdir [file join $folder designs]
    set handle [open [file join $folder designs rgc_mirror_10u.tcl] w]
    puts -nonewline $handle $text
    close $handle

    set ::solves 0
    set ::lookups 0
    set ::spent {}
    set start [clock milliseconds]
    rgc::stage_size [file join $folder designs rgc_mirror_10u.tcl] $tables [file join $folder out]
    set total [expr {[clock milliseconds] - $start}]
    return [list $total $::solves $::spent $::lookups]
}

# ---------------------------------------------------------------- ngspice operating points

proc ngspice_ops {corners} {
    global work env
    set folder [rgc::spice_folder [file join $work ops]]
    file copy -force build/netlist/rgc_mirror_10u.spice $folder
    set bench [read [open build/views/rgc_mirror_10u/benches/op.sp]]
    set start [clock milliseconds]
    foreach corner $corners {
        set setting [rgc::corner $corner]
        set deck "operating point at $corner\n"
        append deck ".lib cornerMOSlv.lib [rgc::corner_lib $corner]\n.lib cornerCAP.lib cap_typ\n"
        append deck ".temp [dict get $setting temp]\n.param vdd=[dict get $setting vdd]\n"
        append deck ".include rgc_mirror_10u.spice\n"
        append deck [join [lrange [split $bench \n] 1 end] \n]
        set handle [open [file join $folder op_$corner.sp] w]
        puts $handle $deck
        close $handle
        set here [pwd]
        cd $folder
        exec env OMP_NUM_THREADS=1 ngspice -b op_$corner.sp > op_$corner.log 2>@1
        cd $here
    }
    return [expr {[clock milliseconds] - $start}]
}

set five  {tt ss_hot ff_cold ss_cold ff_hot}
set seven [concat $five sf fs]
set workers [rgc::job_limit]

foreach corners [list $five $seven] {
    lassign [size_at $corners] total solves spent lookups
    puts [format "size at %d corners: %.2f s in all, tables %.2f s, sweeps %.2f s, %d table lookups, %d operating points solved (%d workers)" \
        [llength $corners] [expr {$total / 1e3}] [expr {[dict get $spent size_design] / 1e3}] \
        [expr {[dict get $spent sweep_all] / 1e3}] $lookups $solves $workers]
}
set milliseconds [ngspice_ops $seven]
puts [format "ngspice operating point of the mirror: %.2f s for seven corners, %.3f s each, one after another" \
    [expr {$milliseconds / 1e3}] [expr {$milliseconds / 7e3}]]

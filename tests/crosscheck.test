# ------------------------------------------------------------------------
# crosscheck.test
# Predictions of rgcsize against the sign-off simulations
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set designs {rgc_mirror_10u 10 rgc_mirror_100u 100}

proc sizes_path {design} {
    return [file join $::build views $design sizes.tcl]
}

# The sign-off run must be newer than the sizes it judged
proc fresh {design} {
    set values_path [file join $::build signoff $design spec values.csv]
    if {[file mtime [require_file $values_path]] < [file mtime [require_file [sizes_path $design]]]} {
        error "values of $values_path are older than [sizes_path $design] (run make)"
    }
    return [list [rgc::read_dict_file [sizes_path $design] sizes] [read_values $values_path]]
}

proc compare {design row key tolerance kind} {
    lassign [fresh $design] sizes values
    set corners [dict keys [dict get $values $row]]
    if {$corners eq {}} {
        error "no $row figures"
    }
    set off {}
    foreach corner $corners {
        set predicted [dict get [rgc::prediction $sizes $corner] $key]
        set simulated [dict get $values $row $corner]
        set error [expr {$kind eq {relative} ? abs($predicted / $simulated - 1) : abs($predicted - $simulated)}]
        if {$error > $tolerance} {
            lappend off [format "%s: predicted %.4g, simulated %.4g" $corner $predicted $simulated]
        }
    }
    return $off
}

# ---------------------------------------------------------------- reader

test crosscheck-1.1 {a garbled values file fails} -body {
    set path [file join [scratch] values.csv]
    spill $path "row,where,value,unit,netlist\nsupply,tt,14.4\n"
    read_values $path
} -returnCodes error -match glob -result "*garbled line*"

test crosscheck-1.4 {a value that is not a number fails} -body {
    set path [file join [scratch] values.csv]
    spill $path "row,where,value,unit,netlist\nsupply,tt,fourteen,uA,layout\n"
    read_values $path
} -returnCodes error -match glob -result "*not a number*"

test crosscheck-1.2 {a values file with another header fails} -body {
    set path [file join [scratch] values.csv]
    spill $path "name,value\n"
    read_values $path
} -returnCodes error -match glob -result "*has the header*"

test crosscheck-1.3 {the mismatch row is read by its corner} -body {
    set path [file join [scratch] values.csv]
    spill $path "row,where,value,unit,netlist\nmismatch,\"tt, sigma of 30 samples\",0.70,%,layout\n"
    read_values $path
} -result {mismatch {tt 0.70}}

# ---------------------------------------------------------------- predictions against simulation

set number 0
foreach {design current} $designs {

    # The supply current of the Newton solve against the op testbench on
    # the extracted netlist, within 2 % at every corner
    test crosscheck-2.[incr number] "$design: predicted supply current within 2 %" -body {
        compare $design supply idd_ua 0.02 relative
    } -result {}

    # V_DS(REF) against the op testbench, within the 5 mV prediction target
    test crosscheck-2.[incr number] "$design: predicted V_DS(REF) within 5 mV" -body {
        compare $design vds_ref vds_ref_mv 5.0 absolute
    } -result {}

    # R_OUT from the g_m and r_ds of the solved point against the ac
    # testbench. 25 % catches a factor of 2 and a lost loop gain, which
    # would divide it by about 50.
    test crosscheck-2.[incr number] "$design: predicted output resistance within 25 %" -body {
        compare $design rout rout_mohm 0.25 relative
    } -result {}

    # The sigma estimate at tt against the 30-sample Monte Carlo of
    # signoff. A 30-sample sigma has a relative spread of 13 %, so 30 %
    # holds two of those and still catches a factor of 2.
    test crosscheck-2.[incr number] "$design: sigma estimate within 30 % of the Monte Carlo" -body {
        compare $design mismatch sigma_pct 0.30 relative
    } -result {}
}

# ---------------------------------------------------------------- predictions against a direct operating point

# One ngspice operating point of the schematic at tt with the op
# testbench's sources, reading the node voltages and the device values
# that sizes.tcl reports and no testbench prints
proc direct_op {design current} {
    require_tool ngspice
    set netlist [require_file [file join $::build netlist $design.spice]]
    set dir [scratch]
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    file copy $netlist [file join $dir cells.spice]
    set n  @n.xdut.xm_ref.nsg13_lv_nmos
    set b  @n.xdut.xm_br.nsg13_lv_nmos
    set pa @n.xdut.xm_par.nsg13_lv_pmos
    set ps @n.xdut.xm_psr_1.nsg13_lv_pmos
    set pd @n.xdut.xm_pd.nsg13_lv_pmos
    spill [file join $dir op.sp] [join [list \
        "direct operating point at tt" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" ".temp 27" \
        ".include cells.spice" \
        "vdd vdd 0 1.2" "iref vdd in ${current}u" "vout out 0 0.6" \
        "xdut in out vdd 0 $design" \
        ".control" "set num_threads=1" "op" \
        "echo \"value vin_mv \$&v(in)\"" \
        "echo \"value vy_mv \$&v(xdut.y)\"" \
        "echo \"value ids_ref \$&$n\[ids\]\"" \
        "echo \"value gm_ref \$&$n\[gm\]\"" \
        "echo \"value gds_ref \$&$n\[gds\]\"" \
        "echo \"value vdss_ref \$&$n\[vdss\]\"" \
        "echo \"value vth_b \$&$b\[vth\]\"" \
        "echo \"value iaux \$&$pa\[ids\]\"" \
        "echo \"value ios \$&$ps\[ids\]\"" \
        "echo \"value ibias \$&$pd\[ids\]\"" \
        "echo \"value iout \$&i(vout)\"" \
        ".endc" ".end"] \n]\n
    set here [pwd]
    cd $dir
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b op.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: $output"
    }
    set values {}
    foreach {- name value} [regexp -all -inline -line {^value (\w+) (\S+)$} $output] {
        if {![string is double -strict $value]} {
            error "ngspice printed $name as '$value'"
        }
        dict set values $name $value
    }
    if {[dict size $values] != 11} {
        error "ngspice printed [dict size $values] of 11 values"
    }
    return $values
}

# Bounds: 1 mV on node voltages, 1 % on currents and gm/ID, 2 % on g_ds,
# which a factor of 2 or a wrong branch passes nowhere
set number 0
foreach {design current} $designs {
    test crosscheck-3.[incr number] "$design: predicted operating point at tt against a direct ngspice operating point" -body {
        set point [rgc::prediction [rgc::read_dict_file [require_file [sizes_path $design]] sizes] tt]
        set op [direct_op $design $current]
        dict with op {}
        set checks [list \
            vin_mv         [expr {1e3 * $vin_mv}]                  1.0  absolute \
            vy_mv          [expr {1e3 * $vy_mv}]                   1.0  absolute \
            vdss_ref_mv    [expr {1e3 * abs($vdss_ref)}]           1.0  absolute \
            vth_b_mv       [expr {1e3 * abs($vth_b)}]              1.0  absolute \
            vov_ref_mv     [expr {1e3 * abs($ids_ref / $gm_ref)}]  0.01 relative \
            gm_id_ref      [expr {abs($gm_ref / $ids_ref)}]        0.01 relative \
            gds_id_ref     [expr {abs($gds_ref / $ids_ref)}]       0.02 relative \
            iaux_ua        [expr {1e6 * abs($iaux)}]               0.01 relative \
            ios_ua         [expr {1e6 * abs($ios)}]                0.01 relative \
            ibias_ua       [expr {1e6 * abs($ibias)}]              0.01 relative \
            iout_ratio_pct [expr {-100 * $iout / ($current * 1e-6)}] 0.01 absolute]
        set off {}
        foreach {key simulated tolerance kind} $checks {
            set predicted [dict get $point $key]
            set error [expr {$kind eq {relative} ? abs($predicted / $simulated - 1) : abs($predicted - $simulated)}]
            if {$error > $tolerance} {
                lappend off [format "%s: predicted %.5g, simulated %.5g" $key $predicted $simulated]
            }
        }
        set off
    } -result {}
}

cleanupTests

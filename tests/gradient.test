# ------------------------------------------------------------------------
# gradient.test
# Gradient study: device positions, gate sources and one hand check
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root study gradient.tcl]

set case_dir [file join $cases gradient]
set ext_text  [slurp [file join $case_dir small.ext]]
set flat_text [slurp [file join $case_dir small.spice]]

proc positions_of {ext_text flat_text} {
    set dir [scratch]
    spill [file join $dir flat.ext] $ext_text
    spill [file join $dir flat.spice] $flat_text
    read_positions [file join $dir flat.ext] [file join $dir flat.spice]
}

# ---------------------------------------------------------------- positions

test gradient-1.1 {positions follow the .ext points, parallel fingers in order} -body {
    set positions [positions_of $ext_text $flat_text]
    lmap index {1 2 3} {dict get $positions $index}
} -result {{sg13_lv_nmos 10.0 0.5} {sg13_lv_pmos -10.0 15.0} {sg13_lv_nmos 20.0 0.5}}

test gradient-1.2 {nmos gates are lowered and pmos gates raised by the shift} -body {
    set positions [positions_of $ext_text $flat_text]
    set text [shifted_netlist $flat_text $positions {1 0.002 2 0.003}]
    lsearch -all -inline -regexp [split $text \n] {^(X[123]|Vshift)}
} -result {{X1 a gate_shift_1 VSS VSS sg13_lv_nmos w=7u l=6u} {Vshift_1 g gate_shift_1 dc 2.000000e-03} {X2 VDD gate_shift_2 a VDD sg13_lv_pmos w=2u l=2.5u} {Vshift_2 gate_shift_2 g dc 3.000000e-03} {X3 VSS gate_shift_3 a VSS sg13_lv_nmos w=7u l=6u} {Vshift_3 g gate_shift_3 dc 0.000000e+00}}

# ---------------------------------------------------------------- refused inputs

test gradient-2.1 {a missing .ext file fails} -body {
    read_positions [file join [scratch] none.ext] [file join $case_dir small.spice]
} -returnCodes error -match glob -result {gradient: cannot read *none.ext}

test gradient-2.2 {a garbled device line fails} -body {
    positions_of [string map {"2000 100" "2000 1x0"} $ext_text] $flat_text
} -returnCodes error -match glob -result {*line 7: garbled device line}

test gradient-2.3 {an .ext file with no scale line fails} -body {
    positions_of [string map {"scale 1000 1 0.5" ""} $ext_text] $flat_text
} -returnCodes error -match glob -result {*device line before the scale line}

test gradient-2.4 {a flat netlist device with no .ext device fails} -body {
    positions_of $ext_text [string map {"w=2u l=2.5u" "w=3u l=2.5u"} $flat_text]
} -returnCodes error -match glob -result {*X2 has no device in the .ext file}

test gradient-2.5 {an .ext device left out of the flat netlist fails} -body {
    positions_of $ext_text [string map {"X3 VSS g a VSS sg13_lv_nmos w=7u l=6u\n" ""} $flat_text]
} -returnCodes error -match glob -result {*1 device(s) of sg13_lv_nmos not in the flat netlist}

test gradient-2.6 {an unparsed device line of the netlist fails} -body {
    set positions [positions_of $ext_text $flat_text]
    shifted_netlist "$flat_text\nX9 a b c sg13_hv_nmos w=1u l=1u\n" $positions {}
} -returnCodes error -match glob -result {*unparsed device line: X9*}

test gradient-2.7 {a device without a position fails} -body {
    set positions [positions_of $ext_text $flat_text]
    shifted_netlist "X7 a g VSS VSS sg13_lv_nmos w=7u l=6u\n" $positions {}
} -returnCodes error -match glob -result {*device X7 has no position}

# ---------------------------------------------------------------- hand check

# M_OUT alone 1 mV higher: I_OUT falls by gm/ID of M_OUT times 1 mV, with
# gm/ID from the sizing tool's prediction at tt
test gradient-3.1 {the shift of I_OUT for 1 mV on M_OUT matches gm/ID times 1 mV} -body {
    set name rgc_mirror_10u
    set cells [file join $::build signoff $name cells $name]
    set netlist_path [require_file [file join $::build signoff $name netlists $name.spice]]
    set positions [read_positions [require_file [file join $cells flat.ext]] \
        [require_file [file join $cells flat.spice]]]
    set text [slurp $netlist_path]
    set sizes [rgc::read_dict_file [require_file [file join $::build views $name sizes.tcl]] sizes]
    set gm_id [dict get $sizes predictions tt gm_id_ref]

    set dir [scratch]
    set ::env(PDK) ihp-sg13g2
    lassign [run_case $dir none $name [shifted_netlist $text $positions {}] tt] base
    set shifts {}
    foreach index [signature_devices $text y IN VSS] {
        dict set shifts $index 1e-3
    }
    lassign [run_case $dir out $name [shifted_netlist $text $positions $shifts] tt] moved
    set simulated [expr {$moved - $base}]
    set hand [expr {-100.0 * $gm_id * 1e-3}]
    set error [expr {abs($simulated / $hand - 1)}]
    expr {$error < 0.05 ? "ok" : "simulated $simulated %, hand $hand %"}
} -result ok

cleanupTests

# ------------------------------------------------------------------------
# scaling.test
# Sizing rules that follow I_REF: the power-up parts and the lengths
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {corners sweep predict sigma size sizes_file} {
    source [file join $root tool $part.tcl]
}

set rules $rgc::default_rules

# A design of the given currents in uA, I_OS at 0.5 % of I_REF
proc currents {iref iaux ibias} {
    return [dict create name case i_ref_ua $iref i_aux_ua $iaux i_os_ua [expr {0.005 * $iref}] \
        i_bias_ua $ibias]
}

# M_PD, M_OS and M_CAS of the 10 uA rules
set pd10 {w 20 l 2.5 nf 10 stack 1}
set parts10 {pd {w 20 l 2.5 nf 10 stack 1} os {w 6.28 l 6 nf 1 stack 4} cas {w 61.25 l 1.75 nf 7 stack 1}}

proc part {design role {parts {}}} {
    set all $::parts10
    foreach {key value} $parts {
        dict set all $key $value
    }
    return [dict get [rgc::size_powerup $design $::rules $all] $role]
}

proc area {device} {
    return [expr {[dict get $device w] * [dict get $device l] * [dict get $device stack]}]
}

# ---------------------------------------------------------------- the clamp, L = 50 um uA / I_REF

test scaling-1.1 {the clamp length follows one over I_REF} -body {
    list [part [currents 10 2 0.5] clamp] [part [currents 100 20 5] clamp]
} -result {{w 1 l 5 nf 1 stack 1} {w 1 l 0.5 nf 1 stack 1}}

test scaling-1.2 {a clamp of 10 um is one device, just past it a stack of two} -body {
    list [part [currents 5 1 0.25] clamp] [part [currents 4.9 1 0.25] clamp]
} -result {{w 1 l 10 nf 1 stack 1} {w 1 l 5.1 nf 1 stack 2}}

test scaling-1.3 {a clamp at the shortest length keeps its width, just past it the width grows} -body {
    list [part [currents 333 66 16] clamp] [part [currents 400 80 20] clamp]
} -result {{w 1 l 0.15 nf 1 stack 1} {w 1.2 l 0.15 nf 1 stack 1}}

# ---------------------------------------------------------------- the hold switch, 2.5 um2 at W/L = I_AUX / 2 uA

test scaling-2.1 {the hold switch keeps its area, its W/L follows I_AUX} -body {
    list [part [currents 10 2 0.5] hs] [part [currents 100 20 5] hs]
} -result {{w 1.58 l 1.6 nf 1 stack 1} {w 5 l 0.5 nf 1 stack 1}}

test scaling-2.2 {at twice the I_AUX the switch is root 2 wider and shorter} -body {
    list [part [currents 200 40 10] hs]
} -result {{w 7.07 l 0.35 nf 1 stack 1}}

# ---------------------------------------------------------------- M_HSEN, 20 nA at y = x

test scaling-2.3 {the sense stack is M_OS over I_OS / 20 nA at 2 um width} -body {
    list [part [currents 10 2 0.5] hsen] \
         [part [currents 100 20 5] hsen {os {w 28.89 l 2 nf 3 stack 4}}]
} -result {{w 2 l 9.55 nf 1 stack 2} {w 2 l 6.9 nf 1 stack 2}}

test scaling-2.4 {a sense stack of 10 um is one device, just past it a stack of two} -body {
    list [part [currents 10 2 0.5] hsen {os {w 3 l 1.5 nf 1 stack 4}}] \
         [part [currents 10 2 0.5] hsen {os {w 2.9 l 1.5 nf 1 stack 4}}]
} -result {{w 2 l 10 nf 1 stack 1} {w 2 l 5.15 nf 1 stack 2}}

# ---------------------------------------------------------------- M_HD, M_CAS at I_AUX over 6

test scaling-2.5 {the hold diode takes the length of M_CAS and W/L of M_CAS times I_AUX / I_REF / 6} -body {
    list [part [currents 10 2 0.5] hd] \
         [part [currents 100 20 5] hd {cas {w 193.6 l 0.55 nf 20 stack 1}}]
} -result {{w 2.04 l 1.75 nf 1 stack 1} {w 6.45 l 0.55 nf 1 stack 1}}

# ---------------------------------------------------------------- M_HP sources 9 times 20 nA from M_PD

test scaling-3.1 {M_HP takes the length of M_PD and W/L of 180 nA over I_BIAS} -body {
    list [part [currents 10 2 0.5] hp] \
         [part [currents 100 20 5] hp {pd {w 63.2 l 0.8 nf 10 stack 1}}]
} -result {{w 7.2 l 2.5 nf 1 stack 1} {w 2.28 l 0.8 nf 1 stack 1}}

# W/L of M_PD 8: 0.3 um needs I_BIAS 12 uA at 2.5 um
test scaling-3.2 {M_HP at 0.3 um keeps its length, just under it the length grows} -body {
    list [part [currents 20 4 12] hp] [part [currents 20 4 12.5] hp]
} -result {{w 0.3 l 2.5 nf 1 stack 1} {w 0.3 l 2.6 nf 1 stack 1}}

# ---------------------------------------------------------------- fixed parts

test scaling-4.1 {the inverter, M_HC and the gcr capacitor keep their size at any current} -body {
    list [part [currents 100 20 5] hin] [part [currents 100 20 5] hip] [part [currents 100 20 5] hc] \
         [part [currents 10 2 0.5] cgr] [part [currents 100 20 5] cgr]
} -result {{w 0.3 l 10 nf 1 stack 3} {w 0.3 l 2 nf 1 stack 1} {w 5 l 5 nf 1 stack 1} {w 20 l 10 nf 2 stack 1} {w 20 l 10 nf 2 stack 1}}

test scaling-4.3 {the twin takes the gate area of the sense stack at 10 um, shorter below 2 um by 10 um} -body {
    list [part [currents 10 2 0.5] htw] \
         [part [currents 10 2 0.5] htw {os {w 6 l 1.5 nf 1 stack 4}}]
} -result {{w 3.82 l 10 nf 1 stack 1} {w 2 l 5 nf 1 stack 1}}

test scaling-4.2 {no power-up part of the committed 100 uA sizes is larger than at 10 uA} -body {
    set small [rgc::read_dict_file [file join $root designs rgc_mirror_10u sizes.tcl] sizes]
    set large [rgc::read_dict_file [file join $root designs rgc_mirror_100u sizes.tcl] sizes]
    set grown {}
    foreach role [dict keys $rgc::powerup_roles] {
        if {[area [dict get $large $role]] > [area [dict get $small $role]] + 1e-9} {
            lappend grown $role
        }
    }
    set grown
} -result {}

test scaling-4.4 {a twin wider than 10 um takes fingers of at most 10 um} -body {
    list [part [currents 10 2 0.5] htw {os {w 3.2 l 6 nf 1 stack 4}}] \
         [part [currents 10 2 0.5] htw {os {w 0.78 l 6 nf 1 stack 4}}]
} -result {{w 7.52 l 10 nf 1 stack 1} {w 30.72 l 10 nf 4 stack 1}}

test scaling-4.5 {in the committed sizes of both mirrors the twin has the gate area of the sense stack} -body {
    set off {}
    foreach design {rgc_mirror_10u rgc_mirror_100u} {
        set sizes [rgc::read_dict_file [file join $root designs $design sizes.tcl] sizes]
        set sense [area [dict get $sizes hsen]]
        set twin  [area [dict get $sizes htw]]
        if {abs($sense - $twin) > 0.01 * $sense} {
            lappend off $design $sense $twin
        }
    }
    set off
} -result {}

# ---------------------------------------------------------------- missing and garbled inputs

test scaling-5.1 {a design without I_AUX fails} -body {
    rgc::size_powerup [dict remove [currents 10 2 0.5] i_aux_ua] $rules $parts10
} -returnCodes error -match glob -result "*the design has no key 'i_aux_ua'*"

test scaling-5.2 {rules without the clamp length fail} -body {
    rgc::size_powerup [currents 10 2 0.5] [dict remove $rules clamp_l_ua_um] $parts10
} -returnCodes error -match glob -result "*the rule set has no key 'clamp_l_ua_um'*"

test scaling-5.3 {an M_PD without a length fails} -body {
    rgc::size_powerup [currents 10 2 0.5] $rules [dict replace $parts10 pd {w 20 nf 10 stack 1}]
} -returnCodes error -match glob -result "*M_PD has no key 'l'*"

test scaling-5.4 {a garbled I_REF fails} -body {
    rgc::size_powerup [dict replace [currents 10 2 0.5] i_ref_ua 1O] $rules $parts10
} -returnCodes error -match glob -result "*i_ref_ua is not a number*"

test scaling-5.6 {sizes without M_OS fail} -body {
    rgc::size_powerup [currents 10 2 0.5] $rules [dict remove $parts10 os]
} -returnCodes error -match glob -result "*the sizes has no key 'os'*"

test scaling-5.7 {a garbled trip ratio fails} -body {
    rgc::size_powerup [currents 10 2 0.5] [dict replace $rules hold_trip_ratio nine] $parts10
} -returnCodes error -match glob -result "*hold_trip_ratio is not a number*"

test scaling-5.5 {a zero I_BIAS fails} -body {
    rgc::size_powerup [currents 10 2 0] $rules $parts10
} -returnCodes error -match glob -result "*i_bias_ua = 0 is below*"

# ---------------------------------------------------------------- lengths that follow I_REF

test scaling-6.1 {the scale is one at the rules' current and the root of ten at ten times it} -body {
    list [rgc::current_scale {i_ref_ua 10} $rules] \
         [format %.4f [rgc::current_scale {i_ref_ua 100} $rules]]
} -result {1.0 3.1623}

test scaling-6.3 {the committed 100 uA cascode and pmos keep the 10 uA gate area at ten times W/L} -body {
    set small [rgc::read_dict_file [file join $root designs rgc_mirror_10u sizes.tcl] sizes]
    set large [rgc::read_dict_file [file join $root designs rgc_mirror_100u sizes.tcl] sizes]
    set result {}
    foreach role {cas pd pa} {
        set a [dict get $small $role]
        set b [dict get $large $role]
        set area [expr {[area $b] / [area $a]}]
        set ratio [expr {([dict get $b w] / [dict get $b l]) / ([dict get $a w] / [dict get $a l])}]
        lappend result $role [expr {abs($area - 1) < 0.03}] [expr {abs($ratio - 10) < 0.5}]
    }
    set result
} -result {cas 1 1 pd 1 1 pa 1 1}

test scaling-6.2 {a garbled current of the rules fails} -body {
    rgc::current_scale {i_ref_ua 10} [dict replace $rules scale_ua ten]
} -returnCodes error -match glob -result "*scale_ua*"

cleanupTests

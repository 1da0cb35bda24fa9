# ------------------------------------------------------------------------
# design.test
# Design and sizes files, limits and the device list
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set design_text [slurp [file join $cases emit case_mirror.tcl]]
set sizes_text  [slurp [file join $cases emit case_sizes.tcl]]

proc load_texts {design_text sizes_text} {
    set dir [case_tree case_mirror $design_text $sizes_text]
    set design [rgc::load_design [file join $dir designs case_mirror.tcl]]
    return [rgc::load_sizes [file join $dir designs case_mirror sizes.tcl] $design]
}

# ---------------------------------------------------------------- good case

test design-1.1 {the paper's case loads} -body {
    set design [rgc::load_design [file join $root designs rgc_mirror_10u.tcl]]
    set sizes [rgc::load_sizes [file join $root designs rgc_mirror_10u sizes.tcl] $design]
    list [dict get $design i_ref_ua] [dict get $sizes ref]
} -result {10.0 {w 27.56   l 6.15   nf 4   stack 1}}

test design-1.2 {device list of the case} -body {
    set names {}
    foreach device [rgc::instances [load_texts $design_text $sizes_text]] {
        lappend names [dict get $device name]
    }
    lsort $names
} -result [lsort {M_REF M_CASR M_BR M_OSR_1 M_OSR_2 M_PAR C_OSR_1 C_OSR_2
                  M_OUT M_CASO M_BO M_OSO_1 M_OSO_2 M_PAO C_OSO_1 C_OSO_2
                  M_BIAS_1 M_BIAS_2 M_BIAS_3 M_BIAS_4 M_BIAS_5 M_BIAS_6 M_PD
                  M_PSR_1 M_PSR_2 M_PSO_1 M_PSO_2 C_GO_1 C_GO_2 C_GO_3 C_GO_4 C_GO_5
                  M_CLAMP M_HSEN_1 M_HSEN_2 M_HSEN_3 M_HTW M_HP M_HIN_1 M_HIN_2 M_HIN_3
                  M_HIP M_HC M_HS M_HD M_CGR}]

test design-1.6 {the power-up parts sit on their nets} -body {
    set pins {}
    foreach device [rgc::instances [load_texts $design_text $sizes_text]] {
        if {[dict get $device name] in {M_CLAMP M_HSEN_1 M_HSEN_3 M_HTW M_HP M_HIN_1 M_HIP M_HC M_HS M_HD}} {
            lappend pins [dict get $device name] [dict get $device pins]
        }
    }
    set pins
} -result {M_CLAMP {IN IN gcr VSS} M_HSEN_1 {hsense gbr hsen_1 VSS} M_HSEN_3 {hsen_2 gbr y VSS} M_HTW {x gbo x VSS} M_HP {hsense pb VDD VDD} M_HIN_1 {hold hsense hin_1 VSS} M_HIP {hold hsense VDD VDD} M_HC {VSS hold VSS VSS} M_HS {gco hold hz VSS} M_HD {hz hz VSS VSS}}

test design-1.7 {no gate of the hold sits on OUT} -body {
    set gates {}
    foreach device [rgc::instances [load_texts $design_text $sizes_text]] {
        if {[string match M_H* [dict get $device name]] && [lindex [dict get $device pins] 1] eq {OUT}} {
            lappend gates [dict get $device name]
        }
    }
    set gates
} -result {}

test design-1.5 {the gco capacitor sits on the output side alone} -body {
    set pins {}
    foreach device [rgc::instances [load_texts $design_text $sizes_text]] {
        if {[dict get $device role] eq {cgo}} {
            lappend pins [dict get $device pins]
        }
    }
    lsort -unique $pins
} -result {{gco VSS}}

test design-1.3 {stacks chain from drain to source} -body {
    set chain {}
    foreach device [rgc::instances [load_texts $design_text $sizes_text]] {
        if {[string match M_OSO_* [dict get $device name]]} {
            lappend chain [dict get $device pins]
        }
    }
    set chain
} -result {{gbo gbo oso_1 VSS} {oso_1 gbo y VSS}}

test design-1.4 {the two halves hold the same devices} -body {
    set halves {}
    foreach device [rgc::instances [load_texts $design_text $sizes_text]] {
        set name [dict get $device name]
        if {[regexp {^(M_CAS|M_B|M_OS|M_PA|M_PS|C_OS)([RO])(_\d+)?$} $name - base half index]} {
            dict lappend halves $half "$base$index [dict get $device w] [dict get $device l]"
        }
    }
    expr {[dict get $halves R] eq [dict get $halves O]}
} -result 1

# ---------------------------------------------------------------- missing keys

set number 0
foreach key $rgc::design_keys {
    test design-2.[incr number] "design without $key fails" -body {
        load_texts [drop_key $design_text $key] $sizes_text
    } -returnCodes error -match glob -result "*has no key '$key'*"
}
foreach key $rgc::target_keys {
    test design-2.[incr number] "targets without $key fail" -body {
        load_texts [drop_key $design_text $key targets] $sizes_text
    } -returnCodes error -match glob -result "*targets has no key '$key'*"
}
foreach key [concat design kit [dict keys $rgc::roles] cos cgo] {
    test design-2.[incr number] "sizes without $key fail" -body {
        load_texts $design_text [drop_key $sizes_text $key]
    } -returnCodes error -match glob -result "*has no key '$key'*"
}
foreach role [dict keys $rgc::roles] {
    foreach key $rgc::fet_keys {
        test design-2.[incr number] "sizes $role without $key fail" -body {
            load_texts $design_text [drop_key $sizes_text $key $role]
        } -returnCodes error -match glob -result "*$role has no key '$key'*"
    }
}
foreach cap {cos cgo} {
    foreach key $rgc::cap_keys {
        test design-2.[incr number] "sizes $cap without $key fail" -body {
            load_texts $design_text [drop_key $sizes_text $key $cap]
        } -returnCodes error -match glob -result "*$cap has no key '$key'*"
    }
}

# ---------------------------------------------------------------- garbled and missing files

test design-3.1 {garbled design file fails} -body {
    load_texts [slurp [file join $cases emit garbled_design.tcl]] $sizes_text
} -returnCodes error -match glob -result "*is garbled*"

test design-3.2 {garbled sizes file fails} -body {
    load_texts $design_text [slurp [file join $cases emit garbled_sizes.tcl]]
} -returnCodes error -match glob -result "*is garbled*"

test design-3.3 {missing design file fails} -body {
    rgc::load_design [file join [scratch] designs none.tcl]
} -returnCodes error -match glob -result "*does not exist*"

test design-3.4 {design with an odd word count fails} -body {
    load_texts "$design_text\nstray\n" $sizes_text
} -returnCodes error -match glob -result "*odd number of words*"

test design-3.5 {non-numeric width fails} -body {
    load_texts $design_text [set_key $sizes_text {b w} 5.2u]
} -returnCodes error -match glob -result "*b w is not a number*"

test design-3.6 {fractional finger count fails} -body {
    load_texts $design_text [set_key $sizes_text {ref nf} 2.5]
} -returnCodes error -match glob -result "*ref nf is not a positive whole number*"

# ---------------------------------------------------------------- kit

test design-4.1 {nokit in the design fails} -body {
    load_texts [slurp [file join $cases emit nokit_design.tcl]] $sizes_text
} -returnCodes error -match glob -result "*kit 'nokit', which is not supported*"

test design-4.2 {nokit in the sizes fails} -body {
    load_texts $design_text [slurp [file join $cases emit nokit_sizes.tcl]]
} -returnCodes error -match glob -result "*kit 'nokit', which is not supported*"

test design-4.3 {sizes of another design fail} -body {
    load_texts $design_text [set_key $sizes_text design other_mirror]
} -returnCodes error -match glob -result "*is for 'other_mirror'*"

# ---------------------------------------------------------------- limits at and just past each end

proc limit_case {path value} {
    load_texts $::design_text [set_key $::sizes_text $path $value]
    return ok
}

test design-5.1 {length at 10 um passes} -body {
    limit_case {cas l} 10.0
} -result ok
test design-5.2 {length just past 10 um fails} -body {
    limit_case {cas l} 10.01
} -returnCodes error -match glob -result "*cas l = 10.01 is above 10.0*"
test design-5.3 {length at 0.13 um passes} -body {
    limit_case {cas l} 0.13
} -result ok
test design-5.4 {length just under 0.13 um fails} -body {
    limit_case {cas l} 0.129
} -returnCodes error -match glob -result "*cas l = 0.129 is below 0.13*"
test design-5.5 {finger of 10 um passes} -body {
    limit_case {cas w} 40.0
} -result ok
test design-5.6 {finger just past 10 um fails} -body {
    limit_case {cas w} 40.04
} -returnCodes error -match glob -result "*cas finger width = 10.01 is above 10.0*"
test design-5.7 {finger of 0.15 um passes} -body {
    limit_case {ps w} 0.15
} -result ok
test design-5.8 {finger just under 0.15 um fails} -body {
    limit_case {ps w} 0.149
} -returnCodes error -match glob -result "*ps finger width = 0.149 is below 0.15*"
test design-5.9 {MIM unit at 30 um passes} -body {
    limit_case {cos w} 30.0
} -result ok
test design-5.10 {MIM unit just past 30 um fails} -body {
    limit_case {cos w} 30.01
} -returnCodes error -match glob -result "*cos w = 30.01 is above 30.0*"
test design-5.11 {bias finger unlike the ref finger fails} -body {
    limit_case {bias w} 6.6
} -returnCodes error -match glob -result "*bias finger 6.6x6.0 differs from ref finger 6.5x6.0*"
test design-5.14 {gco capacitor of 2 um passes} -body {
    limit_case {cgo l} 2.0
} -result ok
test design-5.15 {gco capacitor just under 2 um fails} -body {
    limit_case {cgo l} 1.99
} -returnCodes error -match glob -result "*cgo l = 1.99 is below 2.0*"
test design-5.16 {garbled gco capacitor fails} -body {
    limit_case cgo {w 28.0 l}
} -returnCodes error -match glob -result "*cgo is garbled*"

test design-5.12 {vdd_min above vdd_max fails} -body {
    load_texts [set_key $design_text vdd_min 1.33] $sizes_text
} -returnCodes error -match glob -result "*vdd_min is above vdd_max*"
test design-5.17 {corners without tt fail} -body {
    load_texts [set_key $design_text corners {ss_hot ff_hot}] $sizes_text
} -returnCodes error -match glob -result "*corners lack tt*"

test design-5.13 {unknown corner fails} -body {
    load_texts [set_key $design_text corners {tt nn_hot}] $sizes_text
} -returnCodes error -match glob -result "*unknown corner 'nn_hot'*"

cleanupTests

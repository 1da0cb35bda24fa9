# ------------------------------------------------------------------------
# sigma.tcl
# Mismatch estimate of the mirror ratio
# ------------------------------------------------------------------------

namespace eval rgc {
    # Pelgrom coefficients of sg13g2_moslv_mismatch.lib, V um and um.
    # Width and length errors are absolute, one draw an instance.
    variable mismatch {
        nmos {vt 3.9e-3  beta 5.0e-3   dw 4e-3  dl 2e-3}
        pmos {vt 2.2e-3  beta 3.3e-3   dw 4e-3  dl 2e-3}
    }
}

proc rgc::device_area {device} {
    return [expr {double([dict get $device w]) * [dict get $device l] * [dict get $device stack]}]
}

# Relative sigma of one device's current at a given gm/ID
proc rgc::current_sigma {kind device gm_id} {
    variable mismatch
    set coefficients [dict get $mismatch $kind]
    set root [expr {sqrt([device_area $device])}]
    set vt   [expr {$gm_id * [dict get $coefficients vt] / $root}]
    set beta [expr {[dict get $coefficients beta] / $root}]
    return [expr {hypot($vt, $beta)}]
}

# Sigma of V_GS of one device at a fixed current, V
proc rgc::gate_sigma {kind device gm_id} {
    variable mismatch
    set coefficients [dict get $mismatch $kind]
    set root [expr {sqrt([device_area $device])}]
    return [expr {hypot([dict get $coefficients vt], [dict get $coefficients beta] / $gm_id) / $root}]
}

# Terms of the sigma of 100 I_OUT / I_REF, in percent, and of V_X - V_Y
# in mV. POINT holds gm/ID of ref, b, os, pa and ps, g_ds/I_D of ref, and
# the currents iref and ios.
#   pair    V_TH of M_REF against M_OUT
#   beta    current factor of the pair
#   width   width and length errors, one draw a finger
#   offset  V_X - V_Y from M_B and M_OS, through g_ds / I_D
#   iaux    I_AUX mismatch through V_GS(B)
#   ios     I_OS mismatch through V_OS and directly
proc rgc::sigma_terms {sizes point} {
    variable mismatch
    set root2 [expr {sqrt(2.0)}]
    dict with point {}

    set ref [dict get $sizes ref]
    set root [expr {sqrt([device_area $ref])}]
    set n [dict get $mismatch nmos]
    set pair  [expr {$root2 * $gm_id_ref * [dict get $n vt] / $root}]
    set beta  [expr {$root2 * [dict get $n beta] / $root}]
    set fingers [dict get $ref nf]
    set dw [expr {[dict get $n dw] * sqrt($fingers) / [dict get $ref w]}]
    set dl [expr {[dict get $n dl] / sqrt($fingers) / [dict get $ref l]}]
    set width [expr {$root2 * hypot($dw, $dl)}]

    # V_X = V_GS(B) - V_GS(OS), each half on its own
    set b_gate  [gate_sigma nmos [dict get $sizes b] $gm_id_b]
    set os_gate [gate_sigma nmos [dict get $sizes os] $gm_id_os]
    set aux     [expr {[current_sigma pmos [dict get $sizes pa] $gm_id_pa] / $gm_id_b}]
    set offset_current [current_sigma pmos [dict get $sizes ps] $gm_id_ps]
    set os_current [expr {$offset_current / $gm_id_os}]

    set device_xy [expr {$root2 * hypot($b_gate, $os_gate)}]
    set aux_xy    [expr {$root2 * $aux}]
    set os_xy     [expr {$root2 * $os_current}]
    set sigma_xy  [expr {sqrt($device_xy ** 2 + $aux_xy ** 2 + $os_xy ** 2)}]

    set offset [expr {$gds_id_ref * $device_xy}]
    set iaux   [expr {$gds_id_ref * $aux_xy}]
    set ios    [expr {hypot($gds_id_ref * $os_xy, $root2 * $offset_current * $ios / $iref)}]

    set terms [dict create pair $pair beta $beta width $width offset $offset iaux $iaux ios $ios]
    set total 0.0
    dict for {name value} $terms {
        set total [expr {$total + $value ** 2}]
    }
    set result {}
    dict for {name value} $terms {
        dict set result $name [expr {100.0 * $value}]
    }
    return [dict create sigma_pct [expr {100.0 * sqrt($total)}] \
        sigma_terms $result sigma_vxy_mv [expr {1e3 * $sigma_xy}]]
}

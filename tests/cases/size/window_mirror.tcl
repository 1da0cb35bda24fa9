# ------------------------------------------------------------------------
# window_mirror.tcl
# Test case: the paper's case with a narrow V_DS(REF) window
# ------------------------------------------------------------------------

name      window_mirror
kit       ihp-sg13g2

i_ref_ua  10.0
i_aux_ua  2.0
i_os_ua   0.05
i_bias_ua 0.5

vdd_min   1.08
vdd_max   1.32
vout_min  0.35

corners   {tt ss_hot ff_cold ss_cold ff_hot}

targets {
    iout_error_pct      0.5
    rout_mohm           40
    sigma_pct           0.6
    vds_ref_tt_mv       {110 150}
    vds_ref_window_mv   {60 150}
    vds_ref_margin_mv   20
    vdsat_tracking_mv   10
    prediction_mv       5
    idd_ua              15.2
}

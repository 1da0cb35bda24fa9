# ------------------------------------------------------------------------
# rgc_mirror_100u.tcl
# The 100 uA regulated cascode mirror
# ------------------------------------------------------------------------

name      rgc_mirror_100u
kit       ihp-sg13g2

i_ref_ua  100.0
i_aux_ua  20.0
i_os_ua   0.5
i_bias_ua 5.0

vdd_min   1.08
vdd_max   1.32
vout_min  0.35

corners   {tt ss_hot ff_cold ss_cold ff_hot}

targets {
    iout_error_pct      0.5
    rout_mohm           4
    sigma_pct           0.6
    vds_ref_tt_mv       {110 150}
    vds_ref_window_mv   {60 200}
    vds_ref_margin_mv   20
    vdsat_tracking_mv   10
    prediction_mv       5
    idd_ua              152
}

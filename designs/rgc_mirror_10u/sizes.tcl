# ------------------------------------------------------------------------
# sizes.tcl
# Sizes and predictions of rgc_mirror_10u, written by rgcsize size
# ------------------------------------------------------------------------

# Widths are totals over the fingers and lengths are per segment of a
# series stack, in um. Figures are at V_OUT = 0.6 V.

design   rgc_mirror_10u
kit      ihp-sg13g2
origin   rgcsize
version  1.0

tables {
    sg13_lv_nmos_tt        2055763913 49987123
    sg13_lv_nmos_ss_hot    1449237269 49987128
    sg13_lv_nmos_ff_cold   546474563 49987129
    sg13_lv_nmos_ss_cold   1924285937 49987129
    sg13_lv_nmos_ff_hot    412131649 49987128
    sg13_lv_pmos_tt        4210361738 49987123
    sg13_lv_pmos_ss_hot    4079655157 49987128
    sg13_lv_pmos_ff_cold   3007810690 49987129
    sg13_lv_pmos_ss_cold   1835469667 49987129
    sg13_lv_pmos_ff_hot    3257560242 49987128
}

ref     {w 27.56   l 6.15   nf 4   stack 1}
cas     {w 61.25   l 1.75   nf 7   stack 1}
b       {w 5.51    l 6.15   nf 1   stack 1}
os      {w 7.78    l 6      nf 1   stack 4}
bias    {w 6.89    l 6.15   nf 1   stack 6}
pd      {w 20      l 2.5    nf 10  stack 1}
pa      {w 80      l 2.5    nf 40  stack 1}
ps      {w 8       l 2.5    nf 4   stack 4}
cos     {w 20      l 20     units 2}
cgo     {w 28      l 28     units 6}

# offset target of eq. (8) from the tables, which set the width of M_OS
# before its trim on the exact sweeps, mV
vos_target_mv { tt 179.01 ss_hot 133.19 ff_cold 192.81 ss_cold 257.43 ff_hot 69.69 }

predictions {
    tt {
        vos_mv          171.48
        vds_ref_mv      116.26
        vdsat_ref_mv    113.07
        vov_ref_mv      76.35
        vos_eq8_mv      180.35
        vth_ref_mv      182.38
        vth_b_mv        187.54
        vdss_ref_mv     154.14
        vin_mv          295.44
        vy_mv           116.48
        gm_id_ref       13.098
        gds_id_ref      2.390
        iaux_ua         1.9081
        ios_ua          0.04694
        ibias_ua        0.4699
        idd_ua          14.380
        iout_ratio_pct  100.054
        rout_mohm       70.84
        sigma_pct       0.624
        sigma_vxy_mv    1.156
        sigma_terms    { pair 0.555 beta 0.054 width 0.047 offset 0.247 iaux 0.096 ios 0.078 }
    }
    ss_hot {
        vos_mv          125.36
        vds_ref_mv      150.71
        vdsat_ref_mv    149.27
        vov_ref_mv      104.57
        vos_eq8_mv      132.55
        vth_ref_mv      137.71
        vth_b_mv        143.60
        vdss_ref_mv     202.71
        vin_mv          286.99
        vy_mv           151.07
        gm_id_ref       9.563
        gds_id_ref      2.002
        iaux_ua         1.8884
        ios_ua          0.04768
        ibias_ua        0.4664
        idd_ua          14.339
        iout_ratio_pct  100.066
        rout_mohm       55.92
        sigma_pct       0.473
        sigma_vxy_mv    1.160
        sigma_terms    { pair 0.405 beta 0.054 width 0.047 offset 0.208 iaux 0.083 ios 0.063 }
    }
    ff_cold {
        vos_mv          188.66
        vds_ref_mv      94.15
        vdsat_ref_mv    93.62
        vov_ref_mv      60.17
        vos_eq8_mv      193.72
        vth_ref_mv      194.35
        vth_b_mv        198.89
        vdss_ref_mv     123.63
        vin_mv          287.97
        vy_mv           94.31
        gm_id_ref       16.619
        gds_id_ref      2.795
        iaux_ua         1.9466
        ios_ua          0.04706
        ibias_ua        0.4749
        idd_ua          14.463
        iout_ratio_pct  100.041
        rout_mohm       82.40
        sigma_pct       0.778
        sigma_vxy_mv    1.152
        sigma_terms    { pair 0.704 beta 0.054 width 0.047 offset 0.288 iaux 0.112 ios 0.089 }
    }
    ss_cold {
        vos_mv          252.88
        vds_ref_mv      94.54
        vdsat_ref_mv    97.46
        vov_ref_mv      62.31
        vos_eq8_mv      256.92
        vth_ref_mv      257.83
        vth_b_mv        263.16
        vdss_ref_mv     125.56
        vin_mv          355.28
        vy_mv           94.67
        gm_id_ref       16.048
        gds_id_ref      2.909
        iaux_ua         1.8996
        ios_ua          0.04613
        ibias_ua        0.4698
        idd_ua          14.362
        iout_ratio_pct  100.035
        rout_mohm       76.51
        sigma_pct       0.762
        sigma_vxy_mv    1.154
        sigma_terms    { pair 0.680 beta 0.054 width 0.047 offset 0.300 iaux 0.118 ios 0.093 }
    }
    ff_hot {
        vos_mv          68.07
        vds_ref_mv      143.44
        vdsat_ref_mv    144.63
        vov_ref_mv      102.98
        vos_eq8_mv      69.20
        vth_ref_mv      75.12
        vth_b_mv        80.22
        vdss_ref_mv     200.31
        vin_mv          219.75
        vy_mv           144.19
        gm_id_ref       9.711
        gds_id_ref      2.253
        iaux_ua         1.9306
        ios_ua          0.04886
        ibias_ua        0.4732
        idd_ua          14.433
        iout_ratio_pct  100.163
        rout_mohm       43.42
        sigma_pct       0.491
        sigma_vxy_mv    1.147
        sigma_terms    { pair 0.411 beta 0.054 width 0.047 offset 0.233 iaux 0.093 ios 0.061 }
    }
}

misses {
    {sigma           tt       {sigma 0.624 % above 0.6 %}}
}

# variants of M_BIAS and M_OS that could not be solved
dropped {
}

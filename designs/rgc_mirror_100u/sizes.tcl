# ------------------------------------------------------------------------
# sizes.tcl
# Sizes and predictions of rgc_mirror_100u, written by rgcsize size
# ------------------------------------------------------------------------

# Widths are totals over the fingers and lengths are per segment of a
# series stack, in um. Figures are at V_OUT = 0.6 V.

design   rgc_mirror_100u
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

ref     {w 87.8    l 1.95   nf 10  stack 1}
cas     {w 193.6   l 0.55   nf 20  stack 1}
b       {w 17.56   l 1.95   nf 2   stack 1}
os      {w 28.89   l 2      nf 3   stack 4}
bias    {w 17.56   l 1.95   nf 2   stack 5}
pd      {w 63.2    l 0.8    nf 10  stack 1}
pa      {w 252.8   l 0.8    nf 40  stack 1}
ps      {w 25.28   l 0.8    nf 4   stack 4}
clamp   {w 1       l 0.5    nf 1   stack 1}
hsen    {w 2       l 8.1    nf 1   stack 2}
htw     {w 3.24    l 10     nf 1   stack 1}
hp      {w 2.28    l 0.8    nf 1   stack 1}
hin     {w 0.3     l 10     nf 1   stack 3}
hip     {w 0.3     l 2      nf 1   stack 1}
hc      {w 5       l 5      nf 1   stack 1}
hs      {w 5       l 0.5    nf 1   stack 1}
hd      {w 6.45    l 0.55   nf 1   stack 1}
cgr     {w 20      l 10     nf 2   stack 1}
cos     {w 26      l 26     units 2}
cgo     {w 28      l 28     units 8}

# offset target of eq. (8) from the tables, which set the width of M_OS
# before its trim on the exact sweeps, mV
vos_target_mv { tt 193.89 ss_hot 154.86 ff_cold 202.29 ss_cold 278.19 ff_hot 79.13 }

predictions {
    tt {
        vos_mv          185.85
        vds_ref_mv      114.72
        vdsat_ref_mv    114.31
        vov_ref_mv      77.02
        vos_eq8_mv      194.76
        vth_ref_mv      202.20
        vth_b_mv        202.20
        vdss_ref_mv     155.13
        vin_mv          316.51
        vy_mv           115.12
        gm_id_ref       12.983
        gds_id_ref      2.541
        iaux_ua         19.2101
        ios_ua          0.45722
        ibias_ua        4.6507
        idd_ua          143.996
        iout_ratio_pct  100.093
        rout_mohm       3.46
        sigma_pct       0.623
        sigma_vxy_mv    1.133
        sigma_terms    { pair 0.547 beta 0.054 width 0.050 offset 0.258 iaux 0.101 ios 0.079 }
    }
    ss_hot {
        vos_mv          143.86
        vds_ref_mv      149.05
        vdsat_ref_mv    149.35
        vov_ref_mv      104.52
        vos_eq8_mv      153.37
        vth_ref_mv      164.71
        vth_b_mv        164.71
        vdss_ref_mv     202.65
        vin_mv          314.07
        vy_mv           149.63
        gm_id_ref       9.567
        gds_id_ref      2.087
        iaux_ua         18.7203
        ios_ua          0.45990
        ibias_ua        4.5782
        idd_ua          142.951
        iout_ratio_pct  100.132
        rout_mohm       2.87
        sigma_pct       0.474
        sigma_vxy_mv    1.139
        sigma_terms    { pair 0.403 beta 0.054 width 0.050 offset 0.212 iaux 0.086 ios 0.065 }
    }
    ff_cold {
        vos_mv          198.36
        vds_ref_mv      93.72
        vdsat_ref_mv    95.60
        vov_ref_mv      61.12
        vos_eq8_mv      202.94
        vth_ref_mv      208.17
        vth_b_mv        208.17
        vdss_ref_mv     125.19
        vin_mv          303.78
        vy_mv           94.02
        gm_id_ref       16.362
        gds_id_ref      2.919
        iaux_ua         19.8828
        ios_ua          0.45414
        ibias_ua        4.7163
        idd_ua          145.402
        iout_ratio_pct  100.080
        rout_mohm       4.07
        sigma_pct       0.768
        sigma_vxy_mv    1.131
        sigma_terms    { pair 0.690 beta 0.054 width 0.050 offset 0.296 iaux 0.117 ios 0.089 }
    }
    ss_cold {
        vos_mv          273.98
        vds_ref_mv      92.17
        vdsat_ref_mv    100.09
        vov_ref_mv      63.56
        vos_eq8_mv      276.48
        vth_ref_mv      283.56
        vth_b_mv        283.56
        vdss_ref_mv     126.92
        vin_mv          383.65
        vy_mv           92.39
        gm_id_ref       15.733
        gds_id_ref      3.229
        iaux_ua         19.0334
        ios_ua          0.44201
        ibias_ua        4.6636
        idd_ua          143.627
        iout_ratio_pct  100.061
        rout_mohm       3.56
        sigma_pct       0.761
        sigma_vxy_mv    1.131
        sigma_terms    { pair 0.663 beta 0.054 width 0.050 offset 0.327 iaux 0.130 ios 0.098 }
    }
    ff_hot {
        vos_mv          73.62
        vds_ref_mv      144.19
        vdsat_ref_mv    143.90
        vov_ref_mv      102.56
        vos_eq8_mv      78.99
        vth_ref_mv      89.75
        vth_b_mv        89.75
        vdss_ref_mv     200.46
        vin_mv          233.65
        vy_mv           145.21
        gm_id_ref       9.750
        gds_id_ref      2.231
        iaux_ua         19.1795
        ios_ua          0.47117
        ibias_ua        4.6266
        idd_ua          143.945
        iout_ratio_pct  100.224
        rout_mohm       2.62
        sigma_pct       0.487
        sigma_vxy_mv    1.127
        sigma_terms    { pair 0.411 beta 0.054 width 0.050 offset 0.227 iaux 0.090 ios 0.060 }
    }
}

misses {
    {rout            tt       {R_OUT 3.5 MOhm below 4 MOhm}}
    {sigma           tt       {sigma 0.623 % above 0.6 %}}
    {rout            ss_hot   {R_OUT 2.9 MOhm below 4 MOhm}}
    {rout            ss_cold  {R_OUT 3.6 MOhm below 4 MOhm}}
    {rout            ff_hot   {R_OUT 2.6 MOhm below 4 MOhm}}
}

# variants of M_BIAS and M_OS that could not be solved
dropped {
}

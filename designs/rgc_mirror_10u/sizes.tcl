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
b       {w 5.52    l 6.15   nf 2   stack 1}
os      {w 6.28    l 6      nf 1   stack 4}
bias    {w 6.89    l 6.15   nf 1   stack 6}
pd      {w 20      l 2.5    nf 10  stack 1}
pa      {w 80      l 2.5    nf 40  stack 1}
ps      {w 8       l 2.5    nf 4   stack 4}
clamp   {w 1       l 5      nf 1   stack 1}
hsen    {w 2       l 7.15   nf 1   stack 3}
htw     {w 4.29    l 10     nf 1   stack 1}
hp      {w 7.2     l 2.5    nf 1   stack 1}
hin     {w 0.3     l 10     nf 1   stack 3}
hip     {w 0.3     l 2      nf 1   stack 1}
hc      {w 5       l 5      nf 1   stack 1}
hs      {w 1.58    l 1.6    nf 1   stack 1}
hd      {w 2.04    l 1.75   nf 1   stack 1}
cgr     {w 20      l 10     nf 2   stack 1}
cos     {w 20      l 20     units 2}
cgo     {w 28      l 28     units 6}

# offset target of eq. (8) from the tables, which set the width of M_OS
# before its trim on the exact sweeps, mV
vos_target_mv { tt 189.93 ss_hot 146.10 ff_cold 201.84 ss_cold 269.61 ff_hot 79.45 }

predictions {
    tt {
        vos_mv          184.14
        vds_ref_mv      115.59
        vdsat_ref_mv    113.20
        vov_ref_mv      76.50
        vos_eq8_mv      192.93
        vth_ref_mv      182.38
        vth_b_mv        199.92
        vdss_ref_mv     154.20
        vin_mv          295.57
        vy_mv           115.81
        gm_id_ref       13.071
        gds_id_ref      2.441
        iaux_ua         1.9116
        ios_ua          0.04702
        ibias_ua        0.4707
        idd_ua          14.388
        iout_ratio_pct  100.053
        rout_mohm       69.23
        sigma_pct       0.628
        sigma_vxy_mv    1.175
        sigma_terms    { pair 0.554 beta 0.054 width 0.047 offset 0.257 iaux 0.099 ios 0.082 }
    }
    ss_hot {
        vos_mv          140.54
        vds_ref_mv      149.28
        vdsat_ref_mv    149.58
        vov_ref_mv      104.94
        vos_eq8_mv      147.12
        vth_ref_mv      137.71
        vth_b_mv        158.25
        vdss_ref_mv     202.86
        vin_mv          287.29
        vy_mv           149.64
        gm_id_ref       9.529
        gds_id_ref      2.069
        iaux_ua         1.8945
        ios_ua          0.04782
        ibias_ua        0.4679
        idd_ua          14.353
        iout_ratio_pct  100.081
        rout_mohm       54.04
        sigma_pct       0.477
        sigma_vxy_mv    1.181
        sigma_terms    { pair 0.404 beta 0.054 width 0.047 offset 0.218 iaux 0.086 ios 0.068 }
    }
    ff_cold {
        vos_mv          199.17
        vds_ref_mv      93.92
        vdsat_ref_mv    93.65
        vov_ref_mv      60.22
        vos_eq8_mv      204.35
        vth_ref_mv      194.35
        vth_b_mv        209.17
        vdss_ref_mv     123.64
        vin_mv          288.01
        vy_mv           94.08
        gm_id_ref       16.607
        gds_id_ref      2.818
        iaux_ua         1.9478
        ios_ua          0.04708
        ibias_ua        0.4752
        idd_ua          14.465
        iout_ratio_pct  100.041
        rout_mohm       81.76
        sigma_pct       0.781
        sigma_vxy_mv    1.172
        sigma_terms    { pair 0.704 beta 0.054 width 0.047 offset 0.296 iaux 0.114 ios 0.093 }
    }
    ss_cold {
        vos_mv          264.24
        vds_ref_mv      96.35
        vdsat_ref_mv    97.15
        vov_ref_mv      61.92
        vos_eq8_mv      271.13
        vth_ref_mv      257.83
        vth_b_mv        276.66
        vdss_ref_mv     125.41
        vin_mv          354.98
        vy_mv           96.49
        gm_id_ref       16.149
        gds_id_ref      2.717
        iaux_ua         1.8895
        ios_ua          0.04589
        ibias_ua        0.4674
        idd_ua          14.339
        iout_ratio_pct  100.035
        rout_mohm       81.86
        sigma_pct       0.758
        sigma_vxy_mv    1.174
        sigma_terms    { pair 0.684 beta 0.054 width 0.047 offset 0.285 iaux 0.111 ios 0.089 }
    }
    ff_hot {
        vos_mv          80.54
        vds_ref_mv      141.61
        vdsat_ref_mv    145.04
        vov_ref_mv      103.48
        vos_eq8_mv      80.43
        vth_ref_mv      75.12
        vth_b_mv        91.66
        vdss_ref_mv     200.51
        vin_mv          220.17
        vy_mv           142.34
        gm_id_ref       9.664
        gds_id_ref      2.344
        iaux_ua         1.9391
        ios_ua          0.04906
        ibias_ua        0.4752
        idd_ua          14.452
        iout_ratio_pct  100.160
        rout_mohm       41.39
        sigma_pct       0.498
        sigma_vxy_mv    1.169
        sigma_terms    { pair 0.409 beta 0.054 width 0.047 offset 0.247 iaux 0.097 ios 0.069 }
    }
}

misses {
    {sigma           tt       {sigma 0.628 % above 0.6 %}}
}

# variants of M_BIAS and M_OS that could not be solved
dropped {
}

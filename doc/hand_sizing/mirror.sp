* ------------------------------------------------------------------------
* mirror.sp
* Parameterised mirror for the hand-sizing runs
* ------------------------------------------------------------------------

.subckt mirror in out vdd vss
+ wref=26u nref=4 lref=6u wcas=61.25u ncas=7 lcas=1.75u wb=5.2u lb=6u
+ wos=5u los=6u wbias=6.5u lbias=6u
+ wpd=20u npd=10 wpa=80u npa=40 wps=8u nps=4 lp=2.5u wc=20u wgo=28u cgr_test=1a

* matched pair and cascodes
xmref  x   in  vss vss sg13_lv_nmos w={wref} l={lref} ng={nref}
xmout  y   in  vss vss sg13_lv_nmos w={wref} l={lref} ng={nref}
xmcasr in  gcr x   vss sg13_lv_nmos w={wcas} l={lcas} ng={ncas}
xmcaso out gco y   vss sg13_lv_nmos w={wcas} l={lcas} ng={ncas}

* loop amplifiers and offset generators
xmbr   gcr   gbr vss   vss sg13_lv_nmos w={wb} l={lb} ng=1
xmbo   gco   gbo vss   vss sg13_lv_nmos w={wb} l={lb} ng=1
xmosr1 gbr   gbr osr_1 vss sg13_lv_nmos w={wos} l={los} ng=1
xmosr2 osr_1 gbr x     vss sg13_lv_nmos w={wos} l={los} ng=1
xmoso1 gbo   gbo oso_1 vss sg13_lv_nmos w={wos} l={los} ng=1
xmoso2 oso_1 gbo y     vss sg13_lv_nmos w={wos} l={los} ng=1
xcosr1 gbr x cap_cmim w={wc} l={wc}
xcosr2 gbr x cap_cmim w={wc} l={wc}
xcoso1 gbo y cap_cmim w={wc} l={wc}
xcoso2 gbo y cap_cmim w={wc} l={wc}

* bias
xmb1 pb     in bias_1 vss sg13_lv_nmos w={wbias} l={lbias} ng=1
xmb2 bias_1 in bias_2 vss sg13_lv_nmos w={wbias} l={lbias} ng=1
xmb3 bias_2 in bias_3 vss sg13_lv_nmos w={wbias} l={lbias} ng=1
xmb4 bias_3 in bias_4 vss sg13_lv_nmos w={wbias} l={lbias} ng=1
xmb5 bias_4 in bias_5 vss sg13_lv_nmos w={wbias} l={lbias} ng=1
xmb6 bias_5 in vss    vss sg13_lv_nmos w={wbias} l={lbias} ng=1
xmpd  pb  pb vdd vdd sg13_lv_pmos w={wpd} l={lp} ng={npd}
xmpar gcr pb vdd vdd sg13_lv_pmos w={wpa} l={lp} ng={npa}
xmpao gco pb vdd vdd sg13_lv_pmos w={wpa} l={lp} ng={npa}
xmpsr1 gbr pb psr_1 vdd sg13_lv_pmos w={wps} l={lp} ng={nps}
xmpsr2 psr_1 pb psr_2 vdd sg13_lv_pmos w={wps} l={lp} ng={nps}
xmpsr3 psr_2 pb psr_3 vdd sg13_lv_pmos w={wps} l={lp} ng={nps}
xmpsr4 psr_3 pb vdd vdd sg13_lv_pmos w={wps} l={lp} ng={nps}
xmpso1 gbo pb pso_1 vdd sg13_lv_pmos w={wps} l={lp} ng={nps}
xmpso2 pso_1 pb pso_2 vdd sg13_lv_pmos w={wps} l={lp} ng={nps}
xmpso3 pso_2 pb pso_3 vdd sg13_lv_pmos w={wps} l={lp} ng={nps}
xmpso4 pso_3 pb vdd vdd sg13_lv_pmos w={wps} l={lp} ng={nps}

* margin probe on gcr, an ideal capacitor kept at 1 aF in the design runs
cgrtest gcr vss {cgr_test}

* output cascode gate delay, units of cap_cmim
xcgo1 gco vss cap_cmim w={wgo} l={wgo}
xcgo2 gco vss cap_cmim w={wgo} l={wgo}
xcgo3 gco vss cap_cmim w={wgo} l={wgo}
xcgo4 gco vss cap_cmim w={wgo} l={wgo}
xcgo5 gco vss cap_cmim w={wgo} l={wgo}
xcgo6 gco vss cap_cmim w={wgo} l={wgo}
.ends

run_jobs case, an unknown subcircuit
* ------------------------------------------------------------------------
* unknown_subckt.sp
* run_jobs test deck that ngspice refuses, exit status 1
* ------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
vg  g 0 0.6
xm1 g g 0 0 sg13_lv_nmoz w=1u l=1u ng=1

.control
set num_threads=1
op
.endc

.end

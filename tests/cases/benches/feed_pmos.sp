* ------------------------------------------------------------------------
* feed_pmos.sp
* Ideal stand-in of the kit pmos feeding IN
* ------------------------------------------------------------------------

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
gchannel  s  d  s  g  1m
.ends

# ------------------------------------------------------------------------
# real_sizes.tcl
# Test case: hand sizes of rgc_mirror_10u with the hand-sizing tt figures
# ------------------------------------------------------------------------

# The prediction holds the tt row of doc/hand_sizing.rst, which came from
# its own ngspice deck on the schematic.

design  rgc_mirror_10u
kit     ihp-sg13g2
origin  hand

ref     {w 26.0  l 6.0   nf 4   stack 1}
cas     {w 61.25 l 1.75  nf 7   stack 1}
b       {w 5.2   l 6.0   nf 1   stack 1}
os      {w 5.0   l 6.0   nf 1   stack 2}
bias    {w 6.5   l 6.0   nf 1   stack 6}
pd      {w 20.0  l 2.5   nf 10  stack 1}
pa      {w 80.0  l 2.5   nf 40  stack 1}
ps      {w 8.0   l 2.5   nf 4   stack 4}
cos     {w 20.0  l 20.0  units 2}
cgo     {w 28.0  l 28.0  units 6}

predictions {
    tt  {vos_mv 172.0  vds_ref_mv 119.3  vdsat_ref_mv 115.0}
}

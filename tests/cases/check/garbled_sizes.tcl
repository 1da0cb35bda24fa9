# ------------------------------------------------------------------------
# garbled_sizes.tcl
# Test case: sizes of case_check with an unclosed brace
# ------------------------------------------------------------------------

design  case_check
kit     ihp-sg13g2
origin  hand

ref     {w 26.0  l 6.0   nf 4   stack 1}
cas     {w 35.0  l 1.0   nf 4   stack 1}
b       {w 5.2   l 6.0   nf 1   stack 1}
os      {w 5.0   l 6.0   nf 1   stack 2}
bias    {w 6.5   l 6.0   nf 1   stack 6}
pd      {w 20.0  l 1.0   nf 10  stack 1}
pa      {w 80.0  l 1.0   nf 40  stack 1}
ps      {w 2.0   l 1.0   nf 1   stack 1}
clamp   {w 1     l 5     nf 1   stack 1}
hsen    {w 2     l 7.15  nf 1   stack 3}
htw     {w 4.29  l 10    nf 1   stack 1}
hp      {w 7.2   l 2.5   nf 1   stack 1}
hin     {w 0.3   l 10    nf 1   stack 3}
hip     {w 0.3   l 2     nf 1   stack 1}
hc      {w 5     l 5     nf 1   stack 1}
hs      {w 1.58  l 1.6   nf 1   stack 1}
hd      {w 2.04  l 1.75  nf 1   stack 1}
cgr     {w 20    l 10    nf 2   stack 1}
cos     {w 20.0  l 20.0  units 2}
cgo     {w 28.0  l 28.0  units 5}

predictions {
    tt  {vos_mv 170.0  vds_ref_mv 120.0  vdsat_ref_mv 118.0
}

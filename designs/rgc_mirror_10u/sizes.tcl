# ------------------------------------------------------------------------
# sizes.tcl
# Hand-written sizes of rgc_mirror_10u
# ------------------------------------------------------------------------

# Chosen from the ngspice runs in doc/hand_sizing.rst. Widths are totals
# over the fingers, lengths are per segment of a series stack, in um.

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

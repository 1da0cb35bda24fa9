# ------------------------------------------------------------------------
# nokit_sizes.tcl
# Test case: sizes for an unknown kit
# ------------------------------------------------------------------------

design  case_mirror
kit     nokit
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
hp      {w 2     l 2.5   nf 1   stack 1}
hn      {w 1     l 4     nf 1   stack 1}
hs      {w 0.5   l 2     nf 1   stack 1}
cgr     {w 20    l 10    nf 2   stack 1}
cos     {w 20.0  l 20.0  units 2}
cgo     {w 28.0  l 28.0  units 5}

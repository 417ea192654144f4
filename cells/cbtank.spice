* centre-tapped resonators on the cb collector pairs, lumped, outside the drawn core
.subckt cbtank ci_p ci_n cq_p cq_n raili railq gnd

* the n half is written from its collector to the rail, so a positive k couples the differential mode
* and the pair looks like 2 x 1.5 x 140 ph differentially and 2 x 70 ph in common mode, which resonates above the band
* series loss for a differential q of 12 at 38 ghz
lhip raili rhip 140p
rhip rhip ci_p 4.18
lhin rhin raili 140p
rhin ci_n rhin 4.18
khi lhip lhin 0.5

lhqp railq rhqp 140p
rhqp rhqp cq_p 4.18
lhqn rhqn railq 140p
rhqn cq_n rhqn 4.18
khq lhqp lhqn 0.5

* estimated wire loads of the collector and vga input nets, kept here while the whole circuit still simulates
* the core's schematic
xwip ci_p gnd cparasitic c=10f
xwin ci_n gnd cparasitic c=10f
xwqp cq_p gnd cparasitic c=10f
xwqn cq_n gnd cparasitic c=10f

.ends cbtank

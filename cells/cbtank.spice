* centre-tapped resonators on the cb collector pairs, lumped, outside the drawn core
.subckt cbtank ci_p ci_n cq_p cq_n raili railq gnd

* the n half is written from its collector to the rail, so a positive k couples the differential mode
* and the pair looks like 2 x 1.5 x 67 ph differentially and 2 x 34 ph in common mode, which resonates above the band
* series loss for a differential q of 12 at 38 ghz
lhip raili rhip 67p
rhip rhip ci_p 2.0
lhin rhin raili 67p
rhin ci_n rhin 2.0
khi lhip lhin 0.5

lhqp railq rhqp 67p
rhqp rhqp cq_p 2.0
lhqn rhqn railq 67p
rhqn cq_n rhqn 2.0
khq lhqp lhqn 0.5

.ends cbtank

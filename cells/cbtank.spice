* centre-tapped resonators on the cb collector pairs, lumped, outside the drawn core
.subckt cbtank ci_p ci_n cq_p cq_n raili railq

* the n half is written from its collector to the rail, so a positive k couples the differential mode
* and the pair looks like 2 x 1.5 x 107 ph differentially and 2 x 54 ph in common mode, which resonates above the band
* series loss for a differential q of 12 at 38 ghz
lhip raili rhip 107p
rhip rhip ci_p 3.2
lhin rhin raili 107p
rhin ci_n rhin 3.2
khi lhip lhin 0.5

lhqp railq rhqp 107p
rhqp rhqp cq_p 3.2
lhqn rhqn railq 107p
rhqn cq_n rhqn 3.2
khq lhqp lhqn 0.5

.ends cbtank

* centre-tapped inductor across the summing nodes, lumped, outside the drawn core
.subckt outtank sum_p sum_n tap gnd

* the tap carries the vgas' dump current back to the summing nodes' loads, so their dc stays the same in every code
* 2 x 800 ph at k = 0.5 is 2.4 nh differentially, which resonates with the summing nodes well below the band
* a smaller pair cancels more of the nodes' capacitance in the band, and the tables then drift more at slow_cold
* the n half is written from its end to the tap, so a positive k couples the differential mode
* series loss for a differential q of 12 at 38 ghz
lop tap rop 800p
rop rop sum_p 23.8
lon ron tap 800p
ron sum_n ron 23.8
ko lop lon 0.5

.ends outtank

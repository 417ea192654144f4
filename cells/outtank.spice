* centre-tapped inductor across the summing nodes, lumped, outside the drawn core
.subckt outtank sum_p sum_n tap gnd

* the tap carries the vgas' dump current back to the summing nodes' loads, so their dc stays the same in every code
* 2 x 800 ph at k = 0.5 is 2.4 nh differentially, which resonates with the summing nodes near 12 ghz, below the band
* a 1.2 nh pair moved the tables' phase error at slow_cold to 4.07 degrees against 3.56, through its larger share
* of the summing nodes' susceptance in the band
* series loss for a differential q of 12 at 38 ghz
lop sum_p rop 800p
rop rop tap 23.8
lon tap ron 800p
ron ron sum_n 23.8
ko lop lon 0.5

.ends outtank

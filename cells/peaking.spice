* series peaking and output dc blocks
.subckt peaking sum_p sum_n out_p out_n gnd

* lumped inductors, series loss for q = 12 at 38 ghz
* 100 ph gave the most mean gain at 43.5 ghz with the next driver's input across the output, against 60 to 220 ph
lpkp sum_p pkp 100p
rpkp pkp mkp 1.99
lpkn sum_n pkn 100p
rpkn pkn mkn 1.99

* output dc blocks
xcop mkp out_p cap_cmim w=26u l=26u
xcon mkn out_n cap_cmim w=26u l=26u

.ends peaking

.subckt qhybrid in out0 out90 gnd

* input dc block
xcblock in primary cap_cmim w=36.5u l=36.5u ; 2p, under 3.5 ohm down to 24 ghz

* coupled inductors
* the coupled port leads the through port by 90 degrees, so out0 is the coupled port and out90 the through port.
lprimary primary primary_loss 354p ; fitted with the capacitors below
rprimary primary_loss out90 7.04 ; q of 12 at 38 ghz
lsecondary out0 secondary_loss 354p ; same as the primary
rsecondary secondary_loss isolated 7.04 ; q of 12 at 38 ghz
kpair lprimary lsecondary 0.756 ; tighter than 3 db, for the lower band centre

* port and coupling capacitors
* the odd mode has a q near 3.5 at this coupling, so the lossless values of 35f at each port and 84f across each end leave 8 degrees of quadrature error at 38 ghz.
* the values below are fitted at q 12 for flat quadrature and balance over the whole band into the cb port
* (about 48 ohm beside 15f at tt), not into 50 ohm.
xcinput primary gnd cap_cmim w=2.88u l=2.88u ; 13f, fitted
xcthrough out90 gnd cap_cmim w=1.48u l=1.48u ; 3.5f, the port's own 15f makes up the rest
xcisolated isolated gnd cap_cmim w=6.85u l=6.85u ; 72f, fitted
xccoupled out0 gnd cap_cmim w=4.07u l=4.07u ; 26f, fitted
xcnear primary out0 cap_cmim w=6.83u l=6.83u ; 71f, fitted
xcfar out90 isolated cap_cmim w=8.09u l=8.09u ; 100f, fitted

* isolation load
xcloadblock isolated load cap_cmim w=36.5u l=36.5u ; 2p, keeps the inner nodes off ground at dc
xrload load gnd gnd rppd w=6u l=0.89u ; 50 ohm, rppd for its low temperature coefficient

.ends qhybrid

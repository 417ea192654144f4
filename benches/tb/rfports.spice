* differential ports through ideal baluns, and the next driver's input across the output
* balun_gn = 0.5 and balun_cc = 1u turn each 100 ohm port into a 25 ohm common-mode port (50 ohm each side).
* The centre is grounded by a capacitor, which keeps the next driver's bias.
.param balun_gp = 0.5 balun_gn = -0.5 balun_cc = 0
vp1 pin 0 dc 0 ac 1 portnum=1 z0=100
xbin pin rfin_p rfin_n cmin 0 tb_balun gp={balun_gp} gn={balun_gn}
rcmin cmin 0 10meg
ccmin cmin 0 {balun_cc}
vp2 pout 0 dc 0 ac 0 portnum=2 z0=100
xbout pout rfout_p rfout_n cmout 0 tb_balun gp={balun_gp} gn={balun_gn}
rcmout cmout 0 10meg
ccmout cmout 0 {balun_cc}
xnext rfout_p rfout_n 0 tb_next_driver
.csparam rbase=100

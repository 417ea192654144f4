* testbench port parts, outside the IP

* ideal balun, a port at s drives p and n with gains gp and gn
* differential mode gp = 0.5, gn = -0.5 (100 ohm differential for a port z0 of 100)
* common mode gp = gn = 0.5 with c grounded (25 ohm common mode for a port z0 of 100)
.subckt tb_balun s p n c gnd gp=0.5 gn=-0.5
ep p xp s gnd {gp}
vsp xp c 0
fp s gnd vsp {-gp}
en n xn s gnd {gn}
vsn xn c 0
fn s gnd vsn {-gn}
.ends tb_balun

* copy of the next driver's input, a 2 ma pair with 1 kohm bias resistors on its own supply
.subckt tb_next_driver inp inn gnd
vnd vnd gnd 2.5
vnb vnb gnd 1.6
rbp vnb inp 1k
rbn vnb inn 1k
xqp cp inp tail gnd npn13G2 nx=2
xqn cn inn tail gnd npn13G2 nx=2
itail tail gnd 2m
rcp vnd cp 250
rcn vnd cn 250
.ends tb_next_driver

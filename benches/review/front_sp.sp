quadrature hybrid pair into the cb ports, imbalance and match
.include $ROOT/benches/tb/bias.spice
.include $ROOT/benches/tb/state.spice
.include $ROOT/benches/tb/ports.spice
.include $ROOT/cells/front.spice
.include $ROOT/cells/core.spice

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
xbias ib_cb ib_i ib_q 0 tb_bias

* differential drive from 100 ohm
vpositive sourcep 0 dc 0 ac 1
rpositive sourcep rfin_p 50
vnegative sourcen 0 dc 0 ac 1 180
rnegative sourcen rfin_n 50

xfront rfin_p rfin_n hip hqp hin hqn 0 front

* the hybrids feed the core's own ports, so the fit is judged against the load it was made for
* zero-volt sources sense the current into each cb emitter, which is the signal that the buffer carries
vsip hip ip 0
vsqp hqp qp 0
vsin hin in 0
vsqn hqn qn 0

xdut ip qp in qn sum_p sum_n tap tap ci_p ci_n cq_p cq_n raili railq
+ sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0 ib_cb ib_i ib_q vcc vddl 0 core
xtank ci_p ci_n cq_p cq_n raili railq 0 cbtank
xout sum_p sum_n tap 0 outtank
xpeak sum_p sum_n rfout_p rfout_n 0 peaking
xnext rfout_p rfout_n 0 tb_next_driver
rlp rfout_p 0 50
rln rfout_n 0 50

.control
set num_threads=1

* the port load does not move with the code, so one full-scale state serves
let raw = 119
source $ROOT/benches/tb/setstate.ngs
ac lin 241 20g 50g

let hertz = real(frequency)
let ii = i(vsip) - i(vsin)
let iq = i(vsqp) - i(vsqn)

* imbalance of i against q
let amplitude = abs(db(ii) - db(iq))
let quadrature = abs(180/pi*cph(ii/iq) - 90)

* sub-band masks
let band0 = (hertz ge 23.999e9) and (hertz le 30.001e9)
let band1 = (hertz ge 29.999e9) and (hertz le 37.001e9)
let band2 = (hertz ge 36.999e9) and (hertz le 43.501e9)
let at38 = abs(hertz - 38e9) lt 1e6

* available power against half the power delivered into the four ports
let available = 2^2/(8*100)
let delivered = real(v(ip)*conj(i(vsip)) + v(in)*conj(i(vsin)) + v(qp)*conj(i(vsqp)) + v(qn)*conj(i(vsqn)))/2
let loss = 10*log10(available/(delivered/2))

* differential input match
let zin = (v(rfin_p) - v(rfin_n))/((v(sourcep) - v(rfin_p))/50)
let returned = -db((zin - 100)/(zin + 100))

* void the run if a sub-band or 38 ghz falls between sweep points
let points = length(hertz)
if (mean(band0)*points < 2) or (mean(band1)*points < 2) or (mean(band2)*points < 2) or (abs(mean(at38)*points - 1) > 0.5)
  echo error: the sweep misses a sub-band or 38 ghz
  quit 1
end

let amp_imbalance_db_b0 = vecmax(amplitude*band0)
let amp_imbalance_db_b1 = vecmax(amplitude*band1)
let amp_imbalance_db_b2 = vecmax(amplitude*band2)
let phase_imbalance_deg_b0 = vecmax(quadrature*band0)
let phase_imbalance_deg_b1 = vecmax(quadrature*band1)
let phase_imbalance_deg_b2 = vecmax(quadrature*band2)
let loss_db_38g = vecmax(loss*at38)
let return_loss_db_38g = vecmax(returned*at38)
print amp_imbalance_db_b0 amp_imbalance_db_b1 amp_imbalance_db_b2
print phase_imbalance_deg_b0 phase_imbalance_deg_b1 phase_imbalance_deg_b2
print loss_db_38g return_loss_db_38g
.endc
.end

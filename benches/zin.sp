zin: impedance into each cb port over every state at 38 ghz
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/state.spice

* differential drive from 100 ohm, the output loaded as in the other benches
vin drive 0 dc 0 ac 1
ein_p src_p cmin drive 0 0.5
ein_n src_n cmin drive 0 -0.5
rcmin cmin 0 10meg
rin_p src_p rfin_p 50
rin_n src_n rfin_n 50
rout_p rfout_p 0 50
rout_n rfout_n 0 50
xnext rfout_p rfout_n 0 tb_next_driver

* sense sources between the hybrid outputs and the cb ports
xfront rfin_p rfin_n hip hqp hin hqn 0 front
vsip hip ip 0
vsqp hqp qp 0
vsin hin in 0
vsqn hqn qn 0
xcore ip qp in qn sum_p sum_n tap tap ci_p ci_n cq_p cq_n raili railq
+ sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0 ib_cb ib_i ib_q vcc vddl 0 core
xtank ci_p ci_n cq_p cq_n raili railq 0 cbtank
xout sum_p sum_n tap 0 outtank
xpeak sum_p sum_n rfout_p rfout_n 0 peaking

* up to 500 newton iterations a gmin step, because state 0x55 found no operating point at slow_hot with the
* default 100, and 200 were not enough; gmin steps of 3 in place of 10 solved it too but ran four to six times slower
.option itl1=500

.control
set num_threads=1
shell sh $ROOT/benches/tb/cbpath.sh
source cbpath.ngs
op
let ib_cb_ua = 1e6 * i(v.xbias.vscb)
echo "ib_cb_ua = $&ib_cb_ua"
let icb_ip_ma = 1e3 * @q.xcore.{$cb}xqipa.qnpn13g2[ic]
let icb_in_ma = 1e3 * @q.xcore.{$cb}xqinb.qnpn13g2[ic]
let icb_qp_ma = 1e3 * @q.xcore.{$cb}xqqpa.qnpn13g2[ic]
let icb_qn_ma = 1e3 * @q.xcore.{$cb}xqqnb.qnpn13g2[ic]
echo "icb_ip_ma = $&icb_ip_ma"
echo "icb_in_ma = $&icb_in_ma"
echo "icb_qp_ma = $&icb_qp_ma"
echo "icb_qn_ma = $&icb_qn_ma"

shell rm -f zin.txt
save ip qp in qn vsip#branch vsqp#branch vsin#branch vsqn#branch
setplot const
let raw = 0
while raw < 256
  source $ROOT/benches/tb/setstate.ngs
  ac lin 1 38g 38g
  foreach port ip qp in qn
    let z = v($port) / i(vs{$port})
    let zr = real(z)
    let zi = imag(z)
    echo "$&const.raw $port $&zr $&zi" >> zin.txt
  end
  setplot const
  destroy all
  let raw = raw + 1
end
.endc
.end

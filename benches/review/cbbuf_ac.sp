cbbuf collector node with its vga load, i branch driven at the cb ports
.include $ROOT/benches/tb/bias.spice
.include $ROOT/benches/tb/state.spice
.include $ROOT/benches/tb/ports.spice
.include $ROOT/cells/core.spice

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
xbias ib_cb ib_i ib_q 0 tb_bias

* the i ports in antiphase from 50 ohm behind dc blocks, the q ports terminated alike
vdrive drive 0 dc 0 ac 1
eip sip 0 drive 0 0.5
ein sin 0 drive 0 -0.5
rip sip kip 50
rin sin kin 50
cip kip ip 10p
cin kin in 10p
rqp kqp 0 50
rqn kqn 0 50
cqp kqp qp 10p
cqn kqn qn 10p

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
setplot const
let phase_38 = vector(8) * 0
foreach code 1 2 3 4 5 6 7
  let raw = 16 * $code
  source $ROOT/benches/tb/setstate.ngs
  ac dec 40 1g 100g

  * transimpedance from the port current to the vga bases
  let port_current = (v(sip) - v(kip)) / 50
  let transfer = mag((v(xdut.vi_p) - v(xdut.vi_n)) / port_current)
  meas ac node_ohm_38g find transfer at=38g
  let output_phase = cph(v(rfout_p) - v(rfout_n))
  meas ac phase_at_38g find output_phase at=38g
  set node_text = "$&node_ohm_38g"
  set phase_text = "$&phase_at_38g"
  setplot const
  destroy all
  let phase_38[$code] = $phase_text * 180 / pi
  if $code eq 1
    let node_code1 = $node_text
  end
  if $code eq 7
    let node_code7 = $node_text
  end
end
let spread = vecmax(phase_38[1,7]) - vecmin(phase_38[1,7])
echo "cb_node_ohm_38g_code1 = $&node_code1"
echo "cb_node_ohm_38g_code7 = $&node_code7"
echo "branch_phase_spread_deg = $&spread"
.endc
.end

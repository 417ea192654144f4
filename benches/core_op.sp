core_op: cb buffer currents of the drawn core in the four sign combinations
.include $ROOT/benches/tb/bias.spice
.include $ROOT/cells/cbtank.spice
.include $ROOT/cells/peaking.spice
.include $ROOT/cells/outtank.spice

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
xbias ib_cb ib_i ib_q 0 tb_bias
vsi si 0 0
vsq sq 0 0
rsi si sign_i 1k
rsq sq sign_q 1k

* magnitude 4 on i and 3 on q
vhigh high 0 {vddl}
rmi2 high mag_i2 1k
rmi1 0 mag_i1 1k
rmi0 0 mag_i0 1k
rmq2 0 mag_q2 1k
rmq1 high mag_q1 1k
rmq0 high mag_q0 1k

* ports float at dc as behind the hybrids, the lumped inductors and the output load on the core's pins
xdut ip qp in qn sum_p sum_n tap tap ci_p ci_n cq_p cq_n raili railq
+ sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0 ib_cb ib_i ib_q vcc vddl 0 core
xtank ci_p ci_n cq_p cq_n raili railq 0 cbtank
xout sum_p sum_n tap 0 outtank
xpeak sum_p sum_n out_p out_n 0 peaking
rout_p out_p 0 50
rout_n out_n 0 50

.csparam logic_high = {vddl}

.control
set num_threads=1
shell sh $ROOT/benches/tb/cbpath.sh
source cbpath.ngs
op
* the on current is judged against the delivered ib_cb times the mirror ratio of 14
set delivered = "$&i(v.xbias.vscb)"
setplot const
let target = $delivered * 14
let on_error_max = 0
let off_max = 0
let von_min = 10
foreach code 0 1 2 3
  let si_level = floor($code / 2) * logic_high
  let sq_level = ($code - 2 * floor($code / 2)) * logic_high
  alter vsi dc = $&si_level
  alter vsq dc = $&sq_level
  op

  * conducting devices from the two sign bits
  let on = vector(4)
  let off = vector(4)
  if const.si_level > 0
    let on[0] = @q.xdut.{$cb}xqipb.qnpn13g2[ic]
    let on[1] = @q.xdut.{$cb}xqina.qnpn13g2[ic]
    let off[0] = @q.xdut.{$cb}xqipa.qnpn13g2[ic]
    let off[1] = @q.xdut.{$cb}xqinb.qnpn13g2[ic]
  else
    let on[0] = @q.xdut.{$cb}xqipa.qnpn13g2[ic]
    let on[1] = @q.xdut.{$cb}xqinb.qnpn13g2[ic]
    let off[0] = @q.xdut.{$cb}xqipb.qnpn13g2[ic]
    let off[1] = @q.xdut.{$cb}xqina.qnpn13g2[ic]
  end
  if const.sq_level > 0
    let on[2] = @q.xdut.{$cb}xqqpb.qnpn13g2[ic]
    let on[3] = @q.xdut.{$cb}xqqna.qnpn13g2[ic]
    let off[2] = @q.xdut.{$cb}xqqpa.qnpn13g2[ic]
    let off[3] = @q.xdut.{$cb}xqqnb.qnpn13g2[ic]
  else
    let on[2] = @q.xdut.{$cb}xqqpa.qnpn13g2[ic]
    let on[3] = @q.xdut.{$cb}xqqnb.qnpn13g2[ic]
    let off[2] = @q.xdut.{$cb}xqqpb.qnpn13g2[ic]
    let off[3] = @q.xdut.{$cb}xqqna.qnpn13g2[ic]
  end
  let error_now = 100 * vecmax(abs(on / const.target - 1))
  let off_now = 1e6 * vecmax(abs(off))
  let von_now = v(xdut.xcb.von)
  echo "sign combination $code: on-current error $&error_now %, off current $&off_now ua, on-level $&von_now v"
  set error_text = "$&error_now"
  set off_text = "$&off_now"
  set von_text = "$&von_now"
  setplot const
  destroy all
  if $error_text > on_error_max
    let on_error_max = $error_text
  end
  if $off_text > off_max
    let off_max = $off_text
  end
  if $von_text < von_min
    let von_min = $von_text
  end
end
let target_ma = 1e3 * target
echo "on_target_ma = $&target_ma"
echo "on_error_max_pct = $&on_error_max"
echo "off_current_max_ua = $&off_max"
echo "on_level_min_v = $&von_min"
.endc
.end

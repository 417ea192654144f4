cbbuf operating point in the four sign combinations
.include $ROOT/benches/tb/bias.spice

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
xbias ib_cb ib_i ib_q 0 tb_bias
rdumpi ib_i 0 10k
rdumpq ib_q 0 10k
vsi si 0 0
vsq sq 0 0
rsi si sign_i 1k
rsq sq sign_q 1k

* ports float at dc as behind the hybrids, the vga inputs carry their bias resistors
xdut ip qp in qn vi_p vi_n vq_p vq_n ci_p ci_n cq_p cq_n raili railq sign_i sign_q ib_cb vcc vddl 0 cbbuf
xtank ci_p ci_n cq_p cq_n raili railq 0 cbtank
rvip vi_p 0 2k
rvin vi_n 0 2k
rvqp vq_p 0 2k
rvqn vq_n 0 2k

.csparam logic_high = {vddl}

.control
set num_threads=1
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
    let on[0] = @q.xdut.xqipb.qnpn13g2[ic]
    let on[1] = @q.xdut.xqina.qnpn13g2[ic]
    let off[0] = @q.xdut.xqipa.qnpn13g2[ic]
    let off[1] = @q.xdut.xqinb.qnpn13g2[ic]
  else
    let on[0] = @q.xdut.xqipa.qnpn13g2[ic]
    let on[1] = @q.xdut.xqinb.qnpn13g2[ic]
    let off[0] = @q.xdut.xqipb.qnpn13g2[ic]
    let off[1] = @q.xdut.xqina.qnpn13g2[ic]
  end
  if const.sq_level > 0
    let on[2] = @q.xdut.xqqpb.qnpn13g2[ic]
    let on[3] = @q.xdut.xqqna.qnpn13g2[ic]
    let off[2] = @q.xdut.xqqpa.qnpn13g2[ic]
    let off[3] = @q.xdut.xqqnb.qnpn13g2[ic]
  else
    let on[2] = @q.xdut.xqqpa.qnpn13g2[ic]
    let on[3] = @q.xdut.xqqnb.qnpn13g2[ic]
    let off[2] = @q.xdut.xqqpb.qnpn13g2[ic]
    let off[3] = @q.xdut.xqqna.qnpn13g2[ic]
  end
  let error_now = 100 * vecmax(abs(on / const.target - 1))
  let off_now = 1e6 * vecmax(abs(off))
  let von_now = v(xdut.von)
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

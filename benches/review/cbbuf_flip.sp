cbbuf sign flip: sign_i steps 0 to 1 in 50 ps with both magnitudes at 7
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/state.spice
.include $ROOT/benches/tb/rfports.spice

xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl 0 crispvector

.option method=gear reltol=1e-4

.control
set num_threads=1
shell sh $ROOT/benches/tb/cbpath.sh
source cbpath.ngs
shell mkdir -p flip
listing e > flip/listing.txt

* state 0x77, then sign_i rises at 5 ns
setplot const
let raw = 119
source $ROOT/benches/tb/setstate.ngs
let edge = vector(8) * 0
let edge[2] = 5e-9
let edge[4] = 5.05e-9
let edge[5] = logic_high
let edge[6] = 45e-9
let edge[7] = logic_high
alter @vsign_i[pwl] = edge
save all @q.xdut.xcore.{$cb}xqqpa.qnpn13g2[ic] @q.xdut.xcore.{$cb}xqipb.qnpn13g2[ic]
tran 10p 45n 0 20p
set filetype=binary
write flip/flip.raw

* settling of the q branch, whose code did not change, and of the flipped i branch
let q_current = @q.xdut.xcore.{$cb}xqqpa.qnpn13g2[ic]
let i_current = @q.xdut.xcore.{$cb}xqipb.qnpn13g2[ic]
let last = length(time) - 1
let q_final = mean(q_current[last - 20, last])
let i_final = mean(i_current[last - 20, last])
let q_outside = time * (abs(q_current / q_final - 1) gt 0.01)
let i_outside = time * (abs(i_current / i_final - 1) gt 0.01)
let q_settle_ns = 1e9 * (vecmax(q_outside) - 5e-9)
let i_settle_ns = 1e9 * (vecmax(i_outside) - 5e-9)
let von = v(xdut.xcore.{$cb}von)
let von_droop_mv = 1e3 * (von[0] - vecmin(von))
let q_dip_pct = 100 * (1 - vecmin(q_current) / q_final)
echo "q_settle_ns = $&q_settle_ns"
echo "i_settle_ns = $&i_settle_ns"
echo "on_level_droop_mv = $&von_droop_mv"
echo "q_current_dip_pct = $&q_dip_pct"
.endc
.end

vga_p1db: the vgas, dacs, adder loads, output tank and peaking alone, stepped through compression at 38 ghz
.include $ROOT/benches/tb/bias.spice
.include $ROOT/benches/tb/state.spice
.include $ROOT/benches/tb/ports.spice
.include $ROOT/tables/band_states.spice

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
xbias ib_cb ib_i ib_q 0 tb_bias
rdumpcb ib_cb 0 10k

* the vga inputs in quadrature from 50 ohm a side behind dc blocks, each sign bit turning its pair by 180 degrees
* the envelope is the emf of a 100 ohm differential source, as in p1db
venv envelope 0 dc 0
bip sip 0 v = v(envelope) * polarity_i * 0.5 * sin(2 * pi * 38e9 * time)
bin sin 0 v = -v(envelope) * polarity_i * 0.5 * sin(2 * pi * 38e9 * time)
bqp sqp 0 v = -v(envelope) * polarity_q * 0.5 * cos(2 * pi * 38e9 * time)
bqn sqn 0 v = v(envelope) * polarity_q * 0.5 * cos(2 * pi * 38e9 * time)
.param polarity_i = 1 polarity_q = 1
rip sip kip 50
rin sin kin 50
rqp sqp kqp 50
rqn sqn kqn 50
xcip kip vi_p cap_cmim w=26u l=26u
xcin kin vi_n cap_cmim w=26u l=26u
xcqp kqp vq_p cap_cmim w=26u l=26u
xcqn kqn vq_n cap_cmim w=26u l=26u

xvgai vi_p vi_n sum_p sum_n tap tsi tdi repi vcc 0 vga
xvgaq vq_p vq_n sum_p sum_n tap tsq tdq repq vcc 0 vga
xdaci tsi tdi repi mag_i2 mag_i1 mag_i0 ib_i vcc vddl 0 dac
xdacq tsq tdq repq mag_q2 mag_q1 mag_q0 ib_q vcc vddl 0 dac
xload sum_p sum_n vcc 0 adder_load
xout sum_p sum_n tap 0 outtank
xpeak sum_p sum_n rfout_p rfout_n 0 peaking
rout_p rfout_p 0 50 noisy=0
rout_n rfout_n 0 50 noisy=0
xnext rfout_p rfout_n 0 tb_next_driver

.option method=gear reltol=1e-4

.control
set num_threads=1

* state 4 of the 37 to 43.5 ghz table, its sign bits applied at the drive
* reset restores the control sources, so the state is set after it
setplot const
let raw = b2_s4
if raw >= 128
  alterparam polarity_i = -1
end
if (raw - 16 * floor(raw / 16)) >= 8
  alterparam polarity_q = -1
end
reset
source $ROOT/benches/tb/setstate.ngs
echo "vga_p1db_state = $&raw"

let steps = 31
let envelope = vector(4 * steps)
shell rm -f p1db_steps.txt
let k = 0
while k < steps
  let pin_dbm = -35 + k
  let amplitude = sqrt(8 * 100 * 1e-3 * 10^(pin_dbm / 10))
  let envelope[4 * k] = k * 1e-9
  let envelope[4 * k + 1] = amplitude
  let envelope[4 * k + 2] = (k + 1) * 1e-9 - 50e-12
  let envelope[4 * k + 3] = amplitude
  let t_start = k
  let t_stop = k + 0.95
  echo "$&t_start $&t_stop $&pin_dbm" >> p1db_steps.txt
  let k = k + 1
end
alter @venv[pwl] = envelope

save v(rfout_p) v(rfout_n)
tran 0.5p 31n 0 1p
let vout = v(rfout_p) - v(rfout_n)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt vout
.endc
.end

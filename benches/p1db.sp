p1db: stepped-power transient at 38 ghz through compression, in the weakest state of the 37 to 43.5 ghz table
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/state.spice
.include $ROOT/benches/tb/drive.spice
.include $ROOT/tables/band_states.spice

* envelope steps of 1 db from -25 to -5 dbm available, 1 ns each, 50 ps edges
* the staircase ends about 7 db above the input that compresses the extracted circuit at tt, since the higher
* steps took 40 percent of the transient's time points. The post script fails where the gain never falls by 1 db.
* vsmall drives the small-signal search and stays at zero in the transient
venv envelope 0 dc 0
vsmall small 0 dc 0 ac 1
bin drive small v = v(envelope) * sin(2 * pi * 38e9 * time)

xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl 0 crispvector

.option method=gear reltol=1e-4

.control
set num_threads=1
shell sh $ROOT/benches/tb/cbpath.sh
source cbpath.ngs

* until the model names the worst state, the one with the lowest small-signal gain at 38 ghz is stepped
* the gain is taken against the available input power, as in the transient
shell rm -f p1db_gains.txt
setplot const
let gain_min = 1e3
let weakest = -1
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  setplot const
  let raw = b2_s{$index}
  source $ROOT/benches/tb/setstate.ngs
  ac lin 1 38g 38g
  let freq = real(frequency)
  let gain = db(2 * (v(rfout_p) - v(rfout_n)) / v(drive))
  set line_text = "$&const.raw $&freq $&gain"
  set gain_text = "$&gain"
  setplot const
  destroy all
  echo "$line_text" >> p1db_gains.txt
  let gain = $gain_text
  if gain < gain_min
    let gain_min = gain
    let weakest = raw
  end
end
let raw = weakest
source $ROOT/benches/tb/setstate.ngs
echo "p1db_state = $&raw"
echo "$&raw" > p1db_state.txt
op
let ib_cb_ua = 1e6 * i(v.xbias.vscb)
echo "ib_cb_ua = $&ib_cb_ua"

let steps = 21
let envelope = vector(4 * steps)
shell rm -f p1db_steps.txt
let k = 0
while k < steps
  let pin_dbm = -25 + k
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

* the conducting device of port ip depends on sign_i
save v(rfout_p) v(rfout_n) @q.xdut.xcore.{$cb}xqipa.qnpn13g2[ie] @q.xdut.xcore.{$cb}xqipb.qnpn13g2[ie]
tran 0.5p 21n 0 1p
let vout = v(rfout_p) - v(rfout_n)
if const.raw >= 128
  let ie_cb = -@q.xdut.xcore.{$cb}xqipb.qnpn13g2[ie]
else
  let ie_cb = -@q.xdut.xcore.{$cb}xqipa.qnpn13g2[ie]
end
set wr_singlescale
set wr_vecnames
wrdata p1db.txt vout ie_cb
.endc
.end

vce: terminal voltages of every hbt in every state, at power-up and with the bias missing
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/index.spice
.include $ROOT/benches/tb/rfports.spice

xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl 0 crispvector

.csparam supply = {vdd}
.csparam logic_supply = {vddl}

.control
set num_threads=1

* optran off, so an operating point that fails stops the run instead of becoming a transient one
optran 0 1 1 0 1n 0

shell mkdir -p vce
listing e > vce/listing.txt

* every state in one sweep of the index, each point solved from the one before
dc vindex 0 255 1
write vce/states.raw
let ib_cb_ua = 1e6 * i(v.xbias.vscb)[0]
echo "ib_cb_ua = $&ib_cb_ua"
setplot const
destroy all

* bias missing with the supplies up, in state 0, each current alone and then all three
alter vindex dc = 0
foreach source cb i q
  alter f.xbias.f{$source} gain = 0
  op
  print all > vce/biasoff_{$source}.txt
  setplot const
  destroy all
  alter f.xbias.f{$source} gain = 1
end
alter v.xbias.venable dc = 0
op
print all > vce/biasoff.txt
setplot const
destroy all

* power-up from zero, supplies and bias ramping together over 1 us
let ramp = vector(4) * 0
let ramp[2] = 1e-6
let ramp[3] = supply
alter @vcc[pwl] = ramp
let ramp[3] = logic_supply
alter @vddl[pwl] = ramp
let ramp[3] = 1
alter @v.xbias.venable[pwl] = ramp
tran 5n 2u 0 5n uic
set filetype=ascii
write vce/powerup.raw
.endc
.end

bias_off: every hbt with each bias current missing and through a power-up ramp
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/state.spice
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

* state 0, each bias current missing alone and then all three, with the supplies up
let raw = 0
source $ROOT/benches/tb/setstate.ngs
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

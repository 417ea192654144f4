vce: terminal voltages of every hbt in every state
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/index.spice
.include $ROOT/benches/tb/rfports.spice

xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl 0 crispvector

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

.endc
.end

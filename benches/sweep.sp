sweep: differential two-port of all 256 states, 24 to 43.5 ghz, for the code table generator
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/state.spice
.include $ROOT/benches/tb/rfports.spice

xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl 0 crispvector

.control
set num_threads=1

* sp keeps the default save, because a named save drops the s vectors that wrs2p writes
shell mkdir -p sp
op
let ib_cb_ua = 1e6 * i(v.xbias.vscb)
let ib_i_ua = 1e6 * i(v.xbias.vsi)
let ib_q_ua = 1e6 * i(v.xbias.vsq)
echo "ib_cb_ua = $&ib_cb_ua"
echo "ib_i_ua = $&ib_i_ua"
echo "ib_q_ua = $&ib_q_ua"

* python3 -m crispvector.tables picks the three tables from these files
setplot const
let raw = 0
foreach hi 0 1 2 3 4 5 6 7 8 9 a b c d e f
  foreach lo 0 1 2 3 4 5 6 7 8 9 a b c d e f
    source $ROOT/benches/tb/setstate.ngs
    sp lin 40 24g 43.5g
    wrs2p sp/s{$hi}{$lo}.s2p
    setplot const
    destroy all
    let raw = raw + 1
  end
end
.endc
.end

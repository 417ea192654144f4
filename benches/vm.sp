vm: differential two-port of every state of the three code tables, 24 to 43.5 ghz
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/state.spice
.include $ROOT/benches/tb/rfports.spice
.include $ROOT/tables/band_states.spice

xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl 0 crispvector

* plain newton never converges on the extracted core, so every operating point starts with gmin stepping
.option noopiter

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

* states of the three tables, each once
setplot const
let in_table = vector(256) * 0
foreach band 0 1 2
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let member = b{$band}_s{$index}
    let in_table[member] = 1
  end
end

* the sweep bench covers all 256 states for the table generator
let raw = 0
foreach hi 0 1 2 3 4 5 6 7 8 9 a b c d e f
  foreach lo 0 1 2 3 4 5 6 7 8 9 a b c d e f
    if in_table[raw] > 0
      source $ROOT/benches/tb/setstate.ngs
      sp lin 40 24g 43.5g
      wrs2p sp/s{$hi}{$lo}.s2p
      setplot const
      destroy all
    end
    let raw = raw + 1
  end
end
.endc
.end

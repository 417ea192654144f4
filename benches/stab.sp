stab: differential and common-mode two-ports of every state, 1 to 110 ghz
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/state.spice
.include $ROOT/benches/tb/rfports.spice

xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl 0 crispvector

.control
set num_threads=1

* sp keeps the default save, because a named save drops the s vectors that wrs2p writes
shell mkdir -p stab
op
let ib_cb_ua = 1e6 * i(v.xbias.vscb)
echo "ib_cb_ua = $&ib_cb_ua"

setplot const
let common_mode = 0
foreach mode dm cm
  if common_mode > 0
    alterparam balun_gn = 0.5
    alterparam balun_cc = 1u
    reset
  end
  setplot const
  let raw = 0
  foreach hi 0 1 2 3 4 5 6 7 8 9 a b c d e f
    foreach lo 0 1 2 3 4 5 6 7 8 9 a b c d e f
      source $ROOT/benches/tb/setstate.ngs
      sp dec 20 1g 110g
      wrs2p stab/{$mode}_s{$hi}{$lo}.s2p
      setplot const
      destroy all
      let raw = raw + 1
    end
  end
  let common_mode = 1
end
.endc
.end

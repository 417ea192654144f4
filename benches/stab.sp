stab: differential and common-mode two-ports of every state, 1 to 110 ghz
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/state.spice
.include $ROOT/benches/tb/rfports4.spice

xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl 0 crispvector

* up to 500 newton iterations a gmin step, as in zin, where a state found no operating point at slow_hot with the
* default 100; this deck lost two states there before and solves all of them either way now, at the same cost
.option itl1=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one four-port a state, from which the post forms the differential and common-mode two-ports
shell mkdir -p stab
op
let ib_cb_ua = 1e6 * i(v.xbias.vscb)
echo "ib_cb_ua = $&ib_cb_ua"

setplot const
let raw = 0
foreach hi 0 1 2 3 4 5 6 7 8 9 a b c d e f
  foreach lo 0 1 2 3 4 5 6 7 8 9 a b c d e f
    source $ROOT/benches/tb/setstate.ngs
    sp dec 20 1g 110g
    wrdata stab/s{$hi}{$lo}.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
    setplot const
    destroy all
    let raw = raw + 1
  end
end
.endc
.end

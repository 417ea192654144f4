idd: supply current of every state in one transient
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/state.spice
.include $ROOT/benches/tb/rfports.spice

xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl 0 crispvector


.control
set num_threads=1

* every control bit as its own staircase, 2 ns a state, 50 ps edges
foreach bit 7 6 5 4 3 2 1 0
  let levels = vector(1024)
  let k = 0
  while k < 256
    let level = logic_high * (floor(k / 2^$bit) - 2 * floor(k / 2^($bit + 1)))
    let levels[4 * k] = k * 2e-9 + 50e-12
    let levels[4 * k + 1] = level
    let levels[4 * k + 2] = (k + 1) * 2e-9
    let levels[4 * k + 3] = level
    let k = k + 1
  end
  if $bit eq 7
    alter @vsign_i[pwl] = levels
  end
  if $bit eq 6
    alter @vmag_i2[pwl] = levels
  end
  if $bit eq 5
    alter @vmag_i1[pwl] = levels
  end
  if $bit eq 4
    alter @vmag_i0[pwl] = levels
  end
  if $bit eq 3
    alter @vsign_q[pwl] = levels
  end
  if $bit eq 2
    alter @vmag_q2[pwl] = levels
  end
  if $bit eq 1
    alter @vmag_q1[pwl] = levels
  end
  if $bit eq 0
    alter @vmag_q0[pwl] = levels
  end
end
save vcc#branch vddl#branch v.xbias.vscb#branch v.xbias.vsi#branch v.xbias.vsq#branch

* the supply currents are flat once a state has settled, so the step may grow to a quarter of a state between
* the edges, where the pwl breakpoints cut it again
tran 50p 512n 0 500p
shell rm -f idd.txt
let idd_max = 0
let idd_min = 1000
let worst = 0
let idd_bias_max = 0
let worst_bias = 0
let k = 0
while k < 256
  let t_start = k * 2e-9 + 1e-9
  let t_stop = (k + 1) * 2e-9
  meas tran icc_avg avg vcc#branch from=$&t_start to=$&t_stop
  meas tran iddl_avg avg vddl#branch from=$&t_start to=$&t_stop
  let idd_k = -1e3 * (icc_avg + iddl_avg)
  echo "$&k $&idd_k" >> idd.txt

  * the three bias currents come from the testbench into their pins, beside what vcc and vddl deliver
  meas tran icb_avg avg v.xbias.vscb#branch from=$&t_start to=$&t_stop
  meas tran ii_avg avg v.xbias.vsi#branch from=$&t_start to=$&t_stop
  meas tran iq_avg avg v.xbias.vsq#branch from=$&t_start to=$&t_stop
  let idd_bias_k = idd_k + 1e3 * (icb_avg + ii_avg + iq_avg)
  if idd_bias_k > idd_bias_max
    let idd_bias_max = idd_bias_k
    let worst_bias = k
  end
  if idd_k > idd_max
    let idd_max = idd_k
    let worst = k
  end
  if idd_k < idd_min
    let idd_min = idd_k
  end
  let k = k + 1
end
echo "idd_max_ma = $&idd_max"
echo "idd_min_ma = $&idd_min"
echo "idd_worst_state = $&worst"
echo "idd_bias_max_ma = $&idd_bias_max"
echo "idd_bias_worst_state = $&worst_bias"
.endc
.end

noise_band: input-referred noise of the three tables across their sub-bands
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/state.spice
.include $ROOT/tables/band_states.spice

* as the noise bench, with noiseless source and load resistors
vin drive 0 dc 0 ac 1
ein_p src_p cmin drive 0 0.5
ein_n src_n cmin drive 0 -0.5
rcmin cmin 0 10meg noisy=0
rin_p src_p rfin_p 50 noisy=0
rin_n src_n rfin_n 50 noisy=0
rout_p rfout_p 0 50 noisy=0
rout_n rfout_n 0 50 noisy=0
xnext rfout_p rfout_n 0 tb_next_driver

xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl 0 crispvector

.control
set num_threads=1
op
let ib_cb_ua = 1e6 * i(v.xbias.vscb)
echo "ib_cb_ua = $&ib_cb_ua"

set wr_singlescale
set wr_vecnames
shell mkdir -p band
foreach band 0 1 2
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    setplot const
    let raw = b{$band}_s{$index}
    source $ROOT/benches/tb/setstate.ngs
    noise v(rfout_p, rfout_n) vin lin 40 24g 43.5g
    * a noise sweep of many points leaves the integrated plot current, and the densities lie in noise1
    setplot noise1
    wrdata band/b{$band}_s{$index}.txt inoise_spectrum
    setplot const
    destroy all
  end
end
.endc
.end

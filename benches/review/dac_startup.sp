dac start-up from a 100 ns supply ramp at code 5
.include $ROOT/benches/tb/bias.spice

* supplies and bias ramp together
vcc vcc 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 100n {vddl})
vramp ramp 0 pwl(0 0 100n 1)
xbias ib_cb ib_i ib_q 0 tb_bias
rdumpcb ib_cb 0 10k
rdumpq ib_q 0 10k
vsense ib_i 0 0
bib 0 ib i = i(vsense) * v(ramp)

* code 5, high bits from the ramping vddl through 1 kohm
rb0 vddl m0 1k
rb1 0 m1 1k
rb2 vddl m2 1k

xdut ts td rep m2 m1 m0 ib vcc vddl 0 dac

* vga stand-in, emitters on the tails and base replica on rep
vts tsv ts 0
vtd tdv td 0
ecol col 0 vcc 0 0.76
xrrep vcc rep 0 rsil w=0.5u l=94u
xqvs col rep tsv 0 npn13G2 nx=8
xqvd col rep tdv 0 npn13G2 nx=8

.csparam supply = {vdd}
.csparam logic_high = {vddl}

.control
set num_threads=1
tran 0.1n 3u 0 0.5n
set ramp_plot = $curplot

* peak collector-emitter of every hbt
let peak = vector(20)
let peak[0] = vecmax(v(ts) - v(xdut.xarray.es0))
let peak[1] = vecmax(v(ts) - v(xdut.xarray.es1a))
let peak[2] = vecmax(v(ts) - v(xdut.xarray.es1b))
let peak[3] = vecmax(v(ts) - v(xdut.xarray.es2a))
let peak[4] = vecmax(v(ts) - v(xdut.xarray.es2b))
let peak[5] = vecmax(v(ts) - v(xdut.xarray.es2c))
let peak[6] = vecmax(v(ts) - v(xdut.xarray.es2d))
let peak[7] = vecmax(v(td) - v(xdut.xarray.ed0))
let peak[8] = vecmax(v(td) - v(xdut.xarray.ed1a))
let peak[9] = vecmax(v(td) - v(xdut.xarray.ed1b))
let peak[10] = vecmax(v(td) - v(xdut.xarray.ed2a))
let peak[11] = vecmax(v(td) - v(xdut.xarray.ed2b))
let peak[12] = vecmax(v(td) - v(xdut.xarray.ed2c))
let peak[13] = vecmax(v(td) - v(xdut.xarray.ed2d))
let peak[14] = vecmax(v(xdut.xbias.cr) - v(xdut.xbias.er))
let peak[15] = vecmax(v(xdut.xbias.cf) - v(xdut.base))
let peak[16] = vecmax(v(ts) - v(xdut.xarray.eks))
let peak[17] = vecmax(v(td) - v(xdut.xarray.ekd))
let peak[18] = vecmax(v(xdut.xarray.cp) - v(xdut.xarray.ep))
let peak[19] = vecmax(v(ib) - v(xdut.xbias.cr))

let n = length(time)
let is_t = i(vts)
let id_t = i(vtd)

* operating point at the final supplies
alter vcc dc = supply
alter vddl dc = logic_high
alter vramp dc = 1
op
let is_dc = i(vts)
let id_dc = i(vtd)
set op_plot = $curplot

* final error and last exit from the 1 percent band
setplot $ramp_plot
let error = vector(2)
let error[0] = abs(is_t[n - 1] / {$op_plot}.is_dc - 1)
let error[1] = abs(id_t[n - 1] / {$op_plot}.id_dc - 1)
let outside = abs(is_t / {$op_plot}.is_dc - 1) gt 0.01
let startup_error_pct = 100 * vecmax(error)
let startup_settle_ns = 1e9 * vecmax(outside * time)
let startup_vce_peak_v = vecmax(peak)
print startup_error_pct startup_settle_ns startup_vce_peak_v
.endc
.end

dac steering law over the eight magnitude codes
.include $ROOT/benches/tb/bias.spice

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
xbias ib_cb ib_i ib_q 0 tb_bias
rdumpcb ib_cb 0 10k
rdumpq ib_q 0 10k
vib ib_i ib 0

* bits through 1 kohm
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
rb0 b0 m0 1k
rb1 b1 m1 1k
rb2 b2 m2 1k

vrep rep repd 0
xdut ts td repd m2 m1 m0 ib vcc vddl 0 dac

* vga stand-in, emitters on the tails and base replica on rep
vts tsv ts 0
vtd tdv td 0
vcol col 0 1.9
xrrep vcc rep 0 rsil w=0.5u l=94u
xqvs col rep tsv 0 npn13G2 nx=8
xqvd col rep tdv 0 npn13G2 nx=8

* start near the solution, newton from zero stalls on the self-heating hbts
.nodeset v(ib)=1.8 v(xdut.base)=1.0 v(ts)=0.95 v(td)=0.95 v(rep)=1.85

.csparam logic_high = {vddl}

.control
set num_threads=1
let is = vector(8)
let id = vector(8)
let irep = vector(8)
let iref = vector(8)
let vce_on_min = vector(8)
let vce_max = vector(8)
let code = 0
while code < 8
  let bit2 = floor(code / 4)
  let bit1 = floor((code - 4 * bit2) / 2)
  let bit0 = code - 4 * bit2 - 2 * bit1
  let level0 = bit0 * logic_high
  let level1 = bit1 * logic_high
  let level2 = bit2 * logic_high
  alter vb0 dc = level0
  alter vb1 dc = level1
  alter vb2 dc = level2
  op

  * units, signal set then dump set
  let vce = vector(20)
  let vce[0] = v(ts) - v(xdut.xarray.es0)
  let vce[1] = v(ts) - v(xdut.xarray.es1a)
  let vce[2] = v(ts) - v(xdut.xarray.es1b)
  let vce[3] = v(ts) - v(xdut.xarray.es2a)
  let vce[4] = v(ts) - v(xdut.xarray.es2b)
  let vce[5] = v(ts) - v(xdut.xarray.es2c)
  let vce[6] = v(ts) - v(xdut.xarray.es2d)
  let vce[7] = v(td) - v(xdut.xarray.ed0)
  let vce[8] = v(td) - v(xdut.xarray.ed1a)
  let vce[9] = v(td) - v(xdut.xarray.ed1b)
  let vce[10] = v(td) - v(xdut.xarray.ed2a)
  let vce[11] = v(td) - v(xdut.xarray.ed2b)
  let vce[12] = v(td) - v(xdut.xarray.ed2c)
  let vce[13] = v(td) - v(xdut.xarray.ed2d)

  * reference, follower, keep-alives, replica, level shift
  let vce[14] = v(xdut.xbias.cr) - v(xdut.xbias.er)
  let vce[15] = v(xdut.xbias.cf) - v(xdut.base)
  let vce[16] = v(ts) - v(xdut.xarray.eks)
  let vce[17] = v(td) - v(xdut.xarray.ekd)
  let vce[18] = v(xdut.xarray.cp) - v(xdut.xarray.ep)
  let vce[19] = v(ib) - v(xdut.xbias.cr)
  let vce_max[code] = vecmax(vce)

  * off units are parked at 9 V so that only on units count
  let on = vector(14)
  let on[0] = bit0
  let on[1] = bit1
  let on[2] = bit1
  let on[3] = bit2
  let on[4] = bit2
  let on[5] = bit2
  let on[6] = bit2
  let on[7] = 1 - bit0
  let on[8] = 1 - bit1
  let on[9] = 1 - bit1
  let on[10] = 1 - bit2
  let on[11] = 1 - bit2
  let on[12] = 1 - bit2
  let on[13] = 1 - bit2
  let vce_units = vce[0,13]
  let vce_on_min[code] = vecmin(on * vce_units + (1 - on) * 9)

  let is[code] = i(vts)
  let id[code] = i(vtd)
  let irep[code] = i(vrep)
  let iref[code] = i(vib)
  let code = code + 1
end

* law against the first step
let step = is[1] - is[0]
let m = vector(8)
let law = abs((is - is[0]) / step - m) / (m + (m eq 0))
let law_error_pct = 100 * vecmax(law)
let total = is + id
let tail_total_ma = 1000 * mean(total)
let total_spread_pct = 100 * (vecmax(total) - vecmin(total)) / mean(total)
let unit_ma = 1000 * (is[7] - is[0]) / 7
let rep_ma = 1000 * mean(irep)
let unit_vce_min_v = vecmin(vce_on_min)
let vce_max_v = vecmax(vce_max)
let ib_ua = 1e6 * mean(iref)
print law_error_pct total_spread_pct tail_total_ma unit_ma rep_ma unit_vce_min_v vce_max_v ib_ua
.endc
.end

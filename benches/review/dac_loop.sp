dac reference loop gain by double injection at the reference base
.include $ROOT/benches/tb/bias.spice
.include $ROOT/cells/dac.spice

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
xbias ib_cb ib_i ib_q 0 tb_bias
rdumpcb ib_cb 0 10k
rdumpq ib_q 0 10k

* bits through 1 kohm
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
rb0 b0 m0 1k
rb1 b1 m1 1k
rb2 b2 m2 1k

* loop opened between the follower output and the reference base
xref ib_i base ref vcc vddl 0 dac_bias
vprobe ref base dc 0 ac 0
iinject 0 base dc 0 ac 0
xarray ts td rep m2 m1 m0 base vddl 0 dac_array

* vga stand-in, emitters on the tails and base replica on rep
vcol col 0 1.9
xrrep vcc rep 0 rsil w=0.5u l=94u
xqvs col rep ts 0 npn13G2 nx=8
xqvd col rep td 0 npn13G2 nx=8

* start near the solution, newton from zero stalls on the self-heating hbts
.nodeset v(ib_i)=1.8 v(base)=1.0 v(ts)=0.95 v(td)=0.95 v(rep)=1.85

.csparam logic_high = {vddl}

.control
set num_threads=1
let pm = vector(8) * 0
let ugf = vector(8) * 0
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

  * voltage injection
  alter vprobe ac = 1
  alter iinject ac = 0
  ac dec 40 10k 100g
  let tv = -v(base) / v(ref)
  set vplot = $curplot

  * current injection
  alter vprobe ac = 0
  alter iinject ac = 1
  ac dec 40 10k 100g
  let ir = -i(vprobe)
  let ti = (1 - ir) / ir

  * middlebrook's combination
  let tloop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tmag = mag(tloop)
  let tph = 180 / pi * cph(tloop)
  let f = real(frequency)

  * first crossing of unity, interpolated in log frequency
  * the reference's self-heating makes the loop gain negative below about
  * 200 khz, so the crossover phase is folded into -360..0 rather than read from dc
  let n = length(f)
  let k = 1
  let found = 0
  while k < n
    if found = 0
      if tmag[k] <= 1
        let x = ln(tmag[k - 1]) / (ln(tmag[k - 1]) - ln(tmag[k]))
        let ugf[code] = exp(ln(f[k - 1]) + x * (ln(f[k]) - ln(f[k - 1])))
        let phase = tph[k - 1] + x * (tph[k] - tph[k - 1])
        let phase = phase - 360 * ceil(phase / 360)
        let pm[code] = 180 + phase
        let found = 1
      end
    end
    let k = k + 1
  end
  destroy $vplot
  destroy $curplot
  let code = code + 1
end

let loop_pm_deg = vecmin(pm)
let loop_ugf_mhz = vecmax(ugf) / 1e6
print loop_pm_deg loop_ugf_mhz
.endc
.end

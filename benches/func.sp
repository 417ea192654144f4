func: eight table states loaded by the control logic and switched at 38 ghz
.include $ROOT/benches/tb/supplies.spice
.include $ROOT/benches/tb/pins.spice
.include $ROOT/benches/tb/drive.spice

* -30 dbm available from the 100 ohm source
vin drive 0 dc 0 sin(0 28.3m 38g)

xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl 0 crispvector

* one clock a state, 3 ns, the period that the flow closes; reset is held through the operating point
* and released before the first edge
vclk clk 0 pulse(0 {vddl} 0 10p 10p 1.49n 3n)
vrst_n rst_n 0 pwl(0 0 1p {vddl})

* band 2, phase index 4 * entry, each loaded on the edge that starts its 3 ns hold, the inputs moving half a
* period away from the edges
vload load 0 pulse({vddl} 0 0.5n 10p 10p 2n 3n)
vphase4 phase4 0 pulse(0 {vddl} 10.5n 10p 10p 12n 24n)
vphase3 phase3 0 pulse(0 {vddl} 4.5n 10p 10p 6n 12n)
vphase2 phase2 0 pulse(0 {vddl} 1.5n 10p 10p 3n 6n)

* clk rst_n load raw_mode raw_state[7:0] band[1:0] phase[4:0]
ain [clk rst_n load 0 0 0 0 0 0 0 0 0 vddl 0 phase4 phase3 phase2 0 0]
+ [d_clk d_rst_n d_load d_raw_mode d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0
+ d_band1 d_band0 d_phase4 d_phase3 d_phase2 d_phase1 d_phase0] logic_in
actrl [d_clk d_rst_n d_load d_raw_mode d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0
+ d_band1 d_band0 d_phase4 d_phase3 d_phase2 d_phase1 d_phase0]
+ [d_sign_i d_mag_i2 d_mag_i1 d_mag_i0 d_sign_q d_mag_q2 d_mag_q1 d_mag_q0] logic_ctrl
aout [d_sign_i d_mag_i2 d_mag_i1 d_mag_i0 d_sign_q d_mag_q2 d_mag_q1 d_mag_q0]
+ [drv_sign_i drv_mag_i2 drv_mag_i1 drv_mag_i0 drv_sign_q drv_mag_q2 drv_mag_q1 drv_mag_q0] logic_out

* the bridges and d_cosim default to 1 ns delays and edges
.model logic_in adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay=1p fall_delay=1p
.model logic_ctrl d_cosim simulation="ivlng" sim_args=["func_logic.vvp"] delay=1p
.model logic_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} t_rise=50p t_fall=50p

.option method=gear reltol=1e-4

.control
set num_threads=1

* d_cosim waits forever on a missing vvp, so a failed compile ends ngspice at once
shell iverilog -g2012 -o func_logic.vvp $ROOT/logic/crispvector_rom.sv $ROOT/logic/crispvector_ctrl.sv $ROOT/benches/logic/crispvector_ctrl_cosim.sv || kill $$

* icarus starts once a process, so the cb bias current is read at the transient's operating point
save v(drive) v(rfout_p) v(rfout_n) i(v.xbias.vscb)

* ngspice lowers trtol from 7 to 1 in a deck with xspice devices, and the phase of a state moves by up to 0.4
* degrees with it, so the last 1.25 ns of each hold, the measurement window and its settling, run at trtol 1.
* the switching before runs at trtol 50, and the transient stops at each change and resumes.
let hold_time = 3e-9
let fine_from = 1.75e-9
let holds = 8
set xtrtol=50
stop when time > $&fine_from
tran 0.5p 24n 0 3p

* ngspice 45 crashes on the branch current once the transient has resumed at some corners, so it is read at the
* first stop
let ib_cb_ua = 1e6 * i(v.xbias.vscb)[0]
let hold = 0
while hold < holds
  delete all
  set xtrtol=1
  if hold < holds - 1
    let next = (hold + 1) * hold_time
    stop when time > $&next
  end
  resume
  if hold < holds - 1
    delete all
    set xtrtol=50
    let next = (hold + 1) * hold_time + fine_from
    stop when time > $&next
    resume
  end
  let hold = hold + 1
end
echo "ib_cb_ua = $&ib_cb_ua"

let vin = v(drive)
let vout = v(rfout_p) - v(rfout_n)
set wr_singlescale
set wr_vecnames
wrdata func.txt vin vout
.endc
.end

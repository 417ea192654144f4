* control bits from the testbench index vindex (0 to 255), for a dc sweep through every state
* the index is read as a gray code, so each step of the sweep changes one control bit and every point starts
* from a near solution. The state of each point is read back from the drv pins.
vindex index 0 0
.func bit(x, weight) {floor((x + 0.5) / weight) - 2 * floor((x + 0.5) / (2 * weight))}
bsign_i drv_sign_i 0 v = {vddl} * bit(v(index), 128)
bmag_i2 drv_mag_i2 0 v = {vddl} * abs(bit(v(index), 64) - bit(v(index), 128))
bmag_i1 drv_mag_i1 0 v = {vddl} * abs(bit(v(index), 32) - bit(v(index), 64))
bmag_i0 drv_mag_i0 0 v = {vddl} * abs(bit(v(index), 16) - bit(v(index), 32))
bsign_q drv_sign_q 0 v = {vddl} * abs(bit(v(index), 8) - bit(v(index), 16))
bmag_q2 drv_mag_q2 0 v = {vddl} * abs(bit(v(index), 4) - bit(v(index), 8))
bmag_q1 drv_mag_q1 0 v = {vddl} * abs(bit(v(index), 2) - bit(v(index), 4))
bmag_q0 drv_mag_q0 0 v = {vddl} * abs(bit(v(index), 1) - bit(v(index), 2))
.include $ROOT/benches/tb/pins.spice

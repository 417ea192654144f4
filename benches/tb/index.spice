* control bits from the testbench index vindex (0 to 255), for a dc sweep through every state
* the index is read as a gray code, so each step of the sweep changes one control bit and every point starts
* from a near solution. The state of each point is read back from the drv pins.
* at slow_hot the continuation converges on every toggle of mag_i1 and mag_q1, on one direction of a sign bit
* or mag_x0, and on no toggle of mag_x2, so the bits that toggle most often are given in that order.
vindex index 0 0
.func bit(x, weight) {floor((x + 0.5) / weight) - 2 * floor((x + 0.5) / (2 * weight))}
.func gray(x, weight) {abs(bit(x, weight) - bit(x, 2 * weight))}
bmag_q1 drv_mag_q1 0 v = {vddl} * gray(v(index), 1)
bmag_i1 drv_mag_i1 0 v = {vddl} * gray(v(index), 2)
bmag_q0 drv_mag_q0 0 v = {vddl} * gray(v(index), 4)
bmag_i0 drv_mag_i0 0 v = {vddl} * gray(v(index), 8)
bsign_q drv_sign_q 0 v = {vddl} * gray(v(index), 16)
bsign_i drv_sign_i 0 v = {vddl} * gray(v(index), 32)
bmag_q2 drv_mag_q2 0 v = {vddl} * gray(v(index), 64)
bmag_i2 drv_mag_i2 0 v = {vddl} * gray(v(index), 128)
.include $ROOT/benches/tb/pins.spice

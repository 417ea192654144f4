* drawn core, from the cb emitters to the summing nodes
* the lumped resonators, output tank and peaking inductors hang on its pins from the level above
.subckt core ip qp in qn sum_p sum_n tapi tapq ci_p ci_n cq_p cq_n raili railq
+ sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0 ib_cb ib_i ib_q vcc vddl gnd

xcb ip qp in qn vi_p vi_n vq_p vq_n ci_p ci_n cq_p cq_n raili railq sign_i sign_q ib_cb vcc vddl gnd cbbuf

* i and q vgas sum on the same loads, each dumping on its own tap pin of the output tank
xvgai vi_p vi_n sum_p sum_n tapi tsi tdi repi vcc gnd vga
xvgaq vq_p vq_n sum_p sum_n tapq tsq tdq repq vcc gnd vga
xdaci tsi tdi repi mag_i2 mag_i1 mag_i0 ib_i vcc vddl gnd dac
xdacq tsq tdq repq mag_q2 mag_q1 mag_q0 ib_q vcc vddl gnd dac

xload sum_p sum_n vcc gnd adder_load

.ends core

* crispvector top, hybrids, drawn core and its lumped inductors
* both vgas' tap pins meet at the output tank's centre
.subckt crispvector rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0
+ ib_cb ib_i ib_q vcc vddl gnd

xfront rfin_p rfin_n ip qp in qn gnd front
xcore ip qp in qn sum_p sum_n tap tap ci_p ci_n cq_p cq_n raili railq
+ sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0 ib_cb ib_i ib_q vcc vddl gnd core
xtank ci_p ci_n cq_p cq_n raili railq gnd cbtank
xout sum_p sum_n tap gnd outtank
xpeak sum_p sum_n rfout_p rfout_n gnd peaking

.ends crispvector

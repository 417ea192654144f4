* common-base input buffer with quadrant select
.subckt cbbuf ip qp in qn vi_p vi_n vq_p vq_n ci_p ci_n cq_p cq_n raili railq sign_i sign_q ib_cb vcc vddl gnd

* port series resistors, about 10 ohm beside 1/gm, re and rb/beta of the conducting device
xrsip ip eip gnd rppd w=20u l=0.5u
xrsqp qp eqp gnd rppd w=20u l=0.5u
xrsin in ein gnd rppd w=20u l=0.5u
xrsqn qn eqn gnd rppd w=20u l=0.5u

* emitter sinks, fifteen fingers of the ib_cb diode for fourteen times its current at the sinks' lower drain voltage
* the sinks hold the cb current through a sign change, so a droop of the on-level moves only the emitters
xseip eip mb sip gnd sg13_lv_nmos w=32.1u l=0.3u ng=15 as=5.5p ad=5.5p ps=40u pd=40u
xreip sip gnd gnd rppd w=6u l=1.3u
xseqp eqp mb sqp gnd sg13_lv_nmos w=32.1u l=0.3u ng=15 as=5.5p ad=5.5p ps=40u pd=40u
xreqp sqp gnd gnd rppd w=6u l=1.3u
xsein ein mb sin gnd sg13_lv_nmos w=32.1u l=0.3u ng=15 as=5.5p ad=5.5p ps=40u pd=40u
xrein sin gnd gnd rppd w=6u l=1.3u
xseqn eqn mb sqn gnd sg13_lv_nmos w=32.1u l=0.3u ng=15 as=5.5p ad=5.5p ps=40u pd=40u
xreqn sqn gnd gnd rppd w=6u l=1.3u

* i branch, line a conducts for sign_i low
* two emitters halve the 28 ohm emitter resistance of a single one
xqipa ci_p bia eip gnd npn13G2 nx=2
xqipb ci_n bib eip gnd npn13G2 nx=2
xqina ci_p bib ein gnd npn13G2 nx=2
xqinb ci_n bia ein gnd npn13G2 nx=2

* q branch
xqqpa cq_p bqa eqp gnd npn13G2 nx=2
xqqpb cq_n bqb eqp gnd npn13G2 nx=2
xqqna cq_p bqb eqn gnd npn13G2 nx=2
xqqnb cq_n bqa eqn gnd npn13G2 nx=2

* collector rails one vbe below vcc, which falls as the ptat emitter level falls and holds the
* collector-emitter under 1.6 v at fast_cold with the collector-base above 0 v at slow_hot
* each rail diode is written as four one-emitter devices, which lvs matches to the drawn four-emitter device.
* written as one device of four emitters, it led the netlist that signoff writes from the extraction to merge
* each group of four vga dump devices into one, with one mismatch draw a group
xqdia vcc vcc raili gnd npn13G2 nx=1
xqdib vcc vcc raili gnd npn13G2 nx=1
xqdic vcc vcc raili gnd npn13G2 nx=1
xqdid vcc vcc raili gnd npn13G2 nx=1
xqdqa vcc vcc railq gnd npn13G2 nx=1
xqdqb vcc vcc railq gnd npn13G2 nx=1
xqdqc vcc vcc railq gnd npn13G2 nx=1
xqdqd vcc vcc railq gnd npn13G2 nx=1
xcri raili gnd cap_cmim w=36u l=36u
xcrq railq gnd cap_cmim w=36u l=36u

* collector loads of about 220 ohm beside the resonator in cbtank, which carries their dc
xrcip raili ci_p gnd rppd w=4u l=2.8u
xrcin raili ci_n gnd rppd w=4u l=2.8u
xrcqp railq cq_p gnd rppd w=4u l=2.8u
xrcqn railq cq_n gnd rppd w=4u l=2.8u

* coupling to the vga bases
xccip ci_p vi_p cap_cmim w=26u l=26u
xccin ci_n vi_n cap_cmim w=26u l=26u
xccqp cq_p vq_p cap_cmim w=26u l=26u
xccqn cq_n vq_n cap_cmim w=26u l=26u

* sink mirror, one finger of a sink for ib_cb
xmbn ib_cb ib_cb sbn gnd sg13_lv_nmos w=2.14u l=0.3u ng=1 as=0.73p ad=0.73p ps=4.8u pd=4.8u
xrbn sbn gnd gnd rppd w=0.5u l=1.55u
xrmb ib_cb mb gnd rppd w=0.5u l=10u
xcmb mb gnd cap_cmim w=10u l=10u

* on-level, a one-emitter replica at the density of a conducting cb device
* the hv cascode keeps the lv mirror under 0.6 v while the pmos diode sits near vcc - 1 v
xmmn mm ib_cb smn gnd sg13_lv_nmos w=2.14u l=0.3u ng=1 as=0.73p ad=0.73p ps=4.8u pd=4.8u
xrmn smn gnd gnd rppd w=0.5u l=1.55u
xmcn pg vddl mm gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=6p ad=6p ps=42u pd=42u
xmpd pg pg vcc vcc sg13_hv_pmos w=24u l=1u ng=1 as=8.2p ad=8.2p ps=48.7u pd=48.7u
xmpo von pg vcc vcc sg13_hv_pmos w=192u l=1u ng=8 as=36.7p ad=36.7p ps=219u pd=219u
xqrep von von erep gnd npn13G2 nx=1
xrrep erep gnd gnd rppd w=1u l=2.95u

* reservoir for the line charge of a sign change
* the sinks hold the cb current, but the emitters follow the on-level and their capacitance into the hybrid turns
* its droop into current, so the reservoir is about 30 pf for a droop under 20 mv
* a mos capacitor would save area, but its hundreds of extracted fingers slowed every simulation of the core
xcona von gnd cap_cmim w=56u l=56u
xconb von gnd cap_cmim w=56u l=56u
xconc von gnd cap_cmim w=70u l=70u
xcond von gnd cap_cmim w=70u l=70u
xcone von gnd cap_cmim w=70u l=70u

* sign complement and its buffered copy on vddl
* no level shifter: the on-level sits only 0.2 to 0.4 v above vddl, so a vddl-high gate already holds the pull-up pmos off
xisn1 sib sign_i gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xisp1 sib sign_i vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xisn2 sia sib gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xisp2 sia sib vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xiqn1 sqb sign_q gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xiqp1 sqb sign_q vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xiqn2 sqa sqb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xiqp2 sqa sqb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* base-line push-pulls between the on-level and ground
* line a conducts while sign_i is low, line b while it is high, and both switch from one inverter stage apart
xdiap bia sia von von sg13_hv_pmos w=60u l=0.45u ng=6 as=18p ad=18p ps=124u pd=124u
xdian bia sia gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=6p ad=6p ps=42u pd=42u
xdibp bib sib von von sg13_hv_pmos w=60u l=0.45u ng=6 as=18p ad=18p ps=124u pd=124u
xdibn bib sib gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=6p ad=6p ps=42u pd=42u
xdqap bqa sqa von von sg13_hv_pmos w=60u l=0.45u ng=6 as=18p ad=18p ps=124u pd=124u
xdqan bqa sqa gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=6p ad=6p ps=42u pd=42u
xdqbp bqb sqb von von sg13_hv_pmos w=60u l=0.45u ng=6 as=18p ad=18p ps=124u pd=124u
xdqbn bqb sqb gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=6p ad=6p ps=42u pd=42u

* base-line bypass, kept at 0.3 pf because a sign change takes its charge from the on-level reservoir
xcbia bia gnd cap_cmim w=14u l=14u
xcbib bib gnd cap_cmim w=14u l=14u
xcbqa bqa gnd cap_cmim w=14u l=14u
xcbqb bqb gnd cap_cmim w=14u l=14u

.ends cbbuf

* current-steering vga, signal pair and dump quad on the same inputs
.subckt vga in_p in_n out_p out_n tail_s tail_d rep vcc gnd

* signal pair, eight one-emitter devices a side keep gm times the inner emitter resistance near 0.7 at full code
* that inner resistance is the pair's only degeneration
* the kit draws one area factor for each instance, and the resonant cb node turns a device's capacitance error
* into phase, so every emitter is its own instance and the errors average
xqsp0 out_p in_p tail_s gnd npn13G2 nx=1
xqsp1 out_p in_p tail_s gnd npn13G2 nx=1
xqsp2 out_p in_p tail_s gnd npn13G2 nx=1
xqsp3 out_p in_p tail_s gnd npn13G2 nx=1
xqsp4 out_p in_p tail_s gnd npn13G2 nx=1
xqsp5 out_p in_p tail_s gnd npn13G2 nx=1
xqsp6 out_p in_p tail_s gnd npn13G2 nx=1
xqsp7 out_p in_p tail_s gnd npn13G2 nx=1
xqsn0 out_n in_n tail_s gnd npn13G2 nx=1
xqsn1 out_n in_n tail_s gnd npn13G2 nx=1
xqsn2 out_n in_n tail_s gnd npn13G2 nx=1
xqsn3 out_n in_n tail_s gnd npn13G2 nx=1
xqsn4 out_n in_n tail_s gnd npn13G2 nx=1
xqsn5 out_n in_n tail_s gnd npn13G2 nx=1
xqsn6 out_n in_n tail_s gnd npn13G2 nx=1
xqsn7 out_n in_n tail_s gnd npn13G2 nx=1

* dump quad, four one-emitter devices each, at the signal pair's density when the code is mid-scale
* each input drives both outputs equally, so the dump adds no differential signal
* every dump device has its own emitter resistor. An area error otherwise moves a group's share of the dump
* current and its transconductance together, and the quad leaks the difference into the output, most at low
* codes where the dump carries most of the tail. About 94 ohm a device (24 ohm a group, twice 1/gm of a group
* at code 1) cuts that leak to about a seventh. At the shortest length, w=2.12u gives four times the 23.5 ohm
* of w=8.5u in the kit's model.
xqdpp0 out_p in_p edpp0 gnd npn13G2 nx=1
xqdpp1 out_p in_p edpp1 gnd npn13G2 nx=1
xqdpp2 out_p in_p edpp2 gnd npn13G2 nx=1
xqdpp3 out_p in_p edpp3 gnd npn13G2 nx=1
xqdpn0 out_n in_p edpn0 gnd npn13G2 nx=1
xqdpn1 out_n in_p edpn1 gnd npn13G2 nx=1
xqdpn2 out_n in_p edpn2 gnd npn13G2 nx=1
xqdpn3 out_n in_p edpn3 gnd npn13G2 nx=1
xqdnp0 out_p in_n ednp0 gnd npn13G2 nx=1
xqdnp1 out_p in_n ednp1 gnd npn13G2 nx=1
xqdnp2 out_p in_n ednp2 gnd npn13G2 nx=1
xqdnp3 out_p in_n ednp3 gnd npn13G2 nx=1
xqdnn0 out_n in_n ednn0 gnd npn13G2 nx=1
xqdnn1 out_n in_n ednn1 gnd npn13G2 nx=1
xqdnn2 out_n in_n ednn2 gnd npn13G2 nx=1
xqdnn3 out_n in_n ednn3 gnd npn13G2 nx=1
xredpp0 edpp0 tail_d gnd rppd w=2.12u l=0.5u
xredpp1 edpp1 tail_d gnd rppd w=2.12u l=0.5u
xredpp2 edpp2 tail_d gnd rppd w=2.12u l=0.5u
xredpp3 edpp3 tail_d gnd rppd w=2.12u l=0.5u
xredpn0 edpn0 tail_d gnd rppd w=2.12u l=0.5u
xredpn1 edpn1 tail_d gnd rppd w=2.12u l=0.5u
xredpn2 edpn2 tail_d gnd rppd w=2.12u l=0.5u
xredpn3 edpn3 tail_d gnd rppd w=2.12u l=0.5u
xrednp0 ednp0 tail_d gnd rppd w=2.12u l=0.5u
xrednp1 ednp1 tail_d gnd rppd w=2.12u l=0.5u
xrednp2 ednp2 tail_d gnd rppd w=2.12u l=0.5u
xrednp3 ednp3 tail_d gnd rppd w=2.12u l=0.5u
xrednn0 ednn0 tail_d gnd rppd w=2.12u l=0.5u
xrednn1 ednn1 tail_d gnd rppd w=2.12u l=0.5u
xrednn2 ednn2 tail_d gnd rppd w=2.12u l=0.5u
xrednn3 ednn3 tail_d gnd rppd w=2.12u l=0.5u

* neutralisation of the signal pair's base-collector capacitance
xcnp in_p out_n cap_cmim w=1.15u l=1.15u
xcnn in_n out_p cap_cmim w=1.15u l=1.15u

* base bias replica, 22 times the adder load at 1/22 of the tail tracks the output common mode
xrrep vcc rep gnd rsil w=0.5u l=94u
xcrep rep gnd cap_cmim w=26u l=26u
xrbp rep in_p gnd rppd w=0.5u l=4u
xrbn rep in_n gnd rppd w=0.5u l=4u

.ends vga

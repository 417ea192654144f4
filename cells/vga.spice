* current-steering vga, signal pair and dump quad on the same inputs
.subckt vga in_p in_n out_p out_n tap tail_s tail_d rep vcc gnd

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

* dump pair, eight one-emitter devices a side, at the signal pair's density when the code is mid-scale
* the collectors sit on the output tank's centre tap, because an area error between the sides moves their shares
* of the dump current with the input, and there it reaches only the common mode
xqdp0 tap in_p tail_d gnd npn13G2 nx=1
xqdp1 tap in_p tail_d gnd npn13G2 nx=1
xqdp2 tap in_p tail_d gnd npn13G2 nx=1
xqdp3 tap in_p tail_d gnd npn13G2 nx=1
xqdp4 tap in_p tail_d gnd npn13G2 nx=1
xqdp5 tap in_p tail_d gnd npn13G2 nx=1
xqdp6 tap in_p tail_d gnd npn13G2 nx=1
xqdp7 tap in_p tail_d gnd npn13G2 nx=1
xqdn0 tap in_n tail_d gnd npn13G2 nx=1
xqdn1 tap in_n tail_d gnd npn13G2 nx=1
xqdn2 tap in_n tail_d gnd npn13G2 nx=1
xqdn3 tap in_n tail_d gnd npn13G2 nx=1
xqdn4 tap in_n tail_d gnd npn13G2 nx=1
xqdn5 tap in_n tail_d gnd npn13G2 nx=1
xqdn6 tap in_n tail_d gnd npn13G2 nx=1
xqdn7 tap in_n tail_d gnd npn13G2 nx=1

* neutralisation of the signal pair's base-collector capacitance
xcnp in_p out_n cap_cmim w=1.15u l=1.15u
xcnn in_n out_p cap_cmim w=1.15u l=1.15u

* base bias replica, 22 times the adder load at 1/22 of the tail tracks the output common mode
xrrep vcc rep gnd rsil w=0.5u l=94u
xcrep rep gnd cap_cmim w=26u l=26u
xrbp rep in_p gnd rppd w=0.5u l=4u
xrbn rep in_n gnd rppd w=0.5u l=4u

.ends vga

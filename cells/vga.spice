* current-steering vga, signal pair and dump quad on the same inputs
.subckt vga in_p in_n out_p out_n tail_s tail_d rep vcc gnd

* signal pair, eight emitters keep gm times the inner emitter resistance near 0.7 at full code
* that inner resistance is the pair's only degeneration
xqsp out_p in_p tail_s gnd npn13G2 nx=8
xqsn out_n in_n tail_s gnd npn13G2 nx=8

* dump quad, four emitters each, so the dump runs at the signal pair's density and the input sees the same current in every code
* each input drives both outputs equally, so the dump adds no differential signal
xqdpp out_p in_p tail_d gnd npn13G2 nx=4
xqdpn out_n in_p tail_d gnd npn13G2 nx=4
xqdnp out_p in_n tail_d gnd npn13G2 nx=4
xqdnn out_n in_n tail_d gnd npn13G2 nx=4

* neutralisation of the signal pair's base-collector capacitance
xcnp in_p out_n cap_cmim w=1.0u l=1.0u
xcnn in_n out_p cap_cmim w=1.0u l=1.0u

* base bias replica, 22 times the adder load at 1/22 of the tail tracks the output common mode
xrrep vcc rep gnd rsil w=0.5u l=94u
xcrep rep gnd cap_cmim w=26u l=26u
xrbp rep in_p gnd rppd w=0.5u l=4u
xrbn rep in_n gnd rppd w=0.5u l=4u

.ends vga

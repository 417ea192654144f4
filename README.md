# crispvector

crispvector is a 5-bit active vector-modulator phase shifter IP for 24 to 43.5 GHz phased-array beamformers in
IHP SG13G2, designed at transistor level. Two lumped transformer hybrids split the differential input into four
quadrature phases. A common-base buffer of npn13G2 devices takes each phase at an emitter and selects its polarity
with its base voltages. Every hybrid port always sees one device on and one off, so the hybrid's load does not
change with the code. The I and Q phases drive current-steering VGAs, whose 3-bit binary-weighted HBT current DACs
move units between a signal pair and its dump devices, so a VGA's current and input capacitance stay the same in
every code. The two VGAs sum their collector currents into rsil loads behind series peaking inductors. The dump
devices' collectors sit on the centre tap of a lumped inductor across the summing nodes, which returns their current
to the loads, so the loads carry the same current in every code while an area error between the dump devices
reaches only the common mode. Code tables pick 32 of the 256 raw states for each of three sub-bands (24 to 30, 30
to 37 and 37 to 43.5 GHz).

```
                 ip (0)   +-----------------+ vi_p,vi_n  +--------+ signal pair
 rfin_p -->[hybrid P]---->|                 |--||------->| VGA I  |-------------+
                 qp (-90) |  CB buffer      |            +---++---+ dump         |
                          |  8 x npn13G2    |     DAC I <--+  +------> tapi      +--> sum_p,sum_n --[peaking L, DC block]--> rfout_p,n
                 in (180) |  bases select   |  mag_i<2:0>                        |    [adder: rsil loads from vcc]
 rfin_n -->[hybrid N]---->|  the quadrant   | vq_p,vq_n  +--------+ dump         |    [output inductor across sum_p,sum_n,
                 qn (90)  |                 |--||------->| VGA Q  |------> tapq  |     its centre on tapi and tapq]
                          +-----------------+            +---++---+-------------+
                            ^ sign_i  ^ sign_q     DAC Q <--+      signal pair
                                                mag_q<2:0>
```

Each CB collector pair is resonated by a lumped centre-tapped inductor outside the drawn core, and lv NMOS sinks
set the CB emitter currents, so a sign change moves only the emitter voltages. The output inductor (2 x 800 pH, k
0.5) resonates with the summing nodes below the band, so in the band it only trims their capacitance. Every block
is transistors and kit passives. The core (CB buffer, VGAs, DACs and adder loads) is drawn and passes DRC and LVS,
and the whole-circuit benches simulate its extraction. The hybrids, the resonators, the output inductor and the
peaking inductors stay lumped on its pins.

## Results

Every row below comes from the `signoff run signoff/crispvector.toml` of one `.ci/run` in a clean clone of commit
9560592, pinned to two cores, which ran every bench at the five corners and ten fixed-seed mismatch samples of vm at
tt. In the source column, extracted means the whole circuit with the core taken from its extraction and the
hybrids, resonators, output inductor and peaking inductors lumped on its pins, as the specification places them
outside the drawn core. signoff prints such rows as "on the schematic" because it names the four lumped cells,
which have no layout. Model means the Python model fitted at that corner from block runs of the same extracted
core. The tt column is the nominal sample at 2.5 V and 27 C, and rows with one figure are judged at tt alone. One
bench at one corner is `make bench BENCH=NAME CORNER=tt`.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| RMS phase error (common offset removed), worst sub-band and frequency | at most 4 deg | 2.92 | 3.74 | 3.15 | 3.34 | 3.74 | extracted | vm |
| RMS phase error (common offset removed), worst of ten fixed-seed mismatch samples at tt | at most 4 deg | 3.62 |  |  |  |  | extracted | vm |
| RMS gain error, worst sub-band and frequency | at most 0.8 dB | 0.52 | 0.53 | 0.62 | 0.50 | 0.50 | extracted | vm |
| Mean gain of the 32 states, lowest sub-band and frequency | at least -8 dB | -3.12 | -3.98 | -5.63 | -0.95 | -2.55 | extracted | vm |
| Maximum phase error (stretch) | at most 5.625 deg | 6.24 | 7.24 | 6.11 | 8.16 | 6.97 | extracted | vm |
| Input impedance spread over 256 states, 38 GHz, magnitude | at most 10 % | 2.21 | 1.88 | 1.74 | 2.08 | 2.27 | extracted | zin |
| Input impedance spread over 256 states, 38 GHz, phase | at most 5 deg | 0.87 | 0.89 | 0.98 | 0.67 | 0.66 | extracted | zin |
| Output P1dB at 38 GHz, lowest of the 37 to 43.5 GHz table | at least -8 dBm | -9.20 | -11.52 | -10.61 | -9.07 | -8.60 | model | model |
| Output P1dB at 38 GHz, the model's weakest state, stepped-power transient | at least -8 dBm | -10.25 | -12.11 | -10.09 | -8.32 | -8.40 | extracted | p1db |
| Stability factor mu, 1 to 110 GHz, every state, both passes | at least 1 | 1.120 | 1.126 | 1.128 | 1.128 | 1.133 | extracted | stab |
| Supply current, highest state, vcc and vddl | at most 30 mA | 29.73 |  |  |  |  | extracted | idd |
| HBT collector-emitter, every state | at most 1.6 V | 1.20 | 1.10 | 1.03 | 1.39 | 1.42 | extracted | vce |
| Noise figure, 38 GHz, source at 290 K (stretch) | at most 16 dB | 14.16 | 14.17 | 16.17 | 12.36 | 14.10 | extracted | noise |
| Function, eight table states switched by the logic at 38 GHz (rows at tt alone and at every corner) | at most 11.25 deg | 2.62 | 1.21 | 2.37 | 2.18 | 3.64 | extracted | func |
| RMS phase error of the model against the whole circuit, each sub-band | at most 0.7 deg | 0.23 |  |  |  |  | model against extracted | agree |
| Control logic, testbench failures | at most 0 | 0 |  |  |  |  | RTL | logic |
| Control logic, unknown outputs in the reset test | at most 0 | 0 |  |  |  |  | RTL | logic |
| Control logic, setup slack, slow and fast with 5 % derate | at least 0 ns | 0.29 |  |  |  |  | routed logic | flow |
| Control logic, hold slack, slow and fast with 5 % derate | at least 0 ns | 0.20 |  |  |  |  | routed logic | flow |
| Control logic, routing violations | at most 0 | 0 |  |  |  |  | routed logic | flow |
| RMS phase error of the tables as the model predicts them (the project's own row) | at most 4 deg | 2.83 |  |  |  |  | model | agree |

Two binding rows are missed and stand in `signoff/pending` with their figures: output P1dB on the model and in the
transient, each after three recorded attempts (see the design notes). The two stretch rows, maximum phase error and
noise figure, are printed and gate nothing. vm simulates the distinct states of the three tables, which the model
picked at tt. p1db steps the model's weakest state of the 37 to 43.5 GHz table at each corner, 0x34 at tt and the
slow corners and 0x50 at the fast corners, and the model's own figure for that state lies within 1.1 dB of the
transient's at every corner. The stab bench judges the differential two-port and a common-mode two-port whose ports
are 25 ohm (50 ohm each side), and mu_min is the lower of the two, the common-mode one at every corner. The noise
figure takes the source at 290 K at every corner.

The supply row reads the current that vcc and vddl deliver. With the three bias currents that the testbench feeds
into ib_cb, ib_i and ib_q, the IP draws 30.04 mA in the same state at tt (idd_bias_max_ma of the same CI
run).

The project's own rows from the design reviews are in `signoff/review.toml`, whose `signoff run` in the same
`.ci/run` ended SIGNOFF OPEN with three rows in the pending list. Thirty fixed-seed mismatch samples of vm at tt,
whose first ten are the ten above, read 2.87 to 3.68 degrees, every one within 4.0 (row
rms_phase_error_mismatch_30). The I branch's phase at 38 GHz moves 2.99 to 8.82 degrees across codes over the
corners (3 degree row vga_am_pm, worst at fast_cold), and the unchanged branch settles 2.13 ns after a sign flip at
slow_cold (2 ns row, 1.17 to 1.88 ns at the other corners), each after three recorded attempts. With ib_i or ib_q
missing, the DAC's follower and replica sit at the full supply (2.5 V at tt, 2.62 V at the fast corners, row
bias_off_vce), and no HBT exceeds 1.42 V while vcc, vddl and the bias ramp up together over 1 us (row powerup_vce).
A fix for the bias-off case was drawn and withdrawn, because it slowed every operating point of the extracted core
(see the design notes). The drawn core's configuration, `signoff/core.toml`, passed whole in the same `.ci/run` (see
Drawn blocks). `make crossed` runs the blocks' shortest benches at crossed corners outside CI, see the design notes.

## Getting started

On a machine with the tools below, two commands cover the project, each typed in the project's root:

| Command | Does | 8 cores | 2 cores |
|---|---|---|---|
| `make check` | the tests: pytest, then `signoff run` on the configurations `crispvector`, `review` and `core` | at least 30 min, estimated | 130 min, measured |
| `make datasheet` | the datasheet's runs, one a core, then `doc/datasheet.rst` and its plots | 8 min, measured | not measured |

The two-core time comes from one `.ci/run` of commit 9560592 in a fresh clone with an empty HOME, pinned to two
cores (`taskset -c 0,1`) of an eight-core machine, whose other cores ran the datasheet's runs in its first ten
minutes and were idle after. It took 2 h 10 min and 3.95 CPU hours (13895 s user, 340 s system): pytest 136 s, the
crispvector rows 5591 s, their planted faults 1099 s, the review rows 830 s and the core configuration about 2
minutes. That is over the 120 minutes that CI allows on a two-core machine and over the 2.5 CPU hours that the
project allows its CI. The func bench at tt took 590 s of CPU on this commit and 600 s on commit c808815, before the
dump tap, on the same machine, against at most 326 s on the machine of the design notes' table ('CPU time of the CI
run'), so this machine is about 1.8 times slower and func costs no more on the circuit with the dump tap. The
eight-core figure is the CPU time over eight cores, a lower bound. `make datasheet` took 8 min and 0.74 CPU hours on
all eight cores of the same machine, in a clean clone of commit ffaea44 whose `build/venv` was already made.

Each command first makes its own virtual environment, `build/venv`, with numpy, scikit-rf, matplotlib and pytest
from PyPI, because Debian's python3 refuses `pip install` outside one. Where the venv module is missing it installs
Debian's python3-venv with apt-get, which needs root. `.ci/run` installs make where it is missing, checks that the
tools are there and runs `make check`.

The project needs:

- `signoff`, the sign-off command installed on the machine, which is the project's sign-off. Only a last line of
  `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.
- ngspice 45 with its d_cosim library for Icarus (ivlng), and Icarus Verilog 13 built with libvvp.
- KLayout 0.30 and the IHP SG13G2 kit under `$PDK_ROOT`.
- OpenROAD-flow-scripts in `$FLOW_HOME`, with its OpenROAD and Yosys (with slang), for the control logic's flow.
- GNU make and Python 3.11 or later.

`make check` runs three of the four configurations in `signoff/`. The fourth, `signoff/crossed.toml`, runs the
blocks' shortest benches at six crossed corners of process, supply and temperature that the specification does not
name. It is a design study, run only by `make crossed`, because the locked corners are the five of the
specification and the crossed runs would add about an hour of CPU time to CI (two runs at a time took about 30
minutes at commit 4efdcce, see the design notes).

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | in | 100 ohm differential input, AC coupled |
| rfout_p, rfout_n | out | 100 ohm differential output, AC coupled |
| sign_i, mag_i2, mag_i1, mag_i0 | in | I polarity and magnitude, 1.2 V CMOS levels on vddl |
| sign_q, mag_q2, mag_q1, mag_q0 | in | Q polarity and magnitude |
| ib_cb | in | CB bias current into the pin, 1.2 V at 300 K, proportional to absolute temperature, over an rppd of 1 by 46 um (100 uA at 27 C) |
| ib_i, ib_q | in | DAC reference currents into the pins, each 1.2 V over an rppd (1 by 32.4 um) and an rsil (0.5 by 257 um) in series (100 uA at typical). A reference held at 100 uA over the corners fails the collector-emitter row at fast_cold |
| vcc | supply | 2.5 V, 2.375 to 2.625 V |
| vddl | supply | 1.2 V switch supply, 1.08 to 1.32 V |
| gnd | supply | ground and substrate |

The supported power-up ramps vcc, vddl and the bias currents over 1 us or longer, with vddl no later than vcc.
Faster ramps, and vddl after vcc, take the CB devices over the specification's 1.6 V.

The raw state is `{sign_i, mag_i, sign_q, mag_q}` with sign_i as bit 7. Magnitude code m steers m of the seven
units of a DAC to its signal pair and the rest to its dump devices. A set sign bit turns its branch by 180 degrees.
The state vector is I at 0 degrees plus Q at -90 degrees.

## Control logic

The control logic, `crispvector_ctrl` in `logic/crispvector_ctrl.sv`, registers the eight control bits. It holds
the code tables as a ROM, `logic/crispvector_rom.sv`, which `python3 -m crispvector.tables` writes from the code
tables it selects, or with `--table` from a given `tables/code_tables.csv`.

| Port | Direction | Description |
|---|---|---|
| clk | in | the state is registered on the rising edge |
| rst_n | in | asynchronous reset, active low, clears the state to 0x00 |
| load | in | registers a new state on the next rising edge |
| raw_mode | in | takes raw_state in place of the table entry |
| raw_state[7:0] | in | raw state, in the order of the state output |
| band[1:0] | in | sub-band 0 to 2, and a table load of band 3 is ignored |
| phase[4:0] | in | phase index in the sub-band's table |
| state[7:0] | out | `{sign_i, mag_i, sign_q, mag_q}` to the control pins |

The bench `logic` runs `python3 -m crispvector.logic`, which writes the code table into the run folder as a
`$readmemh` file, compiles the RTL with `benches/logic/crispvector_ctrl_tb.sv` in Icarus Verilog and prints
failures, reset_unknown and checks. The testbench loads every entry of the three tables, all 256 raw states over
random bands and phases, and band 3 at every phase, holds with load low, and checks the state before and after
each rising edge. Reset is asserted with the clock and every input unknown, and again in mid cycle over a raw
load. From the first assertion of reset on, the unknown output bits are counted every 100 ps and at every change of
the state into reset_unknown, and a change of the state away from a rising edge while reset is released is a
failure. No corner bears on the bench, so its rows are judged at tt, where `signoff sim signoff/crispvector.toml
logic --corner tt` printed 0 failures and 0 unknown bits over 841 checks on commit 34dbcdd, and the CI run of
commit 9560592 gave 0 and 0 (see Results).

The planted fault `tests/faults/raw_priority.patch` makes the logic try the table before raw mode, so logic_bench
must fail. `signoff run --only faults` on a copy of the configuration without the layout fault caught it with 399
failures, and the CI run of commit 9560592 with 403.

The func bench drives the control pins from this logic. Its deck compiles the RTL with
`benches/logic/crispvector_ctrl_cosim.sv`, a wrapper of one input and one output vector, in its run folder and
runs it in Icarus through ngspice's d_cosim. PULSE sources through ADC bridges make a clock of one 3 ns period a
state, the period that the flow closes, the reset, the load strobe and band 2 at phase indices 0, 4 to
28, each loaded on the edge that starts its 3 ns hold. DAC bridges with 50 ps edges drive the 1 kohm resistors into
the pins. Reset is held through the operating point and released before the first edge, so each state's edge runs
from 7 to 57 ps after its 3 ns boundary. The CI run of commit 9560592 read a worst phase error of 1.21 to 3.64
degrees over the corners on the extracted core (2.62 at tt), against 11.25, see Results.

## Model

The model, `crispvector/model.py`, predicts every state from block runs of the drawn core with its lumped cells at
the corner of its run. One command bench lists the four cells (qhybrid, core, cbtank, peaking), includes the header
and netlist that signoff writes, and composes the blocks in its own decks (`crispvector/blockruns.py`), so the
core is simulated from its extraction. Nothing is shared between benches or kept between runs.

Each branch's CB node is driven from the input through the hybrid and buffer (H, for each code, so the VGA's input
loading and its AM-PM are kept) and from the output back through the VGA's base-collector and neutralising
capacitance (F). The VGAs (G, for each code) sum into the loaded summing node (Z), and the dump leak of each pair of
signs (L) adds at the output. A state's S21 is the loop solved with both branches in it:

    S21 = (L + 2 Z (G_I H_I + G_Q H_Q)) / (1 - Z (G_I F_I + G_Q F_Q))

A set sign bit multiplies H by the branch's flip ratio, taken at code 7. The block runs are 20 AC runs from 24 to
43.5 GHz (the four sign pairs at code 0, each branch alone at codes 1 to 7 and at code 7 with its sign set) and one
run that drives the summing nodes with the input off. Noise adds over the branches ahead of the loop, from `.noise`
runs at 38 GHz of each branch alone. Compression comes from two stepped-power transients at 38 GHz of the I branch
alone, at codes 1 and 7, each in a session of its own. The buffer's factor on H follows the input power and each
VGA's factor on G follows the amplitude of its own CB node, so the loop is solved again at each input power of a
state to find its output P1dB.

| Bench | Runs | Prints |
|---|---|---|
| model | the block runs at one corner, then every state predicted | op1db_min_dbm and its state over the 37 to 43.5 GHz table, the tables' RMS phase and gain errors, mean gain and worst noise figure as the model sees them |
| agree | the AC block runs and the whole circuit's 96 table states at tt | rms_phase_diff_deg, the largest difference of RMS phase error at any frequency of the three tables, and each side's own figure |
| p1db | the model, then its weakest state of the 37 to 43.5 GHz table stepped from -25 to -5 dBm, in 1 dB steps of 0.25 ns from -14 dBm | op1db_dbm, the CB emitter swing at compression and the model's figure for that state |

`make tables` runs the model at tt and picks the three tables from its 256 predicted states
(`python3 -m crispvector.tables --model`), which also writes the ROM, `tables/band_states.spice` and the code table.
`make sweep` sweeps the 256 states of the whole circuit at tt and writes the tables the transistors alone would pick
under `build/sweep`, for comparison. `make records` runs the model at the five corners and the noise of the three
tables across their sub-bands, with failures listed in `build/records/failures.txt`. On commit f9018cd it failed
as recorded there, on op1db_model at every corner (-10.39 to -12.70 dBm, the figures of the CI run). The model's
figures of the tables at the five corners are those of the datasheet's model table. Across the band at tt the
noise figure of the three tables reached 19.32 dB in the 24 to 30 GHz table, where the gain is lowest, and 15.78 and
15.93 dB in the upper two (the stretch row is judged at 38 GHz only).

A planted fault, `tests/faults/unit_degeneration.patch`, draws the degeneration resistor of the I and Q DACs' bit 0
signal unit 2 um wide instead of 6 um, so every odd code falls short. The project's own row model_phase_error
holds the model's RMS phase error of the tables to the specification's 4.0 degrees at tt, and must fail. In the CI
run of commit 9560592 the model read 4.67 degrees with the patch, and that run caught all four planted faults of
`signoff/crispvector.toml`.

A second planted fault of the model, `tests/faults/hybrid_ports.patch`, is a slip in a lumped cell outside the
core. The quadrature hybrid's subcircuit line swaps its through and coupled ports, so each hybrid feeds the I half of
the buffer from its -90 degree output and the Q half from its 0 degree output, and every state's phase turns the
wrong way. The row model_phase_error must fail. In the CI run of commit 9560592 the model read 104.5 degrees with
the patch. The sign of the collector resonator's coupling,
also tried as a slip, moved the model's figure only from 2.78 to 3.33 degrees, which no row catches.

## Drawn blocks

`make layout` runs `layout/core.py`, a KLayout script that places the kit's PCells and draws the wires, and writes
one GDS a cell under `build/gds`, the top cell `core` among them. The layout is the subcircuit `core` of
`cells/core.spice`. The CB buffer is placed in the middle, the I DAC on its left and the Q DAC mirrored on its right,
each VGA over the inner end of its DAC, and the adder loads on the summing lines above the buffer. The hybrids, the
collector resonators, the output inductor and the peaking inductors are lumped and outside the core, on its pins.

![The drawn core](doc/core_layout.png)

The picture shows the core's metals, MIMs and active areas as drawn at commit 73f9cde. `make picture` draws it
again from the GDS.

The buffer's I half is drawn once and mirrored for Q. Each port comes up from the bottom edge through its rppd onto
its emitter node, with the emitter sink beside it. The four devices of a half sit in one row, both devices of a port
side by side and the collector pair interleaved. The collector pair leaves on TopMetal1 as two parallel lines of
about 90 um, 7 um apart in length, for the coupling MIMs under the middle of its VGA, whose bottom plates feed the
VGA's inputs from below. The base-line drivers and their bypass MIMs sit over the quad, and the on-level generator lies under
two 56 um reservoir MIMs above the summing lines. Its PMOS mirror is one row of 24 um fingers. The three 70 um
reservoir plates don't fit in the middle, so one sits in each top corner beside a VGA and the third beyond the Q
DAC, which makes the core 57 um wider on the Q side. Their top plates reach the middle ones on TopMetal1.

Each VGA is two mirrored halves, and each half draws its sixteen devices of the schematic as one-emitter npn13G2 in
two rows of eight at a pitch of 5.8 um, where neighbours in a row share their substrate ring. The upper row is
flipped, so the collectors of both rows reach the three tracks between them on short metal1 straps: the half's own
output (inner), the tap, and the other half's output passing through (outer). Each row has its base track and its
tail tracks on its far side, and the upper tails are fed from the lower ones through one metal4 riser each. The
columns hold the signal devices (s) and the dump devices (d) as below, counted from the middle out, the same in
both rows. Each kind is centred on the half in both directions, so a linear gradient does not skew the pair against
the dump, and each column holds one kind, because a lower strap to the tap would cross an upper strap to the inner
track.

| Row | Columns from the middle out |
|---|---|
| upper, flipped, and lower | s d s d d s d s |

The tap track is 0.8 um wide between the two 1.2 um output tracks. A metal5 strap over it, as wide as the gap
between the output tracks (2.6 um), carries the dump current, up to 5.7 mA a half in code 0 at fast_hot, and the two
halves' straps meet on a 3 um metal5 bridge over the middle, where the core's pin tapi (tapq) lies, so the tap stays
within the kit's average current density of 2 mA/um. The output tracks and the metal1 collector straps are narrower
than that limit asks for at full code, which the design review records.

The halves' output tracks cross in the middle, and each half's neutralising MIM sits on its outer track beside the
input riser. The VGA's lower tail_d track lies on the DAC's, and its lower tail_s track is tied to the DAC's on
metal4. The DAC is one row of columns, each an npn13G2 over its rppd and its lv NMOS switch (three 10 um fingers in a
unit), with the units of every bit mirrored about the middle of the array and a grounded dummy at each end. The adder
loads are two rsil bars about a substrate tie strip. Inner nets that benches probe (the buffer's emitter, base and
on-level nets, the DAC units' emitter and source nets, the tails and the VGA inputs) are labelled in the top cell.

The extracted netlist holds every VGA device as its own one-emitter instance, so an extracted simulation draws one
mismatch a device. This holds because the schematic writes each of the buffer's rail diodes as four one-emitter
devices, which LVS matches to the drawn four-emitter device. Written as one four-emitter device, it led the netlist
that signoff writes to merge each group of four dump devices into one (see the design notes).

Five faults are planted, each a patch under `tests/faults` that signoff applies to a copy of the project. In
`signoff/core.toml` a missing via in the DAC's reference leg must fail LVS of the DAC. In
`signoff/crispvector.toml` the gates of the push-pull of base line b are drawn onto the sign line sia instead of
sib, so both base lines of a branch move together and the port load changes with the sign. The layout is drawn
again and the whole circuit simulated on its extraction, where the input impedance spread must fail its phase row
(38.8 to 44.3 degrees over the corners in the CI run of commit 9560592).
The three other faults of that configuration, one DAC unit's degeneration drawn at the wrong size, the lumped
hybrid's through and coupled ports swapped in its subcircuit line, and the control logic's raw mode losing its
priority, are described under Model and Control logic.

`signoff run signoff/core.toml` checks the core, and the DAC once more on its own for its steering-law rows, and runs
the benches below on their extracted netlists at the five corners. Its `signoff run` in the two-core `.ci/run` of
commit 9560592 passed whole (DRC 40 s, LVS 8 s, extraction 7 s, benches 52 s, the planted fault 12 s, which LVS of
the DAC caught) and gave the figures below.

| Check | core | dac |
|---|---|---|
| DRC, the kit's KLayout deck | no error | no error |
| LVS | matches | matches |
| Area | 107309 um2 | 17159 um2 |
| CB on-current error, four sign combinations, extracted | 0.05 to 4.15 %, worst at slow_cold | |
| Steering-law error, codes 1 to 7, extracted | | 0.28 to 0.37 %, worst at fast_hot |
| Highest HBT collector-emitter voltage, extracted | | 1.42 V at fast_hot |

An extracted core is one flat subcircuit, so a buffer device that the schematic calls `xcore.xcb.xqipa` is
`xcore.xcb_xqipa` there. The benches that probe buffer devices (zin, p1db, core_op and the review deck cbbuf_flip)
run `benches/tb/cbpath.sh`, which looks for the flat name in the run's netlist and leaves the path in the variable
`cb`, and the vce post script accepts both forms.

The extracted core holds 178 lv NMOS and 33 hv PMOS fingers, each its own device, and its operating points converge
only by gmin stepping, so `signoff/crispvector.toml` passes ngspice's `noopiter`, which skips the plain Newton
attempt that always fails. The CPU time of every bench is given in the design notes.

## Control logic flow

`make flow` takes the control logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`,
platform ihp-sg13g2) with `flow/run.sh`, and the command bench `flow` of `signoff/crispvector.toml` runs the same
script in its run folder. The script times the routed block once at the slow and once at the fast standard-cell
corner, each with a derate of 0.95 early and 1.05 late, and prints the worst of the two. The clock is 3 ns
(333 MHz), with input and output delays of 20 percent of the period, a `sg13g2_buf_4` driving each input and 10 fF
on each output. 1 ns and 2 ns missed setup at the slow corner, and 2.5 ns missed by 3 ps with the model's tables,
see the design notes.

| Figure | Value |
|---|---|
| Clock period | 3 ns |
| Setup slack, worst of slow and fast | 0.252 ns, at slow |
| Hold slack, worst of slow and fast | 0.187 ns, at fast |
| Detailed routing violations | 0 |
| Die | 140 by 140 um, core 100 by 100 um inside the power ring |

![The routed control logic](doc/logic_layout.png)

The figures come from `make flow` on commit 61b4d90, and the picture from `make logic-picture`, which runs the flow
again, on the same commit. The flow's `make lvs` fails as installed and is not run.

## Targets

Every target that runs Python makes the virtual environment `build/venv` first, as `make check` does.

| Target | Does |
|---|---|
| `make check` | `make test`, then `signoff run` on `signoff/crispvector.toml`, `review.toml` and `core.toml`, after printing `signoff/pending` |
| `make test` | the measurement tests in pytest |
| `make venv` | the virtual environment under `build/venv` with numpy, scikit-rf, matplotlib and pytest |
| `make layout` | the drawn blocks and the core, one GDS a cell under `build/gds` |
| `make picture` | `doc/core_layout.png`, the core's layout as drawn, generated by `layout/picture.py` |
| `make bench BENCH=vm CORNER=tt` | one bench of `signoff/crispvector.toml` at one corner, nominal sample only |
| `make review-bench BENCH=cbbuf_op CORNER=slow_hot` | one bench of `signoff/review.toml` at one corner |
| `make tables` | the model at tt picks the code tables, and the ROM and testbench tables are written from them |
| `make sweep` | sweeps all 256 states at tt (bench `sweep`) and writes the tables the transistors alone would pick under `build/sweep` |
| `make records` | the model at every corner and the noise across the band, logs and failures under `build/records` |
| `make review-runs` | every review deck at tt, logs under `build/review` |
| `make corners` | every bench at every corner, logs and failures under `build/corners` |
| `make crossed` | the shortest bench of each block at the crossed corners of `signoff/crossed.toml`, logs and failures under `build/crossed` |
| `make compression` | the VGAs and adder alone stepped through compression at every corner, logs under `build/compression` |
| `make datasheet` | the runs of the datasheet, one a core (`JOBS=N` sets how many at once), logs under `build/datasheet`, then `doc/datasheet.rst` and its plots in `doc/datasheet`, generated by `python3 -m crispvector.datasheet` |
| `make flow` | the control logic through the stock OpenROAD flow and timed at slow and fast, under `build/flow` |
| `make logic-picture` | `make flow`, then `doc/logic_layout.png` from the flow's routing view by `flow/picture.py` |

## Folders

| Folder | Contents |
|---|---|
| `cells` | one subcircuit a file: qhybrid, cbbuf, cbtank, vga, dac, adder_load, outtank, peaking, and the levels front, core (the drawn part), crispvector |
| `benches` | the row benches as plain ngspice decks, `benches/tb` the testbench parts, `benches/review` the review decks, `benches/logic` the control logic's testbench and its d_cosim wrapper |
| `logic` | the control logic in SystemVerilog and its ROM, generated by `python3 -m crispvector.tables` |
| `crispvector` | the measurement package: Touchstone reading, phase and gain errors, mu, impedance spread, compression, code selection, post scripts, the model and its block runs, the control logic's bench, the datasheet generator |
| `tables` | generated code tables, with `python3 -m crispvector.tables` as their generator |
| `flow` | the flow's configuration, constraints, track and routing settings, the flow script and its timing script |
| `layout` | the KLayout script that draws the blocks and the core, and the one that draws its picture |
| `signoff` | the configurations `crispvector` (the specification's rows, with a copy of the locked limits), `review` (the project's own rows), `core` (the drawn core) and `crossed` (crossed corners, run only by `make crossed`), and `pending` |
| `tests` | pytest tests, inputs written here in `tests/cases`, planted faults in `tests/faults` |
| `doc` | the design review, the design notes and the generated datasheet with its plots |

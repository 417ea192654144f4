Design notes
============

Each note records a failure met while building the circuit, its cause and the fix. The figures are
schematic simulations at tt unless a corner is named, from ``make bench`` or ``make review-bench`` runs of the
configurations ``crispvector`` and ``review`` on the commit that the note describes. From 'Gain lost to the
core's wiring' on, the whole circuit simulates the extracted core, and the notes say so. Where a note quotes an exploratory run that the project
does not keep, it says so. That run was an AC deck of ``core`` alone, driven at its four CB ports in quadrature
from 50 ohm sources behind DC blocks, with an ideal current-source stand-in for the DAC.

Common-base port impedance of 87 ohm
------------------------------------

The first CB devices had one emitter and a 20 ohm series rppd, and the port read 87 ohm instead of 50 in the
exploratory core run. The
npn13G2 model carries an inner emitter resistance of 7.13 ohm times 4/Nx, which is 28.5 ohm for one emitter, and
a base resistance of about 110 ohm that the port sees divided by beta at frequency. Two emitters halve both, and
the series rppd was cut to about 10 ohm. The port then read 59.3 ohm at -5.4 degrees at 38 GHz in the zin bench, before the second revision of the buffer changed its bias.
The hybrid was fitted for 50 ohm terminations at first, see 'Hybrid fitted to 50 ohm' below.

VGA gain 5 dB short
-------------------

The signal pair first had four emitters and an rsil degeneration of about 4 ohm. Together with the 7 ohm inner
emitter resistance, gm times Re came to 1.4 at full code, which halved the transconductance and compressed the
magnitude law. The pair now has eight emitters and no external resistor, so the inner resistance alone gives gm
times Re of 0.7. The dump devices dropped from four emitters to two, since every input sees the same total current
in every code whatever the dump area, and the smaller dump takes capacitance off both the CB node and the summing
node. In the exploratory core run the ratio of differential output to port EMF at 38.75 GHz rose from -9.2 to
-6.6 dB.

Operating point diverging to NaN
--------------------------------

With the kit's self-heating HBTs, the first Newton step from ngspice's junction guess produced NaN in the thermal
node, and some states never recovered. A 10 Gohm shunt on every node (``rshunt`` in the ``[spice]`` options of both
configurations) removes the floating nodes that let the iteration run away. It draws at most 0.25 nA a node.

Operating points lost at fast_hot
---------------------------------

At fast_hot, fourteen states with both magnitudes near full code could not be solved from the previous state's
solution, and ngspice fell back to a transient operating point that also failed, which voided the vm, zin, stab
and vce runs there. A fresh solve of the same state converged. The failure followed the self-heating network of
the DAC units, whose current moves from one tail to the other with the code. Every HBT of the DAC now runs with
self-heating off (``selft=0``), which removed every fallback at fast_hot. The units, reference and follower share
that choice, so their ratio holds, and their junctions run under 8 K above ambient. Without self-heating the unit
step falls 2.8 percent from code 1 to code 7 at tt, because the signal tail sits about 0.1 V below the dump tail at
full code and the units work near their knee. The law error is 1.2 to 1.5 percent over the corners, against 0.26
to 0.36 percent with self-heating on, and stands as a listed miss of the review configuration.

Level shifter latch
-------------------

The plan's cross-coupled level shifter for the base-line drivers is bistable, and the operating point of every
state with sign_q set stalled in it. The on-level is only 0.2 to 0.4 V above vddl, so a vddl-level gate already
holds the pull-up PMOS off. The push-pulls are now driven straight from vddl inverters and the shifter is gone.

Control bits from one state number
----------------------------------

The first benches made the eight control bits with behavioural sources that took floor() of a single state
voltage. gmin and source stepping scale that voltage, so the bits toggled at random while the solver searched, and
state 0x80 never converged. The bits are now eight DC sources that ``benches/tb/setstate.ngs`` sets from the
vector ``raw`` before each analysis, and all 256 states converge in sequence without a transient fallback.

Loop counters stuck at one
--------------------------

ngspice keeps vectors in the plot of the last analysis. A counter updated after an ``sp`` analysis was read back
from the constant plot and written into the new one, so every state after the first ran as state 1. Every loop now
returns to the constant plot before it counts.

Memory and time lost to the state loop
--------------------------------------

``reset`` reloads the circuit and kept about 17 MB a state, so a sweep of 256 states reached ngspice's 4 GB limit.
Without ``reset``, the plots of finished states still slowed every later lookup, and the zin loop took over ten
minutes. Each state now ends with ``destroy all``, and the zin bench takes 30 s.

CB mirror out of saturation
---------------------------

The PMOS mirror that feeds the replica first ran at 1.7 V of gate drive with under 1 V across its output, so the
output device sat near triode. The CB current was 5 percent short of eight times ib_cb at tt and 15 percent short at
slow_hot. The mirror is now four times wider and stays within 4 percent at every corner.

Power-up from a charged start
-----------------------------

The first power-up transient began from the operating point at full supply, because ngspice solves the operating
point from a PWL source's DC value, and ``vector(4)`` starts as 0 1 2 3 rather than zeros. The ramp is now built
from a zeroed vector and the transient starts with ``uic``.

Truncated device names
----------------------

``show`` cuts device names to 21 characters, so the vce figures could not name the worst device. The vce bench
now writes ``listing e`` once for the terminal nodes of every HBT and ``print all`` for each state, and the post
script takes collector-emitter and collector-base from the terminal voltages.

Peaking inductors left at the end of a sweep
--------------------------------------------

The peaking inductors were swept from 60 to 220 pH and left at the last value of the sweep, 220 pH, which was the
worst. With the next driver's input across the output, 100 pH gives the most mean gain at 43.5 GHz. The vm bench
at tt moved from -7.95 to -6.82 dB of mean gain, and at slow_hot from -11.24 to -10.20 dB.

Sign-change droop
-----------------

A sign change charges a base line from the on-level reservoir, which recovers through the replica's 0.85 kohm.
With 0.3 pF lines and a 10 pF reservoir the on-level drops 50 mV in ``cbbuf_flip`` at tt, and the branch whose code
did not change settles within 1 percent 14.5 to 22.2 ns after the edge over the corners. The second revision of
the CB buffer fixes it, see 'Sign-change droop through the emitters' below.

P1dB short by 6 dB
------------------

The output P1dB is -14.1 dBm at tt in ``p1db``. The CB emitter current swings 124 percent of its bias at
compression, because the gain is about 11 dB below the plan and the input must be correspondingly larger. The
second revision of the CB buffer fixes it, see 'CB collector node resonated' below.

CB collector node resonated
---------------------------

The CB collector node was a 90 ohm rppd load beside about 118 fF, about 33 ohm at 38 GHz, so the whole circuit's
gain at 38 GHz was -5.35 dB and the conducting CB device was cut off before the output reached -8 dBm. A lumped
inductor now resonates each branch's collector pair and the rppd loads rose to 220 ohm. The runs below are the
three recorded attempts on output P1dB, each a ``p1db`` run of the whole circuit.

1. A 394 pH differential inductor with no DC, 150 ohm loads and 1.15 mA CB devices: -9.79 dBm at tt, gain
   +0.69 dB, the CB emitter swinging 81 percent of its bias at compression.
2. 220 ohm loads and 1.33 mA: -8.82 dBm at tt, -10.80 dBm at slow_cold and -7.02 dBm at fast_cold. The same deck
   with 3 mA CB devices gave -6.29 dBm at tt, so the VGA and adder compress above that and the CB set the point.
3. The centre-tapped resonator of the final circuit (2 x 107 pH at k = 0.5), 1.41 mA, VGA dump devices at four
   emitters and tables regenerated for it: -6.01 dBm at tt, -7.42 dBm at slow_cold and -4.74 dBm at fast_cold, in
   the band 2 state 0x3d. Once ``p1db`` stepped the table's weakest state instead, the cardinal state 0x0d (Q
   alone at code 5, 1.3 dB below the table's mean gain), the figures fell to -9.38 dBm at tt and -10.65 dBm at
   slow_cold.

``vga_p1db`` drives the two VGAs, DACs, adder loads and peaking alone at 38 GHz from 50 ohm a side, in state
0x3d. They compress at -8.51 dBm at tt and -9.23 dBm at slow_cold by themselves, so the output stage and not only
the CB buffer limits P1dB. The weakest table state uses five of the seven units of one VGA, and -8 dBm across the
loaded output needs about 4 mA of differential signal current, about 55 percent of that VGA's 7.5 mA, which is
where a lightly degenerated pair compresses by 1 dB. More tail current would meet it, but the supply current is
already 29.1 mA at tt against the 30 mA limit. The row stays listed with its best figure.

In the exploratory runs of attempts 1 and 2 the output peaking inductor was swept from 40 to 220 pH, and 100 pH
still gave the most gain at 38 GHz.

CB current mirror errors
------------------------

The first sink mirror missed its ratio by 17 to 23 percent in ``cbbuf_op``, for three reasons. The ib_cb diode
and the replica's mirror shared one source resistor, so the diode's gate voltage carried both currents. The sinks
had 5 um fingers against the diode's 2.14 um, and narrow fingers carry less current per width. The hv cascode
above the replica's lv mirror was 4 um wide and left the mirror 0.15 V of drain voltage, so the replica ran at
0.38 mA instead of 0.7 mA. Each mirror device now has its own source resistor, every device is built of 2.14 um
fingers, and the cascode is 20 um wide. The sinks use 15 fingers for 14 times ib_cb, because they run at a lower
drain voltage than the diode. ``cbbuf_op`` now reads 0.2 percent at tt and 4.1 percent at worst (slow_cold).

AM-PM raised by the resonator
-----------------------------

A resonant node turns a change of capacitance into phase in proportion to its resistance. With the first
resonator the I branch's phase at 38 GHz moved 6.7 to 7.2 degrees across codes 1 to 7 in ``cbbuf_ac``, against
3.3 with the RC node. The dump devices then had half the signal pair's emitters, so they ran at twice its density
at low codes and the VGA input capacitance moved with code. Four-emitter dump devices brought the spread to 3.1
degrees and a 1.0 um neutralisation MIM to 2.9, but the final resonator, tuned higher for gain at 38 GHz, leaves
3.7 degrees at tt. The spread peaks at mid code, where signal and dump share the current, and is listed.

Sign-change droop through the emitters
--------------------------------------

With sinks setting the CB current, a sign change still moved the other branch's current by 7.5 percent and it
settled in 4.6 ns in ``cbbuf_flip``. The emitters follow the on-level, and their capacitance into the hybrids
(the 2 pF DC blocks among it) turns the droop into current. The on-level reservoir grew from about 9 pF of MIM to
about 30 pF, with an hv NMOS capacitor beside the MIM for area, and the droop fell from 49 to 15 mV. The unchanged
branch now settles in 1.42 ns.

Hybrid fitted to 50 ohm
-----------------------

The first hybrid was fitted for flat quadrature into 50 ohm terminations, with its centre near 38 GHz. The CB port
reads about 48 ohm beside 15 fF at tt and 41 to 55 ohm over the corners, in an exploratory run that the project
does not keep, and the 24 to 30 GHz sub-band, where the
hybrid's I/Q amplitude imbalance was about 3 dB, was the worst at every corner. ``vm`` read 3.19 degrees RMS at tt and
4.48 at slow_cold. The hybrid is now fitted into that port over the whole band, with 354 pH halves at Q 12 and a
coupling of 0.756, and the tables were regenerated. ``vm`` now reads 2.88 degrees at tt, 3.68 at slow_cold, 2.83 at
slow_hot, 3.41 at fast_cold and 3.25 at fast_hot (schematic, commit 7386e9e, nominal sample). ``front_sp`` now drives
the hybrid pair into the core's own ports and takes the quadrature between the currents into them. Its stretch row
of 1.6 degrees in 37 to 43.5 GHz reads 1.76 degrees at tt and 4.16 at slow_hot, because the MIM corners move the
fitted capacitors. The tables absorb this imbalance, since the phase error is taken after selection.

Mismatch through the resonant node
----------------------------------

With the resonator, the ten-sample mismatch run of ``vm`` at tt spread from 3.56 to 7.41 degrees RMS, seven
samples above 4.0. Rerunning the worst sample's deck with one family's mismatch library at a time showed that
only the HBTs matter: without HBT mismatch the sample read 3.23 degrees against 3.21 nominal. The kit draws one
area factor per npn13G2 instance with a sigma of 10 percent, and each VGA input device's capacitance sits on the
resonant node. Splitting every VGA device into one-emitter instances brought the spread to 3.20 to 5.00 degrees.
Splitting the CB devices as well gave 3.19 to 4.82, so they were left whole. These runs used the tables of the
unsplit circuit.

DAC self-heating on and off again
---------------------------------

The extracted DAC has no ``selft=0``, so its units self-heat while the schematic's did not. With self-heating on
in the schematic too, the law error in ``dac_law`` fell from 1.38 to 0.31 percent at tt, and ``vm`` at fast_hot
converged. In the whole configuration's run at fast_hot, though, ``stab`` failed the operating point of state 0x2d
nineteen times over (source and gmin stepping failed, then the testbench's next driver stalled the analysis) and
``vce`` slowed to a crawl, so the run was stopped after 25 minutes. The DAC is back to ``selft=0`` in the
schematic, every bench converges, and ``dac_law`` on the schematic is again a listed miss at 1.22 to 1.53 percent.
The extracted DAC in ``core.toml`` self-heats and reads 0.28 to 0.37 percent.

VGA devices drawn apart
-----------------------

Each VGA device was drawn as one npn13G2 of four or eight emitters, so the extracted core held one mismatch draw
where the schematic has four or eight one-emitter instances (see 'Mismatch through the resonant node'). Each half
of a VGA now holds its sixteen devices as one-emitter npn13G2 in two rows of eight. One row would have doubled the
VGA's width and the summing lines with it. The upper row is therefore flipped, and both rows' collectors meet the
output tracks between them. The upper row's base and tail tracks lie beyond it, and every riser from the lower
tails crosses both output tracks, so each half has one riser a tail.

The extracted capacitance of the RF nets was summed from the netlist of ``core.toml`` on the layout before the
change (commit 7386e9e) and after it (commit 637cc69). The ground column counts the capacitors to gnd only, and the
total column every capacitor on the net. The Q nets read the same as the I nets to within 0.05 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Ground before (fF)
     - Ground after (fF)
     - Total before (fF)
     - Total after (fF)
   * - ci_p
     - 13.57
     - 13.57
     - 33.43
     - 33.43
   * - ci_n
     - 10.11
     - 10.11
     - 33.88
     - 33.88
   * - sum_p
     - 46.68
     - 43.22
     - 87.00
     - 86.83
   * - sum_n
     - 45.27
     - 38.78
     - 87.86
     - 87.16
   * - vi_p
     - 14.61
     - 17.52
     - 37.92
     - 42.30
   * - vi_n
     - 15.41
     - 18.34
     - 38.83
     - 43.42

The output tracks moved 2.7 um down with the rows, and the summing lines across the corridor with them, partly out
from under the reservoir plates, so the summing nets lost ground capacitance. Their coupling to each tail net rose
by about 1.1 fF, from the emitters beside the tracks and from the risers. Each VGA input gained about 4.5 fF, mostly
to ground, from its second base track and its sixteen base pads. Through the coupling MIM this lies on the CB
collector node, which must be tuned on the extraction anyway. The coupling from a VGA input to each summing line
rose by 0.4 to 0.7 fF, in the neutralising and the Miller sense alike.

The netlist that ``core.toml`` writes holds the 32 signal devices of the core as one-emitter instances, but each
group of four dump devices on the same four nets as one npn13G2 with nx=4, although Magic's own netlist of the LVS
run holds all 64 VGA devices apart. In a scratch run, not kept, with the buffer's rail diodes set to three emitters
in both schematic and layout, the dump devices came out apart, so the merge follows the rail diodes' size of four
emitters. It is signoff's and is listed as pending.

Crossed corners
---------------

The five corners of the specification move process, passives, supply and temperature together. The
configuration ``crossed`` takes the shortest bench of each block to six corners that cross them within the
specified ranges, with the rows of the review configuration for those benches and the vce row of the
specification. ``make crossed`` runs each bench once at each corner, two benches at a time, and is not part of
``make check``. The figures below are schematic simulations from one ``make crossed`` run on main at commit
4901c62.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - HBT
     - Resistors and MIM
     - vcc
     - vddl
     - Temperature
   * - ss_bcs_cold
     - ss
     - wcs
     - bcs
     - 2.375 V
     - 1.08 V
     - -40 C
   * - ff_wcs_hot
     - ff
     - bcs
     - wcs
     - 2.375 V
     - 1.08 V
     - 85 C
   * - ff_hot_low
     - ff
     - bcs
     - bcs
     - 2.375 V
     - 1.08 V
     - 85 C
   * - ss_cold_high
     - ss
     - wcs
     - wcs
     - 2.625 V
     - 1.32 V
     - -40 C
   * - tt_wcs
     - tt
     - typical
     - wcs
     - 2.5 V
     - 1.2 V
     - 27 C
   * - tt_bcs
     - tt
     - typical
     - bcs
     - 2.5 V
     - 1.2 V
     - 27 C

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_bcs_cold
     - ff_wcs_hot
     - ff_hot_low
     - ss_cold_high
     - tt_wcs
     - tt_bcs
   * - cb_on_current (cbbuf_op)
     - at most 5 %
     - 4.74
     - 2.09
     - 0.85
     - 2.49
     - 0.53
     - 0.14
   * - cb_off_current (cbbuf_op)
     - at most 1 uA
     - 1.5e-6
     - 1.6e-6
     - 1.6e-6
     - 1.7e-6
     - 1.6e-6
     - 1.6e-6
   * - dac_law (dac_law)
     - at most 1 %
     - 0.31
     - 0.28
     - 0.33
     - 0.30
     - 0.29
     - 0.34
   * - dac_vce (dac_law)
     - at most 1.6 V
     - 1.16
     - 1.17
     - 1.15
     - 1.37
     - 1.20
     - 1.20
   * - vga_am_pm (cbbuf_ac)
     - at most 3 deg
     - 3.84
     - 3.85
     - 5.54
     - 3.81
     - 3.55
     - 3.71
   * - hybrid_phase_imbalance (front_sp, stretch)
     - at most 1.6 deg
     - 1.11
     - 1.53
     - 1.10
     - 1.51
     - 1.52
     - 1.10
   * - sign_flip_settling (cbbuf_flip)
     - at most 2 ns
     - 1.87
     - 1.32
     - 1.14
     - 1.80
     - 1.55
     - 1.31
   * - sign_flip_vce (cbbuf_flip)
     - at most 1.6 V
     - 1.21
     - 1.23
     - 1.20
     - 1.45
     - 1.29
     - 1.27
   * - vce_max (vce)
     - at most 1.6 V
     - 1.16
     - 1.17
     - 1.15
     - 1.37
     - 1.20
     - 1.20

Every run converged, and vga_am_pm is the only row missed. It is already a listed miss at tt (3.7 degrees, see
'AM-PM raised by the resonator'), and five crossed corners read within 0.2 degrees of that. ff_hot_low reads 5.54
degrees. Two further ``cbbuf_ac`` runs at ff_hot_low, with ``signoff sim --at``, looked for the cause. Stepping vcc
from 2.375 to 2.625 V moved the spread only from 5.54 to 5.67 degrees, so the low supply is not the cause and the
specification's fast_hot corner can be expected to read about the same. At 27 C with the same devices the spread
rose to 7.26 degrees. The spread grows only where the HBTs and the passives are both fast. The two corners with one
side fast and the other slow read 3.84 and 3.85 degrees, so a mismatch between the signal pair's base-collector
capacitance and its neutralisation MIM is not the cause, since those crossings would then be the worst. The likely
cause is the total capacitance on the CB collector node. With the least of it the node resonates closest to 38 GHz,
where its phase is most sensitive to the VGA input capacitance that moves with code. The output phase at 38 GHz is
consistent with this, as it lags least at ff_hot_low (-280 degrees against -288 to -304 at the other crossed
corners).

The smallest mend is a few percent more inductance in cbtank, so that the node stays below 38 GHz at the fast
corners. It costs gain at 38 GHz, for which the resonator was tuned, so vm and p1db must be rerun at the five
corners with it. ``cbbuf_ac`` should first print the CB node's phase beside its magnitude, so that the resonance can
be placed at each corner.

Two rows pass with little margin at ss_bcs_cold. The CB on-current error of 4.74 percent is above the 4.1 percent of
slow_cold. The bcs resistors raise ib_cb to 87.9 uA, so every conducting device carries 1.23 mA, while the
on-level is the lowest of the crossed corners (1.32 V) and vbe is at its highest, so the sinks likely run with the
least drain voltage of any corner. The unchanged branch settles in 1.87 ns after
a sign flip, against 2 ns.

The whole run took 13.6 minutes, almost all of it the vce bench (78 to 244 s a corner, longest at ff_wcs_hot).
cbbuf_flip took 19 to 22 s a corner, and each of the other benches under 8 s.

Planted fault hidden by the extraction
--------------------------------------

The planted circuit fault of ``crispvector`` was a patch to ``cells/cbbuf.spice`` that drove the push-pull of base
line b from the same inverter as line a. Once the whole circuit simulated the extracted core, that schematic no
longer reached any run, so the fault could not fail its row. The same slip is now planted in ``layout/core.py``, where
the gates of line b's push-pull land on the sign line sia. The fault entry rebuilds the layout with ``make layout``,
and on its extraction ``zin`` at tt read a spread of 11.2 percent and 41.7 degrees, against 1.96 percent and 0.85
degrees without it (layout of commit d980f1c, whose circuit 3186795 holds unchanged). LVS of ``core.toml`` also rejects it, with the nets sia and sib unmatched.
The fault is judged by the phase row, which it misses by the wider margin.

Crossed corners on the extracted core
-------------------------------------

``make crossed`` was run again at commit 4efdcce, where the whole core, the DAC's decks and ``vce`` simulate the
extraction, the resonator is 2 x 67 pH and the hybrid is refitted. The corners are those of 'Crossed corners' above.
The run shared the machine with a CI run and took about 30 minutes, most of it ``vce`` (119 to 768 s a corner, longest at
ff_wcs_hot).

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_bcs_cold
     - ff_wcs_hot
     - ff_hot_low
     - ss_cold_high
     - tt_wcs
     - tt_bcs
   * - cb_on_current (cbbuf_op)
     - at most 5 %
     - 4.75
     - 2.09
     - 0.851
     - 2.49
     - 0.53
     - 0.136
   * - cb_off_current (cbbuf_op)
     - at most 1 uA
     - 1.5e-06
     - 1.6e-06
     - 1.6e-06
     - 1.7e-06
     - 1.6e-06
     - 1.6e-06
   * - dac_law (dac_law)
     - at most 1 %
     - 0.332
     - 0.289
     - 0.335
     - 0.308
     - 0.297
     - 0.352
   * - dac_vce (dac_law)
     - at most 1.6 V
     - 1.15
     - 1.18
     - 1.16
     - 1.37
     - 1.21
     - 1.2
   * - vga_am_pm (cbbuf_ac)
     - at most 3 deg
     - 4.39
     - 2.51
     - 3.41
     - 4.35
     - 3.95
     - 4.03
   * - hybrid_phase_imbalance (front_sp, stretch)
     - at most 1.6 deg
     - 3.1
     - 2.74
     - 3.73
     - 2.55
     - 2.69
     - 3.37
   * - sign_flip_settling (cbbuf_flip)
     - at most 2 ns
     - 2.09
     - 1.41
     - 1.41
     - 1.77
     - 1.59
     - 1.49
   * - sign_flip_vce (cbbuf_flip)
     - at most 1.6 V
     - 1.22
     - 1.22
     - 1.2
     - 1.45
     - 1.27
     - 1.26
   * - vce_max (vce)
     - at most 1.6 V
     - 1.15
     - 1.18
     - 1.16
     - 1.37
     - 1.21
     - 1.2

Every run converged. Two rows of the review configuration miss at a crossing, both already listed at the
specified corners. ``vga_am_pm`` reads 3.41 to 4.39 degrees at five crossings and 2.51 at ff_wcs_hot, against 3.98 at
tt and 6.35 at slow_hot, so the crossings add no case worse than slow_hot. ``sign_flip_settling`` reads 2.09 ns at
ss_bcs_cold, just over the 2 ns row, as slow_cold does (2.14 ns). The CB on-current error at ss_bcs_cold (4.75
percent) again sits above slow_cold's and within its 5 percent row. The stretch row of the hybrid's quadrature misses
at every crossing, as at the specified corners. Every collector-emitter voltage stays at or below 1.45 V.

Gain lost to the core's wiring
------------------------------

The lumped cells carried 10 fF on each CB collector and 12 fF on each summing net for the wiring of the core. The
extraction of the drawn core holds 13.6 fF from each collector to ground and 13.5 fF between the two collectors of
a pair, and 46.7 fF from each summing net to ground and 26.3 fF between the two summing nets. Differentially that
is about 47 fF on each collector and 113 fF on each summing net. With the schematic's resonator of 2 x 140 pH the
collector node resonated below the band, and with tables picked from the extracted sweep at tt the mean gain at
43.5 GHz was -7.88 dB at tt and -11.67 dB at slow_hot.

The estimated loads were taken out of ``cbtank`` and ``peaking``, and the resonator was tuned down to 2 x 67 pH
with 2.0 ohm of series loss, which holds its differential Q at 12 at 38 GHz. The values came from 256-state sweeps
of the extracted circuit at tt and slow_hot, with tables picked at tt and applied at slow_hot, and from an
exploratory grid of four table states at both corners (neither kept). The peaking inductors were swept from 30 to
220 pH and stay at 100 pH, which gave the highest worst sub-band at every resonator value tried. Every sweep in the
table below used 100 pH of peaking but the one that names another value.

.. list-table::
   :header-rows: 1

   * - Resonator half
     - Mean gain, 24 to 30 GHz, tt
     - Mean gain, 37 to 43.5 GHz, tt
     - RMS phase, tt
     - Mean gain, 24 to 30 GHz, slow_hot
     - Mean gain, 37 to 43.5 GHz, slow_hot
     - RMS phase, slow_hot
   * - 140 pH
     - 1.29 dB
     - -7.88 dB
     - 2.62 deg
     - -1.99 dB
     - -11.67 dB
     - 2.95 deg
   * - 100 pH
     - 0.41 dB
     - -7.41 dB
     - 2.58 deg
     - -2.23 dB
     - -11.32 dB
     - 2.65 deg
   * - 70 pH, 60 pH peaking
     - -5.04 dB
     - -4.82 dB
     - 2.56 deg
     - -7.78 dB
     - -8.82 dB
     - 2.69 deg
   * - 67 pH
     - -5.52 dB
     - -4.35 dB
     - 2.55 deg
     - -8.25 dB
     - -8.35 dB
     - 2.60 deg
   * - 63 pH
     - -6.19 dB
     - -4.02 dB
     - 2.51 deg
     - -8.93 dB
     - -8.05 dB
     - 2.61 deg

Near 67 pH each picohenry more raises the mean gain of the lowest sub-band by about 0.17 dB and lowers that of
the highest by about 0.08 dB, at tt and at slow_hot alike, and the RMS phase error moves by under 0.1 degree from
63 to 70 pH. The two band edges meet near -8.3 dB at slow_hot, so no resonator value meets the mean gain row
there, and ``vm`` reads -8.35 dB at slow_hot against -5.52 dB at tt. The row is listed. Capacitance added on the
collectors or the VGA inputs lowers the resonance as more inductance would. In an exploratory AC run at tt (not
kept), 10 fF more on each collector moved the peak of the node's transimpedance from 36.5 to 35.75 GHz and 10 fF
more on each VGA input moved it to 36.0 GHz, so the half inductance must fall about 3 pH for the first and 2 pH
for the second to keep the band edges balanced. The summing lines cost gain that no inductor returns. Halving
their extracted capacitance in an exploratory run at slow_hot (not kept) raised the mean gain of four table states
by 1.1 dB at 24 GHz and 1.4 dB at 43.5 GHz, so they are the next lever in the layout.

P1dB and mismatch on the extracted core
---------------------------------------

With the resonator of 2 x 67 pH, ``p1db`` at tt steps state 0x3b, whose small-signal gain at 38 GHz is -1.04 dB,
and reads -13.34 dBm with the CB emitter current swinging 60 percent of its bias at compression. The schematic of
commit 7386e9e, with its 2 x 140 pH resonator and estimated loads, stepped 0x0d at -0.08 dB and read -8.98 dBm at
86 percent. The CB buffer therefore no longer sets the point. The VGAs likely compress first, because the loaded
summing nodes need more signal current for the same output, and the resonator, now peaking near 36.5 GHz, gives
them a larger input swing. The ten mismatch samples of ``vm`` at tt read 2.68 to 6.72 degrees, six above 4.0,
against four above on the schematic. The extraction holds one mismatch draw for each merged VGA device, where the
schematic averages four or eight, so this run overstates the VGAs' share until they are drawn apart. Both rows
are listed.

After the wiring was thinned out (commit b46259d), ``p1db`` steps 0x0d again, whose small-signal gain at 38 GHz reads
-0.65 dB against -0.08 dB on the schematic, and the CI run of commit 3186795 reads -11.39 dBm at tt and -9.62 to
-12.53 dBm over the corners, with the CB emitter swinging 77 percent of its bias at tt. The 2.4 dB lost against the
schematic is far more than the 0.57 dB of small-signal gain, and its cause has not been isolated.

Operating points through gmin stepping
--------------------------------------

On the extracted core no operating point converges by plain Newton iteration from ngspice's junction guess, and
every one completes only by dynamic gmin stepping, after the 100 iterations of the failed first attempt. The
``crispvector`` configuration now passes ``noopiter``, which starts each operating point with gmin stepping. A
sweep of 32 states at tt fell from 34.8 to 18.7 s of CPU, a 32-state sweep at slow_hot took 40 s against about 65
s at the full sweep's rate without the option, and the S-parameters agreed within 1e-6 of their magnitude at
both corners.

Merged VGA devices in the vce post script
-----------------------------------------

The post script of ``vce`` found the VGA devices by the name ``xvga``. The extraction numbers the VGA devices
(``xcore.x355``), and at first merged them into the drawn multi-emitter ones, so the post script refused the
first extracted run. A VGA device is now also known by its base on a VGA input net.

Simulation time on the extracted core
-------------------------------------

The extracted core holds 178 lv NMOS and 33 hv PMOS fingers, each its own device, and 1214 wiring capacitors. The
benches that solve one operating point a state run about as fast as on the schematic once ``noopiter`` is set, and
the transients run two to three times slower. The table gives the CPU time of each bench at tt, one thread a run
and two runs at once, on the extracted core with ``noopiter`` and on the schematic of commit 7386e9e without it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Extracted core
     - Schematic
   * - vm
     - 37 s
     - 32 s
   * - zin
     - 98 s
     - 103 s
   * - stab
     - 211 s
     - 227 s
   * - p1db, 31 steps
     - 1263 s
     - 668 s
   * - func
     - 445 s
     - 203 s
   * - vce
     - 86 s
     - 99 s
   * - idd, 20 ps steps
     - 394 s
     - 159 s
   * - noise
     - 16 s
     - 14 s

At slow_hot vm took 90 s, zin 345 s and stab 568 s, and at fast_hot vm took 150 s and vce 630 s, so the slow and
hot corners cost two to seven times tt where operating points dominate. The steps of ``p1db`` above -5 dBm held 40
percent of its time points and lie 7 dB and more above the input that compresses the circuit at tt, so the
staircase now ends at -5 dBm. The stored record of the tt run, cut at that step, gave the same figures. A rerun of
the stored ``idd`` deck with 50 ps steps, the length of its edges, took 205 s and gave the same highest state
current (29.73 mA), so the bench now takes them.

From these runs, one ``signoff run`` of the whole configuration on the extracted core is estimated at about 250
CPU minutes with the three savings, near 31 minutes on 8 cores, against about 390 without them. The estimate
takes the measured corner factors for the operating-point benches (three at slow_hot, five and a half at
fast_hot), 1.5 times tt for the transients at the hot corners, where they were not run, the ten mismatch samples
of vm and the planted fault, which reruns zin at every corner. The longest single run is likely stab at fast_hot,
at about 20 minutes.


Summing and collector wiring thinned out
----------------------------------------

Most of the coupling between the two summing nets lay inside the VGAs, where each half's inner and outer output
tracks ran 2 um wide with 1 um between them. Both tracks are now 1.2 um wide with 2.6 um between them, their outer
edges where they were, so the collector straps and the neutralising MIM keep their places. A half's track carries
about 1.9 mA at its inner end. Across the corridor the summing lines ran side by side under the ground plates of
the on-level reservoir. Each now drops at the VGA's inner end into the empty band below the plates, sum_p 3.4 um
under the plates' edge and sum_n 6 um below sum_p. These lines carry a whole VGA's share, about 3.75 mA, so they
keep 2 um on Metal3. The kit's current density limits were not checked. The CB collector line ci_p (cq_p) to its
coupling MIM moved 3.5 um down, so the pair runs 5.14 um apart where it ran 1.64 um. The core's area is unchanged
at 107309 um2.

The capacitance was summed from the netlist of ``core.toml`` before the change (commit bd6ab68) and after it. The
Q nets read the same as the I nets to within 0.06 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Ground before (fF)
     - Ground after (fF)
     - To its pair before (fF)
     - To its pair after (fF)
     - Total before (fF)
     - Total after (fF)
   * - sum_p
     - 43.22
     - 40.16
     - 24.38
     - 11.16
     - 86.83
     - 70.84
   * - sum_n
     - 38.78
     - 37.40
     - 24.38
     - 11.16
     - 87.16
     - 72.18
   * - ci_p
     - 13.57
     - 14.99
     - 13.50
     - 9.41
     - 33.43
     - 30.74
   * - ci_n
     - 10.11
     - 10.70
     - 13.50
     - 9.41
     - 33.88
     - 30.50

Differentially each summing net now carries about 83 fF where it carried 111 fF, and each collector about 40 fF
where it carried 47 fF. The narrower VGA tracks gave most of the summing nets' share (74.8 fF in total and 14.1 fF
to the pair with the corridor lines still at their old height). The coupling from sum_p to von rose from 0.40 to
1.11 fF and from sum_n to the replica line from 1.93 to 2.06 fF. Two more steps were extracted and not kept. The
corridor lines on Metal5 read 71.2 and 74.1 fF in total, because Metal5's sidewall coupling and the von risers
above it outweigh its lower ground capacitance. The extraction rules' values give TopMetal2 the same trade, which
was not extracted. Corridor lines of 1.2 um, still at their old height, read about 5 fF less in total than those
of 2 um, but at 3.1 mA/um. The VGAs cannot move closer to the middle
without the coupling MIMs under them landing on the rail capacitor. With the tables regenerated on this
layout (commit b46259d), ``vm`` reads a mean gain of -7.78 dB at slow_hot, where both band edges now meet, and -5.06
dB at tt, so the row is met at every corner with 0.22 dB to spare. The resonator stays at 2 x 67 pH.

Mismatch carried by the dump quads
----------------------------------

This study ran on the schematic of commit 7386e9e, before the whole circuit moved to the extracted core, and its
circuits were not landed. After the hybrid was refitted, the ten-sample ``vm`` run at tt read 3.26, 3.11, 4.97, 5.44, 2.95,
3.06, 3.77, 2.88, 3.15 and 3.31 degrees against 2.88 nominal, so samples 3 and 4 missed 4.0. The decks of those two
samples were rerun with the mismatch of one group of HBTs removed at a time. These reruns, the code scans, the area
steps and the runs on the draws of 7386e9e below were copies of run folders that the project does not keep.

The kit draws the area factor of each npn13G2 instance with agauss. Setting ``mm_ok=0`` on an instance skips its
draw, which hands every later instance the draw of the one before it, so it cannot isolate a group. The copies
included a copy of the kit's HBT library in which the area is (1 - hold) times the draw plus hold, so that a held
instance still draws and is set to 1. With nothing held, a copy reproduced its sample to the last printed digit.
The table gives the RMS phase error and the phase and gain of state 0x07 against 0x70 at 38 GHz, which read -83.75
degrees and -0.61 dB nominally.

.. list-table::
   :header-rows: 1

   * - Mismatch removed from
     - Sample 4
     - Sample 4, 0x07 against 0x70
     - Sample 3
     - Sample 3, 0x07 against 0x70
   * - nothing
     - 5.44
     - -80.08 deg, -0.38 dB
     - 4.97
     - -84.81 deg, -0.48 dB
   * - every HBT
     - 2.89
     - -83.73 deg, -0.63 dB
     - 3.05
     - -83.85 deg, -0.52 dB
   * - CB devices
     - 5.53
     - -80.11 deg, -0.42 dB
     - 4.65
     - -84.52 deg, -0.56 dB
   * - VGA signal pairs
     - 4.81
     - -81.71 deg, -0.66 dB
     - 5.13
     - -85.52 deg, -0.58 dB
   * - VGA dump quads
     - 3.99
     - -81.77 deg, -0.46 dB
     - 3.15
     - -83.32 deg, -0.34 dB
   * - DAC units
     - 5.28
     - -80.20 deg, -0.35 dB
     - 5.11
     - -84.97 deg, -0.46 dB
   * - DAC reference and follower
     - 5.02
     - -80.26 deg, -0.29 dB
     - 5.00
     - -84.82 deg, -0.47 dB

The DAC keep-alives, the DAC replica, the on-level replica, the collector-rail diodes and the testbench's next
driver each moved the RMS figure by under 0.01 degree and the 0x07 phase by under 0.1 degree.

Each input of a dump quad drives a group of four devices to each output, and the two groups cancel only while their
areas match. A group's share of the dump current and its transconductance both follow its area, so an area
difference leaks that input's signal into the output in proportion to the dump current, which is most of the tail
at low codes. Scans of one branch through codes 1 to 7 with the other at code 0 showed it as an error of the
magnitude law. In sample 4 at 38 GHz, code 1 against code 7 read 1.2 dB high in the I branch and 1.0 dB low in the Q
branch, and both came back within 0.3 dB of nominal with the dumps held. The leak, the areas of the four groups
summed as pp - pn - np + nn over half the quad's area, was -10.8 and +9.8 percent in the I and Q quads of sample 3
and +10.6 and -6.8 percent in sample 4, the largest of opposite sign among the ten samples. With the dumps held, the
ten samples read 2.93 to 3.99 degrees.

With the dumps held, sample 4 still read 3.99 degrees, and its I signal pair had 6.4 percent more area than its Q
pair. In the nominal deck, a 5 percent area step on every device of the I pair moved the phase of 0x07 against 0x70
by 1.6, 2.8 and 1.2 degrees at 24, 30 and 38 GHz. The same step on the base-collector capacitances of the model alone
(cjc, cbco and cjep) moved it by 1.2, 1.8 and 0.8 degrees, on the base-emitter capacitances by 0.4, 0.6 and 0.4, and
on the resistances or currents by under 0.3. The signal pair's base-collector capacitance reaches the resonant node
multiplied by the VGA's gain, and the neutralisation MIM cancels only its nominal value. With the dumps and the
signal pairs held, the ten samples read 2.92 to 3.46 degrees.

The three recorded attempts below each regenerated the tables with ``make tables`` and were measured with the
ten-sample ``vm`` run at tt. A change in the number of kit devices moves every later draw, so each attempt's ten
samples are new draws. The draws of commit 7386e9e were therefore also rerun in copies, with the change built of
ideal resistors and capacitors, which draw nothing, and with tables generated for the change. The op1db figure of
7386e9e comes from its ``p1db`` deck rerun in a copy.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Ten samples
     - Draws of 7386e9e
     - Nominal
     - Mean gain
     - vga_am_pm
     - op1db (state)
   * - commit 7386e9e
     - 2.88 to 5.44 deg
     - 2.88 to 5.44 deg
     - 2.88 deg
     - -2.19 dB
     - 4.23 deg
     - -8.98 dBm (0x0d)
   * - 1. dump emitter resistors
     - 2.82 to 3.62 deg
     - 2.61 to 4.61 deg
     - 2.66 deg
     - -1.07 dB
     - 10.83 deg
     - -10.85 dBm (0x9d)
   * - 2. as 1, with a capacitive CB tap
     - 2.33 to 3.28 deg
     - 2.41 to 3.81 deg
     - 2.37 deg
     - -2.03 dB
     - 2.51 deg
     - -12.70 dBm (0x9c)
   * - 3. dump collectors on their own rail
     - 3.24 to 3.71 deg
     - 3.25 to 4.19 deg
     - 3.21 deg
     - -1.63 dB
     - not run
     - -10.92 dBm (0x38)

1. Each dump group of four has its own rppd of 23.5 ohm (8.5 by 0.5 um) to tail_d, about twice 1/gm of a group at
   code 1, which cuts the leak to about a seventh. On the old draws, 12 and 40 ohm gave 4.75 and 4.60 degrees in
   sample 4, and 40 ohm raised the nominal figure to 2.97. The degenerated dump presents less input
   capacitance at low codes, so the branch phase spread of ``cbbuf_ac`` at 38 GHz rose from 4.23 to 10.83 degrees.
   Its ten new samples pass, but the draws of sample 4 still read 4.61 degrees.
2. Attempt 1 with the coupling MIMs cut from 26 to 10 um (about 1.0 to 0.16 pF) and the inductors of cbtank raised
   from 140 to 210 pH, their series loss scaled for the same Q. A tap of ratio k passes the signal times k but the
   VGA's capacitance times k squared. In the nominal deck it cut the phase step of a 5 percent area error on the I
   pair to 0.65, 1.39 and 0.64 degrees at 24, 30 and 38 GHz, against 1.64, 2.79 and 1.30 without the tap, for about
   1 dB of gain in 0x70. Lower CB loads did worse. In the circuit of 7386e9e, loads of about 110 ohm moved the 30 GHz
   step only from 2.78 to 2.06 degrees for 2.5 dB of gain there. In that circuit, at tt the maximum phase error reads 5.14 degrees (6.66 before), the RMS gain
   error 0.499 dB, the supply current 29.13 mA, mu 1.257, and the zin spread 1.22 percent and 1.06 degrees.
3. From commit 7386e9e, the dump collectors went to a rail one vbe below vcc (a diode of eight emitters) instead of
   the outputs, which removes the leak whatever the areas. The adder loads then carry only the signal current, so the
   outputs rise at low codes. The maximum phase error read 8.05 degrees, and ``vce`` at fast_cold read 1.43 V, with the
   lowest VGA collector-base voltage at -0.42 V. With the tap of attempt 2 as well, the old draws read 2.62 to 3.32 degrees
   (nominal 2.56, mean gain -2.30 dB), but that circuit was not run as an attempt.

The output P1dB fell in every attempt, and with it the weakest state of the band 2 table, which ``p1db`` steps. In
attempts 2 and 3 that state holds four and three units in its larger branch, against five in 0x0d. In attempt 1,
0x9d holds five like 0x0d and still reads 1.9 dB lower. ``cbbuf_ac`` reads a higher CB node impedance at code 1 with
the dump resistors (165 against 126 ohm), and the tap raises the CB node's swing for a given VGA input, so the CB
collector's headroom is a likely cause. It has not been isolated.

None of the three was landed. Attempt 2 needs the coupling MIMs of the drawn core cut to 10 um squares, the dump
groups' resistors drawn, the resonator retuned on the extraction and P1dB, which it lowers by 3.7 dB at tt, found
again. The extracted run of attempt 1 alone is in 'Dump emitter resistors tried and withdrawn' below.

Dump emitter resistors tried and withdrawn
------------------------------------------

On the extracted core of commit b46259d, the ten mismatch samples of ``vm`` at tt read 3.70 to 6.21 degrees, nine
above 4.0. The netlist that signoff writes from the extraction joins each group of four dump devices on the same
nets into one npn13G2 of four emitters, with one mismatch draw where the schematic has four. An area error of one
dump group moves its share of the dump current and its transconductance together, and the quad then leaks the
difference into the output, most at low codes, and an emitter resistor of about 24 ohm on each group cuts that
leak to about a seventh (see 'Mismatch carried by the dump quads').

Each dump device was then given its own rppd of about 94 ohm to tail_d (w = 2.12 um, l = 0.5 um), drawn beside its
emitter, which also kept every VGA device apart in the extraction. With tables regenerated on that layout
(commit 8d78c7f), the ten samples read 2.72 to 3.53 degrees and met the row. The degeneration, though, cut the
dump devices' input admittance while the signal pair kept its own, so the VGA input capacitance moved with code
again. ``cbbuf_ac`` read 18.9 degrees of branch phase spread at tt against 3.98 without the resistors, and ``vm``
read 4.70 degrees RMS at slow_cold (37 to 43.5 GHz) against 3.23. The change was reverted. A signal pair degenerated
alike would restore the balance, but at about 0.47 mA a device it would cut the VGA's transconductance by more than
half. The capacitive tap of attempt 2 above, which passes the signal at its ratio but the VGA input capacitance and its
errors at the ratio squared, brought the schematic's spread back to 2.51 degrees with the resistors in place. It is
the lever left for this row, and it has run only on the schematic.

Control logic under d_cosim
---------------------------

A trial deck of the control logic alone, under d_cosim with ADC and DAC bridges, solved an operating point before
its transient, as the func deck did with its PWL sources. d_cosim then started Icarus again for the transient, and
libvvp, which starts only once a process, came up with no ports (ngspice warned of 19 against 0 inputs and 8
against 0 outputs) and never moved the pins. The func deck now runs the transient alone and reads ib_cb at its
first point.

In the same trial, a vvp file that was missing or could not be read left d_cosim waiting for Icarus, and ngspice ran
until it was stopped. The func deck compiles the RTL in its run folder and ends ngspice with ``kill`` when iverilog
fails, so a broken RTL fails the run at once and not at signoff's time-out.

The first pytest run on the control logic's commit wrote the ROM of the tests' ideal sweep over
``logic/crispvector_rom.sv``, because the table writer's ``--rom`` defaults to that file, and failed in the vm test
of the predicted tables, because the writer wrote ``code_tables.csv`` before it created its folder. The tests now
give ``--rom`` in their temporary folder, and the writer creates the folder first.

Model without the output's feedback into the cb node
----------------------------------------------------

The first model summed the two branches as they were measured alone, each the product of its port, VGA and summing
transfers, with the dump leak of the pair of signs added once. On the extracted core at tt, commit 4fc0ee7, the
``agree`` bench read its RMS phase error 1.35 degrees away from the whole circuit's in the 37 to 43.5 GHz table
(0.25 and 0.88 in the lower two), and single states with both branches on were off by up to 6 degrees and 1.3 dB.
The output drives each cb node back through the signal pair's base-collector and neutralising capacitance, and
the resonant cb node makes that path strong, about 0.24 of the output voltage at 38 GHz. A branch at code 0 closes
no loop, so the branches measured alone never showed it. The summing-node run now also records both cb nodes, the
feedback F is taken from it, and the state is the loop solved with both VGAs in it (see the model's equations in
``crispvector/model.py``). The agreement came to 0.07, 0.11 and 0.17 degrees in the three tables, from the same
block runs.

Second transient of a session off its operating point
-----------------------------------------------------

The model's first compression runs stepped two states one after the other in one ngspice session. The second
state's output grew for more than a nanosecond from a fifth of its gain, as if from a wrong operating point,
while the same state alone settled within a tenth of a nanosecond. Each stepped state now runs in a session of
its own.

Compression referred to the input power
---------------------------------------

The first compression model scaled each VGA's gain by a factor that followed the available input power, stepped
at codes 3 and 7 of the I branch and interpolated between them. At tt it put the weakest table state, 0x0d, at
-12.91 dBm, 1.5 dB below the -11.39 dBm that the transient of that state gives. A VGA compresses with the
amplitude of its own cb node, which the output feeds back into, so two branches at one input power do not
compress alike. The buffer's factor now follows the input power, because the cb emitter swing does, and each
VGA's factor follows its own cb node amplitude, and the loop is solved at each power. Stepped at codes 3 and 7,
the model then read -11.37 dBm for 0x0d (transient of 0.4 ns steps -11.47), -11.22 for 0x50 (-10.98) and -12.37
for 0xc1 (-13.07), so codes under 3 were still off. Stepped at codes 1 and 7 it read -11.62, -11.41 and -12.83
against the same transients, within 0.5 dB. These comparisons were run in ``/tmp`` decks on the block runs of the
model at tt and are not kept. The transient of 0xc1 also showed that the interim choice of p1db, the table state
with the lowest small-signal gain, was not the weakest: 0xc1 compresses 1.6 dB lower than 0x0d.

p1db on the model's weakest state
---------------------------------

Until the model existed, p1db stepped the state of the 37 to 43.5 GHz table with the lowest small-signal gain at
38 GHz. With the tables the model picked at tt (commit 743294c), the model put state 0x40, I alone at code 4,
lowest at -13.59 dBm, and the transient of that state read -12.97 dBm, where the interim rule would have stepped
another state. The CB emitter swung 60 percent of its bias at compression, so in this state the VGA at four of
its seven units compresses first. The staircase was stepped in 1 ns steps in that run. The model's own stepped
states settle within 0.1 ns of a step, and a run of state 0x0d with 0.4 ns steps read within 0.1 dB of its 1 ns
run, so p1db now steps 0.5 ns, which halves its transient.

Mean gain lost to the model's table selection
---------------------------------------------

The selection of least worst-case RMS phase error on the model's states gave the 37 to 43.5 GHz table a mean
gain of -4.00 dB at tt, 0.32 dB under the table picked from the transistor sweep, and the model fitted at
slow_hot read -8.05 dB for it, under the specification's -8 dB, where the sweep's table read -7.70 (``make
records`` on commit 743294c, extracted core). The least-phase tables tend to a lower ring of codes when two rings
are nearly as good. The selection now finds the least-phase table first and then raises a floor on the table's
mean gain at its lowest frequency in steps of 0.1 dB, for as long as the worst RMS phase error stays within
0.2 degrees of the least. At tt the three tables gained 0.42, 0.51 and 1.21 dB of mean gain for 0.18, 0.13 and
0.16 degrees of phase error. On the same five model fits the lowest mean gain is -7.18 dB at slow_hot and the
worst RMS phase error 3.51 degrees at fast_cold.

Control logic flow
------------------

``flow/run.sh`` takes ``crispvector_ctrl`` through OpenROAD-flow-scripts on ihp-sg13g2 (``flow/config.mk``, read
with slang) to a routed block of 140 by 140 um, then times the final database in two OpenROAD sessions, one with the
slow library (1.08 V, 125 C) and one with the fast library (1.32 V, -40 C). Each session extracts the routing with
the platform's OpenRCX rules and applies a derate of 0.95 early and 1.05 late. The violations come from the detailed
router's metrics and must equal the entries of its DRC report. ``make flow`` runs it into ``build/flow`` with two
cores, and the flow gave the same figures with one core.

The first runs missed setup at the slow corner, with port delays of 20 percent of the period on every input and
output, a ``sg13g2_buf_4`` driving each input and 10 fF on each output. The worst paths run from phase and band
through the rom's decode into the state registers. At the slow corner that decode takes about 1.5 ns before
placement, and the fanout limit of 8 adds two or three buffer stages on each phase input.

================================================ ============= ============ ============
Period and port delays                           Setup, slow   Setup, fast  Hold, fast
================================================ ============= ============ ============
1 ns, 0.2 ns                                     -0.900 ns     0.104 ns     0.254 ns
2 ns, 0.4 ns                                     -0.068 ns     0.910 ns     0.197 ns
2 ns, 0.4 ns, synthesis on the slow library      -0.136 ns     0.882 ns     0.199 ns
2 ns, 0.2 ns                                     0.045 ns      1.065 ns     0.213 ns
2.5 ns, 0.5 ns                                   0.208 ns      1.268 ns     0.201 ns
================================================ ============= ============ ============

At 2 ns, a 1 ns target for ABC and a setup margin of 0.2 ns in the flow's repair left the slow corner's slack
unchanged, and a placement density of 0.85 made it -0.335 ns. The clock is therefore 2.5 ns (400 MHz) with port
delays of 20 percent of the period, and the 2.5 ns run is the one ``make flow`` makes from this commit. A 2 ns clock
would close only with port delays of 0.2 ns, less than the 0.33 ns from clock to output of the block's own
registers at the slow corner, and it was not kept. Every run routed with no violation. The picture ``doc/logic_layout.png`` is the
flow's routing view from the 2.5 ns run of ``make logic-picture``. The exploratory runs at other settings are not
kept in the project.

The first whole CI run with the model's tables (commit 8010e68) read a setup slack of -0.003 ns at the slow
corner, because the ROM had changed with the tables since the flow's 2.5 ns run. The clock is now 3 ns (333 MHz),
one period a state of the function bench, where ``make flow`` on commit 61b4d90 read 0.252 ns of setup slack at
the slow corner and 0.187 ns of hold slack at the fast corner, with no routing violation.

Two layouts built at once
-------------------------

The same CI run built the layout twice at once, once for each planted fault that patches ``layout/core.py``, and
one build stopped in the kit's PCell library with ``FileNotFoundError: /tmp/rfcmim_code_pre.py``. The library writes
each preprocessed PCell module into the temporary folder under a fixed name and deletes it after loading, so two
KLayout processes that start together delete each other's files. ``make layout`` and ``make picture`` now give each
run a temporary folder of its own through TMPDIR. Two builds started together then both finished.

Noise across the band read from the wrong plot
----------------------------------------------

The first ``make records`` (commit 743294c) failed in ``noise_band`` with ``no such vector inoise_spectrum``. A
``.noise`` run of one frequency, as in the noise bench, leaves its densities in the current plot, but a sweep of
40 points leaves the integrated totals (noise2) current and the densities in noise1. The deck now selects noise1
before it writes the densities. The same ``make records`` listed every row the model missed as a failed run,
because ``signoff sim`` exits non-zero on a missed row, and the target now lists such rows as printed.

Datasheet on the project's own row
----------------------------------

The first ``make datasheet`` after the model (clean clone of commit 61b4d90) ran all of its simulations and then
stopped in the generator, because the agree run judged model_phase_error, a row of ``signoff/crispvector.toml``
and not of the specification's limits. The generator now reads the project's own rows beside the specification's,
and it was run again on the same runs.

Dump groups merged in the netlist of the extraction
---------------------------------------------------

Magic extracted every VGA device of the core apart, but the netlist that signoff writes from that extraction joined
each group of four dump devices on the same four nets into one npn13G2 of four emitters, so an extracted mismatch
run drew one area factor a dump group. On commit 47aef6f, after ``signoff sim signoff/crispvector.toml func
--corner tt --samples 0 -j 1 --out build/base/func.tt``, the command ``grep -ci '^x.*npn13g2' FILE`` counted 119
devices in ``build/base/func.tt/cells/core/flat.spice`` and 95 in ``build/base/func.tt/netlists/core.spice``,
where 10 devices of four emitters stood for the two rail diodes and the eight dump groups.

The merge followed the schematic's rail diodes, each written as one device of four emitters. With each rail diode
written as four one-emitter devices and the layout unchanged, LVS of ``signoff/core.toml`` still matched, and the
same count after a noise run at tt gave 119 in both files, every VGA device apart and only the two drawn rail
diodes of four emitters. The noise figure at tt read 14.69 dB, against 14.71 dB in the CI run of commit 61b4d90.
The schematic keeps the four one-emitter rail diodes, and the row that listed the merge as a fault of signoff is
gone.

With every dump device apart in the extracted netlist, the ten fixed-seed samples of ``vm`` at tt read 3.08 to
3.99 degrees of RMS phase error (``signoff sim signoff/crispvector.toml vm --corner tt --samples 10``, on the
extracted core of commit 7cc0a1b and again after the bias-off fix below was withdrawn), against 3.89 to 5.28
degrees with nine samples above 4.0 in the CI run of commit 47aef6f, where the dump groups were merged. Every sample
meets the specification's 4.0 degrees, the worst (sample 4, 3.985 degrees) by 0.015 degrees, and the nominal
sample read 2.83 degrees as before. The margin rests on the draw: while the bias-off fix stood, its devices changed
the order in which the extracted devices take their draws, and the same run read 2.67 to 4.17 degrees with two
samples above 4.0 (CI run of commit 814aaf7). The plan's budget of 3.2 degrees is not met by six of the ten samples.

HBTs at the full supply without a bias current
----------------------------------------------

With all three bias currents missing and the supplies up, ``vce`` read 2.5 V across an HBT at tt on commit 47aef6f,
against the specification's 1.6 V. A scratch copy of the ``vce`` deck, kept outside the repository, cut ib_cb, ib_i
and ib_q one at a time and all together in states 0x00 and 0xff. Without ib_cb the sink mirror and the on-level
die, the base lines and the CB emitters fall to about 0.05 V, and the collector rails, each a diode below vcc that
now carries only leakage, sit 0.4 to 0.6 V below vcc, so the CB devices held 1.67 to 2.11 V. The rails cannot be
pulled down, because the rail diode itself would then take the supply. Without ib_i (or ib_q) the DAC's reference
and base line fall to ground, the follower's and the replica's collectors rise to vcc through their resistors, and
the VGA's replica node rep lifts the tails to about vcc - 0.45 V, which put 2.0 to 2.3 V across the DAC units.

A fix was drawn that holds the emitters and tails near their working levels and clamps the two DAC collectors that
have nothing else to hold them:

- In the CB buffer an inverter on vddl senses ib_cb and, without it, turns on a fallback leg beside the on-level's
  mirror leg, which feeds the on-level 0.5 to 1.6 times its usual current over the corners, so the emitters follow
  it with the sinks off. In operation the inverter's output sits under 4 mV and the leg's source is above its gate.
- In each DAC an hv PMOS from the replica's collector to a 1.7 kohm rppd, gated by ib, is off in operation (cp sits
  at least 0.2 V below ib). Without ib it holds cp at 1.1 to 1.3 V, and its drain drives an hv NMOS clamp that pulls
  the follower's collector under 0.5 V.

PMOS and clamp 10 um wide left the follower at 2.29 V at tt, 40 um left 1.55 V, and a 1.56 kohm load lost the
clamp's gate drive at slow_hot (2.03 V), so 80 um devices with 1.7 kohm were kept. The inverter's PMOS at 0.3/2 um
broke Metal1 spacing at its gate strap (M1.b) and was redrawn at 0.75/5 um. The new devices sit inside the old
outlines, and the core's area is unchanged.

Highest HBT collector-emitter voltage with a bias current missing, scratch deck, before on the schematic of commit
47aef6f and with the fix on the extraction of commit b347fbf:

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - ib_cb missing, before
     - 1.94 V
     - 1.67 V
     - 1.91 V
     - 1.94 V
     - 2.11 V
   * - ib_i or ib_q missing, and all three, before
     - 2.50 V
     - 2.38 V
     - 2.38 V
     - 2.63 V
     - 2.63 V
   * - ib_cb missing, with the fix
     - 1.20 V
     - 1.10 V
     - 1.30 V
     - 1.39 V
     - 1.42 V
   * - ib_i or ib_q missing, with the fix
     - 1.32 V
     - 1.22 V
     - 1.28 V
     - 1.39 V
     - 1.47 V
   * - all three missing, with the fix
     - 1.32 V
     - 1.20 V
     - 1.30 V
     - 1.39 V
     - 1.47 V

Normal operation did not move beyond the tolerances set before the change, in ``signoff sim ... --samples 0 -j 1``
runs of the extracted core at tt, slow_hot and fast_hot: vce_max 1.198 V at tt and 1.4153 V at fast_hot unchanged,
the lowest CB collector-base within 0.01 mV, the power-up peak within 0.4 mV, zin within 0.002 percent and 0.004
degrees, vm's RMS phase and gain errors unchanged and its mean gain 4 to 5 mdB higher, the supply current 29.733 mA
at tt unchanged, mu 1.0512 to 1.0517 at tt and p1db -11.208 to -11.190 dBm at tt. With ib_cb missing at fast_cold
the off CB devices sit about 1.06 V reverse-biased from base to emitter, which no row judges.

At fast_hot the schematic of 47aef6f lost one operating point in ``vce`` (state 0x5c), and the rest of that sweep
settled into another solution. The schematic with the fix solved every state there. The cause of the lost state
was not isolated.

The DAC's sense PMOS hangs its gate on the reference node ib, beside the 10 um MIM that sets the reference loop's
dominant pole, and the loop's phase margin at tt rose from 70.8 to 94.1 degrees and its unity-gain frequency fell
from 367 to 93 MHz (``signoff sim signoff/review.toml dac_loop --corner tt`` on commit 4ca0148). The review deck
``dac_loop`` instantiates the DAC's bias and array cells apart and first had to be given their new pins.

The fix was withdrawn. In the per-bench runs of commit 4ca0148 every bench that solves operating points took two
to three times its CPU time (zin 1746 s over the corners against 641 s, vm 518 against 196, noise 251 against
96), and a two-core run of ``.ci/run`` would have needed about 115 minutes. One operating point of the extracted
core took 186 iterations where it took 72, with a NaN in an HBT's temperature limiter during gmin stepping. With
the sense PMOS of both DACs left out of the extracted netlist it took 73 iterations again, and without the
on-level's fallback leg or the clamps it still took 186, so the sense PMOS, whose source and well sit on the
replica's collector, is the cause. The bias-off row stays pending until the sense is redrawn so that the
operating point converges as before.
CPU time of the CI run
----------------------

The whole ``.ci/run`` of commit 47aef6f spent about 3.2 CPU hours on its benches (the table below), and a machine
with two cores could not finish it within CI's 120 minutes. Each bench now does the work that it judges once, at
the same corners, samples and planted faults. Every shortcut was checked at tt and at the bench's worst corner
against the figures of commit 47aef6f, with a tolerance set before the run, and a shortcut that moved a figure by
more was undone. All figures below are from the extracted core, from ``signoff sim signoff/crispvector.toml BENCH
--corner C --samples 0 -j 1`` runs, one ngspice thread a run.

``stab`` solved two operating points a state, one for the differential pass and one for the common-mode pass
after ``alterparam`` and ``reset``, and every ``sp`` of ngspice solves its operating point from the junction
guess. It now places a single-ended 50 ohm port behind a 1 uF DC block on each of the four RF pins
(``benches/tb/rfports4.spice``) and runs one ``sp`` a state, and ``crispvector/mixedmode.py`` forms the two
terminations that the ideal baluns gave: the differential two-port with the common mode open, referred to 100
ohm, and the common-mode two-port with the differential mode shorted, referred to 25 ohm. These are not the
textbook mixed-mode parameters, which terminate the other mode in its matched impedance. Over all 256 states and
41 frequencies at tt the two-ports differ from the old bench's by at most 1.6e-6 in S and 1.0e-5 in mu (tolerance
0.005), and mu_min, its state and its frequency are the same to the printed digits at every corner.

``vce`` solved 256 separate operating points. Bench-side sources now drive the control pins from an index
``vindex`` (``benches/tb/index.spice``), read as a Gray code so that each step changes one bit, and one ``dc``
sweep solves every state from the solution of the one before. The post reads each point's state back from the
pins and refuses a short sweep, a pin between levels, or a state missing or repeated. A point whose continuation
fails is solved again by ngspice from the junction guess. ``optran 0 1 1 0 1n 0`` turns off the fallback to a
transient operating point, so a point that fails even then stops the run. At slow_hot the continuation converges
on every toggle of mag_i1 and mag_q1, on one direction of a sign bit or of mag_x0, and on no toggle of mag_x2,
so the Gray code gives its most frequent toggles to the first and its rarest to the last, which cut the points
solved again there from 121 to 80. Every voltage figure matched the old bench's printed digits at every corner
(tolerance 0.01 V, largest difference of any device 1.8e-4 V). ``vce_max_state`` now names the lowest state within
1 uV of the maximum, because many states tie within a nanovolt and the old pick followed the solver's noise. The
bias-off and power-up cases moved to the review bench ``bias_off``.

``zin`` needs the small-signal solution of every state, so a sweep cannot serve it. Other gmin factors, a longer
iteration limit, spice3 gmin stepping, source stepping and plain Newton from node sets were tried on 16 states at
tt and fast_hot, and none was reliably faster. Node sets from a typical solution cut the iterations to a third,
but each iteration cost three times as much. The bench is unchanged.

``func`` loads eight states through the control logic in d_cosim, and ngspice lowers trtol from 7 to 1 in a deck
with XSPICE devices, so its transient took steps of 0.37 to 0.65 ps. Its phases follow the step control by more
than the 0.1 degree that the bench may move: trtol 7 moved the worst phase error at tt from 3.400 to 3.453
degrees (one state by 0.39) and at fast_hot from 4.081 to 4.275, and fixed steps of 0.5 ps (gear) and 0.9 ps
(trapezoidal) agreed with each other within 0.03 degrees but lay 0.22 degrees from the error-controlled run. The
deck now runs the last 1.25 ns of each 3 ns hold, the 1 ns window that the post reads and 0.25 ns of settling, at
trtol 1 and the first 1.75 ns, where the state is loaded and the pins switch, at trtol 50 with steps of up to 3
ps. The transient stops at each change (``stop when time > T``), sets ``xtrtol`` and resumes. The worst phase
error moved from 3.3997 to 3.3972 degrees at tt and from 4.0812 to 4.0851 at fast_hot, no state by more than
0.011. ngspice 45 crashed at fast_hot when the deck read ``i(v.xbias.vscb)`` after the last resume, so the CB
bias current is read at the first stop, from the transient's first point as before.

The ``p1db`` staircase keeps its three small-signal steps (-25 to -23 dBm), which set the reference gain, and its
1 dB steps from -14 to -5 dBm, 13 steps of 0.25 ns where it had 21 of 0.5 ns. The weakest state compresses between
-11.3 dBm (slow_cold) and -7.1 dBm (slow_hot) of input, and the compression point is interpolated between the
two steps that bracket it, so the steps between -22 and -15 dBm set no figure. The post refuses a compression
point between two steps more than 1 dB apart, so a state that compressed below -14 dBm fails the bench. The
model's two compression staircases step 0.3 ns a step instead of 0.4 ns. Steps of 0.25 ns there moved the model's
figure at fast_hot by 0.071 dB, where the states settle more slowly, and every looser step control moved the
figures (chgtol 1e-13 moved op1db by 0.45 dB). op1db moved from -11.208 to -11.215 dBm at tt and from -13.190 to
-13.223 at slow_cold, the CB swing at compression by at most 0.26 points, and the model's own figure and weakest
state by at most 0.03 dB and not at all.

``idd`` may step up to 500 ps between the edges of its states, where it took 50 ps. The supply currents are flat
once a state has settled and the PWL breakpoints cut the step at every edge, so each state is still averaged over
its second nanosecond. The highest state current stayed 29.7335 mA at tt.

The planted fault ``sign_complement`` still reruns ``zin`` at the five corners, because its drawn slip shows only
on the extracted core and the port impedance is the figure it is aimed at. Whether a cheaper row of the whole
circuit also fails under it was not tried. The new fault ``hybrid_ports`` reruns ``agree`` at tt alone.

The table gives the CPU seconds of each bench at each corner. Before is user and system CPU of ``signoff sim ...
-j 1`` runs of commit 47aef6f, four at a time on the eight cores. After is the wall time of each run folder in the
``.ci/run`` of commit c808815 pinned to six cores (``taskset -c 2-7``), where signoff ran eight runs at a time, so
it is an upper bound on the run's CPU time. That run also holds the dump devices apart and lost two states of stab
at slow_hot after several minutes (see 'Operating points lost in the stab bench at slow_hot'). The rows sum to
10904 s before and 6488 s after. The planted faults, the review and core configurations, pytest and the layout
come on top.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - All
   * - func
     - before
     - 623
     - 577
     - 597
     - 629
     - 650
     - 3075
   * - 
     - after
     - 326
     - 317
     - 338
     - 299
     - 306
     - 1586
   * - p1db
     - before
     - 508
     - 524
     - 531
     - 524
     - 503
     - 2589
   * - 
     - after
     - 233
     - 219
     - 224
     - 224
     - 226
     - 1126
   * - stab
     - before
     - 197
     - 201
     - 625
     - 184
     - 496
     - 1703
   * - 
     - after
     - 86
     - 75
     - 495
     - 79
     - 191
     - 926
   * - model
     - before
     - 203
     - 197
     - 250
     - 257
     - 261
     - 1169
   * - 
     - after
     - 151
     - 160
     - 194
     - 170
     - 187
     - 862
   * - zin
     - before
     - 82
     - 86
     - 229
     - 72
     - 171
     - 641
   * - 
     - after
     - 80
     - 87
     - 263
     - 92
     - 188
     - 710
   * - vce
     - before
     - 88
     - 88
     - 287
     - 93
     - 197
     - 753
   * - 
     - after
     - 16
     - 14
     - 187
     - 21
     - 38
     - 276
   * - vm
     - before
     - 25
     - 26
     - 68
     - 25
     - 52
     - 196
   * - 
     - after
     - 31
     - 33
     - 96
     - 35
     - 68
     - 263
   * - noise
     - before
     - 13
     - 14
     - 33
     - 12
     - 24
     - 96
   * - 
     - after
     - 11
     - 11
     - 32
     - 14
     - 27
     - 95
   * - vm, ten samples
     - before
     - 245
     -
     -
     -
     -
     - 245
   * - 
     - after
     - 354
     -
     -
     -
     -
     - 354
   * - idd
     - before
     - 112
     -
     -
     -
     -
     - 112
   * - 
     - after
     - 84
     -
     -
     -
     -
     - 84
   * - agree
     - before
     - 28
     -
     -
     -
     -
     - 28
   * - 
     - after
     - 23
     -
     -
     -
     -
     - 23
   * - logic
     - before
     - 1
     -
     -
     -
     -
     - 1
   * - 
     - after
     - 0
     -
     -
     -
     -
     - 0
   * - flow
     - before
     - 295
     -
     -
     -
     -
     - 295
   * - 
     - after
     - 183
     -
     -
     -
     -
     - 183

The ``.ci/run`` of commit 9560592 in a fresh clone, pinned to two cores (``taskset -c 0,1``), passed in 2 h 10 min
and 3.95 CPU hours (13895 s user and 340 s system, from ``/usr/bin/time``): pytest 136 s, the crispvector rows
5591 s, their planted faults 1099 s, the review rows 830 s (thirty mismatch samples of ``vm`` among them) and the
core configuration about 2 minutes. For its first ten minutes the other six cores ran the datasheet's runs. That
is over CI's 120 minutes and over the project's 2.5 CPU hours. ``func`` at tt, ``signoff sim
signoff/crispvector.toml func --corner tt --samples 0 -j 1``, took 600 s of CPU on commit c808815 and 590 s on
commit 9560592 on this machine, the two runs side by side, against at most 326 s in the table above. So this
machine runs a bench about 1.8 times slower than the one of the table, and func costs no more on the circuit with
the dump tap than before it; the other benches were not timed side by side. The time was not cut further here.

Operating points lost in the stab bench at slow_hot
---------------------------------------------------

In the six-core CI run of commit c808815, where every VGA dump device is its own device in the extraction and the
stab bench solves one four-port a state, stab found no operating point for states 0x48 and 0xc8 at slow_hot. Gmin
stepping and source stepping failed and the transient operating point stopped on a time step too small, so the
bench gave no figure there. A deck of the two states alone failed the same way. With ``.option gminfactor=3``,
which lowers gmin by a factor of 3 a step instead of 10, both states converged, and the operating points of states
0x00, 0x64 and 0xff took 6.2 s of CPU against 6.2 s without the option, though with more iterations. The stab deck
now sets the option.

The same CI run lost one operating point of zin at slow_hot under the planted sign-complement slip, so the fault
gave no figure there and signoff did not count it as caught. The zin deck sets the same option. A rerun of that
faulted deck with it solved all 256 states and read a phase spread of 39.6 degrees against the specification's 5.

The option was not cheap. On the circuit with the dump tap (see below) ``zin`` at tt took 770 s of CPU with it and
125 s without it (``signoff sim signoff/crispvector.toml zin --corner tt --samples 0 -j 1`` and a copy of its run
folder without the option, on a machine running eight other simulations), and ``stab`` was slowed about as much.
Copies of the run folders of a whole ``signoff run signoff/crispvector.toml`` of that circuit without the option
solved every state of ``stab`` and of ``zin`` at every corner, and of ``zin`` under the planted sign-complement slip
at every corner, with the same figures to the printed digits, so both decks are back to the default gmin steps.

The next clean-clone CI run, of commit fba3164, found no operating point for state 0x55 of ``zin`` at slow_hot with
the default gmin steps, so both the row and the planted sign-complement slip gave no figure there. A deck of that
state alone failed with the default 100 Newton iterations a gmin step and with 200, and converged with 500
(``.option itl1=500``). Both decks now set that limit and keep the default gmin steps. Copies of that run's folders
with the limit solved every state of ``zin`` (114 s at tt, 139 s at slow_cold, 146 s at fast_cold, 320 s at
fast_hot and 437 s at slow_hot, one thread each, five corners at once on eight cores) and of ``stab`` at
every corner, with the figures of the run to the printed digits, and ``zin`` under the planted sign-complement slip
solved every state at every corner and read a phase spread of 38.8 to 44.3 degrees against the specification's 5.

Dump devices on the output inductor's tap
-----------------------------------------

The review row ``rms_phase_error_mismatch_30`` holds thirty fixed-seed samples of ``vm`` at tt to the
specification's 4.0 degrees, and its first ten seeds are those of the specification's own ten-sample row. On the
extracted core of commit 16f3fd8 (``signoff sim signoff/review.toml vm --corner tt --samples 30``) the thirty read
2.50 to 5.05 degrees, with sample 28 at 5.05 and sample 24 at 4.16, while the first ten read 3.08 to 3.99. The
cause is the one found in 'Mismatch carried by the dump quads'. An area error between the dump groups moves each
group's share of the dump current with its input and leaks that input into the output, in proportion to the dump
current, which is most of the tail at low codes.

The dump devices' collectors now sit on a node of their own, ``tap``, and a lumped centre-tapped inductor across the
summing nodes (cell ``outtank``) returns their current to the adder loads. The loads therefore carry the same
current in every code, as before, and an area error between the dump devices reaches the summing nodes only in the
common mode. The core has two new pins, tapi and tapq, which meet at the inductor's centre.

The value of the inductor was chosen from what-if runs on copies of the run folders of commit 16f3fd8 (not kept).
The copies moved the dump collectors in the extracted netlist and added the new parts as ideal elements, which draw
no mismatch, so every sample kept its draw. Each circuit was given the tables that a 256-state sweep of it at tt
picks. The table gives the worst RMS phase error at tt, over the thirty samples and at slow_cold.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Nominal at tt
     - Thirty samples
     - slow_cold
   * - as on commit 16f3fd8
     - 2.73 deg
     - 2.51 to 4.75 deg
     - not run
   * - dump collectors on a node held at AC ground, 1 uH chokes from the summing nodes
     - 2.69 deg
     - 2.66 to 3.65 deg
     - 3.57 deg
   * - summing node resonated in the band (2 x 87 pH, k 0.5, 240 ohm across), loads from the tap
     - 3.83 deg
     - not run
     - not run
   * - 2 x 400 pH, k 0.5, loads on the summing nodes
     - 2.80 deg
     - 2.76 to 3.73 deg
     - 3.61 deg

The node resonated in the band, which the plan's third revision proposed for output P1dB, raised the nominal error in
the 30 to 37 GHz table to 3.6 to 3.8 degrees for halves of 87 to 115 pH, because the higher summing-node impedance
raises the signal pairs' Miller capacitance and the output's feedback into the CB nodes, both of which move with
the code. It was not built.

The first build drew the tap and used 2 x 400 pH. The thirty samples read 2.89 to 3.68 degrees on the extracted
core with tables picked by the model, but ``vm`` at slow_cold read 3.96 degrees in the 30 to 37 GHz table, against
3.28 before, and tables picked from the transistors' own sweep read 4.07 there, so the drift is the circuit's and not
the model's. What-if runs on that build, with tables from its sweep, read 3.56 degrees at slow_cold with 2 x 800 pH
and 3.76 and 3.81 with a 400 or 250 ohm resistor across the summing nodes. The smaller inductor cancels more of the
nodes' capacitance in the band, which raises their impedance as the resonance did. The inductor is now 2 x 800 pH,
resonating with the summing nodes well below the band.

The tap carries up to 5.7 mA a VGA half at fast_hot in code 0. A 0.8 um track between the output tracks, as first
drawn, is more than three times over the kit's average current density of 2 mA/um (technology LEF), so a metal5
strap as wide as the gap between the output tracks now lies over each half's track, with a via stack at every dump
device, and the halves meet on a 3 um metal5 bridge in the middle.

With the dump devices off the summing nodes, those nodes carry only the signal pairs' collectors, whose capacitance
grows with their current, so the nodes' capacitance moves with the sum of the two codes. The output inductor's
series loss, which sets its Q at 38 GHz, also carries the dump current, so the tap sits up to 0.25 V below the
summing nodes in code 0. ``vce`` reads the lowest VGA collector-base voltage, a dump device's, at -0.35 V at
fast_cold and -0.28 V at fast_hot, where it read -0.01 V at fast_hot before (runs of ``signoff run
signoff/crispvector.toml`` in the working tree before and after the change). No row judges that voltage, and a
drawn inductor with a lower DC resistance would raise it.

The clean-clone ``.ci/run`` of commit 9560592 (two cores) gave the figures below for the built change, with
``signoff/crispvector.toml`` and ``signoff/review.toml`` on the extracted core. Before is the clean-clone CI run of
commit c808815 for the specification's rows, the review run of commit 16f3fd8 for the thirty samples and ``signoff
run signoff/review.toml`` of commit eec62ce for vga_am_pm.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - RMS phase error, thirty fixed-seed samples at tt
     - 2.50 to 5.05 deg
     - 2.87 to 3.68 deg
   * - RMS phase error, the specification's ten samples
     - 3.08 to 3.99 deg
     - 2.87 to 3.62 deg
   * - RMS phase error, nominal, five corners
     - 2.83 to 3.52 deg
     - 2.92 to 3.74 deg
   * - Mean gain, lowest corner (slow_hot)
     - -7.41 dB
     - -5.63 dB
   * - Output P1dB, model, tt / slow_cold / slow_hot / fast_cold / fast_hot
     - -11.07 / -12.92 / -11.74 / -10.74 / -10.49 dBm
     - -9.20 / -11.52 / -10.61 / -9.07 / -8.60 dBm
   * - Output P1dB, stepped-power transient, same corners
     - -11.37 / -13.42 / -11.42 / -10.82 / -10.80 dBm
     - -10.25 / -12.11 / -10.09 / -8.32 / -8.40 dBm
   * - mu, lowest over the corners
     - 1.050
     - 1.120
   * - Input impedance spread, worst
     - 1.99 %, 0.89 deg
     - 2.27 %, 0.98 deg
   * - Model against the whole circuit
     - 0.27 deg
     - 0.23 deg
   * - vga_am_pm (review)
     - 4.00 deg at tt, 6.53 at slow_hot, 6.63 at fast_cold, 3.31 to 4.27 at slow_cold and fast_hot
     - 3.87 deg at tt, 3.79 at slow_hot, 8.82 at fast_cold, 2.99 at slow_cold, 5.13 at fast_hot

The output P1dB rose by 1.1 to 2.5 dB at every corner, close to the rise of the mean gain (1.2 to 1.8 dB), and at
slow_cold the CB emitters swing 81 percent of their bias at compression, as before. Both rows still miss -8 dBm. The weakest states are now 0x34 at tt
and the slow corners and 0x50 at the fast corners, from the new tables. vga_am_pm fell at tt and slow_hot and rose at
the fast corners. The summing nodes' capacitance, which now moves with the signal pairs' current, is the likely
cause; no run has separated it. The row was already missed at four corners and stays pending.

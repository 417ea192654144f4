Design review
=============

The plan was reviewed three times before and during the first build, each time by reviewers who had only the
specification and the plan. The first review (R1 to R12) and a second reading of the plan (S1 to S4) worked
cases by hand calculation. The change that the second reading forced on the common-base bias (C1 to C4 below)
was reviewed again (V1 to V5), with small scratch simulations of the kit's npn13G2. The tables below keep each
failing case, its severity, the fix or the reason for none, and the test or run that covers it. Results are
schematic simulations of the first whole circuit at the corner named, from ``make bench`` or ``make
review-bench`` runs of the configurations ``crispvector`` and ``review``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - An on-level from a 100 uA replica could not feed the base-line pull-ups and the CB base currents, and one
       NMOS per sign bit moved both lines of a branch alike.
     - serious
     - The replica carries the CB current itself (C1 below), every base line has its own hv MOS push-pull into
       0.3 pF, and each branch's two lines switch from complementary inverters one stage apart.
     - ``cbbuf_op`` at every corner judges each conducting device against eight times the delivered ib_cb
       (within 4.0 percent worst, at slow_hot) and each cut-off device (2 fA at most). ``cbbuf_flip`` prints the
       settling time and peak collector-emitter of a sign flip, and misses, see V1 and V2.
   * - R2
     - Series lv NMOS base switches could not pass the base line, and the reference fed the unit base
       currents, bending the code-7 law by 4 to 21 percent.
     - serious
     - Emitter-leg switches with the source at ground, a matched switch in the reference leg and a follower on
       the unit base line.
     - ``dac_law`` at every corner: law error 1.2 to 1.5 percent against a 1 percent limit, listed as unmet. The
       reference no longer feeds the units; what is left comes from the tail voltages, see the design notes.
   * - R3
     - Magnitude code 0 left the VGA tail floating and the off DAC units at up to 1.93 V.
     - serious
     - The DAC steers its units between the signal pair and a dump quad, and each tail has a keep-alive.
     - ``vce`` over all 256 states: 1.20 V worst at tt on the DAC base-line follower, 1.47 V at fast_cold.
   * - R4
     - The output common mode fell 0.19 V at slow_hot and forward-biased the DC-coupled VGA.
     - serious
     - AC-coupled VGA inputs biased from an rsil replica fed by an always-on replica unit of the DAC (C4).
     - ``vce`` prints the lowest VGA collector-base (0.003 V at tt) and the lowest collector-emitter of a
       conducting DAC device (0.75 V at tt).
   * - R5
     - Output P1dB of -8 dBm needed more CB current than the plan gave.
     - serious
     - 0.8 mA PTAT CB devices and 11 mA tails, as planned.
     - ``p1db`` gives -14.1 dBm at tt, with the CB emitter current swinging 124 percent of its bias at
       compression, and -12.2 to -16.6 dBm over the corners. Still open, see S4.
   * - R6
     - A zin bench with ports on biased emitters measured another operating point, and two of four ports were
       lost to wrs2p.
     - moderate
     - The top is split into ``front`` and ``core``, and ``zin`` measures V/I through 0 V sense sources.
     - ``zin`` prints each CB current (0.802 mA at tt) and fails on any missing port or state. Spread 0.15
       percent and 0.13 degrees at tt, 0.23 percent and 0.14 degrees at worst over the corners.
   * - R7
     - High-impedance bias generators lost half their current to their own shunt.
     - serious
     - The testbench copies each bias current into its pin with a current-controlled source.
     - Every deck prints the delivered currents, 100.9 uA for ib_cb and 101.1 uA for ib_i and ib_q at tt.
   * - R8
     - The CB collector node carries 78 to 88 fF, so its pole sits near 25 to 27 GHz.
     - moderate
     - Gain budget rewritten, peaking placed at the top of the band.
     - ``cbbuf_ac`` puts the pole lower still, 14.7 GHz at code 7 and 17.1 GHz at code 1 at tt, because the VGA
       pair needs eight emitters. ``vm`` gives a mean gain of -6.82 dB at tt and -10.20 dB at slow_hot, which
       stands as unmet.
   * - R9
     - With a bias missing or at power-up the CB collectors rise to vcc over emitters at 0 V.
     - serious
     - The power-up case is simulated. No clamp was added, because the ramp stays under the limit.
     - ``vce``: peak 1.20 V during a 1 us ramp of supplies and bias together at tt. With the bias missing the CB
       collector-emitter is 2.5 V, see V5.
   * - R10
     - The hybrid term of the phase budget was 1.6 to 3.5 degrees.
     - serious
     - Hybrid centred near 38 GHz, rppd isolation load, PTAT CB current.
     - ``front_sp`` into 50 ohm: quadrature error 0.21 degrees in 37 to 43.5 GHz at tt, 1.53 at slow_hot. ``vm``
       at tt: 1.45 degrees RMS in that sub-band after selection, 2.99 in 24 to 30 GHz.
   * - R11
     - The supply current closed only at the operating point that failed P1dB.
     - serious
     - 2 x 11 mA tails, 4 x 0.8 mA CB, about 2 mA of replicas and references.
     - ``idd`` over all 256 states at tt: 26.7 mA worst.
   * - R12
     - A follower switched off with its emitter at ground, or a DAC follower on vcc, breaks 1.6 V.
     - serious
     - No HBT follower on the base lines, and the DAC follower's collector sits on an rppd drop (C3).
     - ``vce`` reads every HBT of the IP in every state, followers included.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - Only leaf blocks are drawn, so the wiring between the core's blocks is in no extracted netlist and no LVS
       checks it. 8 fF on the Q route adds about 1.6 degrees RMS.
     - serious
     - Not built yet. The drawn core must be one layout of ``core`` with DRC and LVS, and its extraction must
       carry every row bound to extraction.
     - Listed in the pending list under the drawn core.
   * - S2
     - The CB rail followers would need a base near 2.7 V from 2.5 V, and the on-level buffer two Vbe above the
       emitter (2.44 V at slow_cold from 2.375 V).
     - serious
     - Fixed by C1 and C2 below, with no follower in either path.
     - ``cbbuf_op`` at every corner; ``vce`` worst 1.47 V at fast_cold.
   * - S3
     - No bench showed that the bias loops are stable or start up.
     - moderate
     - The on-level no longer has a loop. The DAC reference loop has a compensation capacitor.
     - ``dac_loop``: phase margin 66.6 to 73.4 degrees over the corners against a 45 degree limit.
       ``dac_startup`` settles within 0.00002 percent, and the power-up case of ``vce`` peaks at 1.20 V at tt.
   * - S4
     - The CB buffer is overdriven before the output reaches -8 dBm.
     - serious
     - Still open. The gain is 11 dB below the plan's +5 dB, so the CB must carry more current or the gain
       ahead of the VGA must rise. Both change the supply and noise budgets.
     - ``p1db``, -14.1 dBm at tt, listed as unmet in the pending list.

The change reviewed again
-------------------------

C1. The on-level is the base of a replica CB device that carries eight times ib_cb through a copy of the emitter
resistor, fed by an hv PMOS mirror. There is no follower.

C2. Each branch hangs its CB collector loads from an rppd drop resistor off vcc, bypassed by cap_cmim.

C3. The DAC base-line follower has its collector on an rppd drop.

C4. The VGA base-bias replica takes its current from an always-on replica unit of the DAC.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - V1
     - A sign flip takes its base-line charge from the on-level reservoir, which recovers through about
       0.85 kohm. The branch whose code did not change loses current for many nanoseconds.
     - serious
     - Line bypass cut from 2 pF to 0.3 pF, which shrinks the droop. A regulated on-level is still needed.
     - ``cbbuf_flip``: the unchanged branch settles within 1 percent 14.5 to 22.2 ns after the edge over the
       corners, against 2 ns, and the on-level drops 50 mV at tt. Listed as unmet.
   * - V2
     - The same event lifts the collector-emitter of the switching devices above 1.6 V.
     - serious
     - As V1.
     - ``cbbuf_flip``: 1.68 V at fast_cold, 1.35 V at tt. Listed as unmet.
   * - V3
     - The drop resistor leaves little room between 1.6 V at fast_cold and 0 V collector-base at slow_hot.
     - moderate
     - 436 ohm kept, since the simulation meets both ends. A diode-connected drop is the fallback.
     - ``cbbuf_op`` and ``vce`` at every corner.
   * - V4
     - The DAC reference device sits at two Vbe of collector-emitter, 1.73 V at slow_cold.
     - serious
     - The reference collector is held one Vbe down by a diode-connected npn13G2.
     - ``dac_law`` prints the block's worst collector-emitter, 1.44 V at fast_cold.
   * - V5
     - With ib_cb missing the CB collectors sit at vcc over emitters at ground.
     - minor
     - None. The devices are cut off with their bases low, and the condition lasts only while the bias is
       absent.
     - ``vce`` prints the bias-off figure, 2.5 V at tt.

The cross-coupled level shifter of the plan was removed during the build. The on-level sits only 0.2 to 0.4 V
above vddl, so a vddl-level gate already holds the pull-up PMOS off, and the latch stalled the operating point of
every state with a sign bit set.

Second revision of the common-base buffer
-----------------------------------------

The first whole circuit missed output P1dB by 6 dB and mean gain at slow_hot by 2 dB, both set by the CB collector
node, and a sign change moved the other branch's current for up to 22 ns. The plan was changed as below and read
again, before the change was built, by a reviewer who had only the specification and the plan. The reviewer
worked by hand and with scratch simulations of single kit devices.

C5. A lumped inductor resonates the CB collector pair of each branch, outside the drawn core, with rppd loads of
about 220 ohm beside it.

C6. Each conducting CB device carries about 1.4 mA at 27 C, and the port's series rppd is refitted for 50 ohm.

C7. lv NMOS sinks, mirrored from ib_cb, set the CB emitter currents in place of the emitter resistors. The on-level
replica runs at the CB devices' current density with one emitter.

C8. The hybrid pair is refitted to the simulated CB port and centred nearer the band's geometric centre.

C9. The VGA dump devices get four emitters each, the signal pair's density at mid code.

C10. The output peaking inductors are re-tuned for the new node.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - X1
     - A resonant node turns the code-dependent VGA input capacitance into phase about six times more strongly
       than the RC node did, and C9 alone does not remove the Miller part of that capacitance.
     - serious
     - C9 adopted, neutralisation re-sized (1.0 um MIM), the resonator's differential Q held at 12, and the
       node's impedance kept near 120 to 150 ohm rather than raised further.
     - ``cbbuf_ac`` prints the node impedance and the branch phase across codes 1 to 7 at 38 GHz, against the
       3 degree row ``vga_am_pm``: 2.57 to 8.49 degrees over the corners, 4.23 at tt, listed as unmet. The
       resonator was tuned down from 2 x 107 to 2 x 140 pH a half, which took fast_cold from 10.6 to 3.7 degrees
       and raised slow_hot to 8.4.
   * - X2
     - With the collector drop and the emitter level both a PTAT current through rppd, the CB collector-emitter
       reaches 1.58 V at fast_cold in steady state, and an on-level droop adds to it.
     - serious
     - Each branch's rail is a diode-connected npn13G2 off vcc, whose falling Vbe offsets the PTAT emitter level.
       The resonator is centre-tapped and carries the collectors' DC from the rail, so the rppd loads drop almost
       nothing.
     - ``vce`` over every state, power-up and bias-off at every corner: 1.43 V worst, at fast_cold.
       ``cbbuf_flip`` prints the peak collector-emitter of a sign flip: 1.50 V worst, at fast_hot.
   * - X3
     - With a PTAT CB current the emitter swing at -8 dBm output is worst at -40 C, not at slow_hot.
     - moderate
     - The CB current was raised to about 1.4 mA, and P1dB is judged at every corner.
     - ``p1db`` at every corner, with the CB emitter swing printed: -7.70 dBm at fast_cold and -10.39 dBm at
       slow_cold, with the swing at 79 and 123 percent. Listed as unmet, see the design notes.
   * - X4
     - Sinks mirrored straight from ib_cb hold the emitters low until the on-level has charged, so the CB
       collector-emitter is high during start-up and with ib_cb missing.
     - minor
     - The rail diode keeps the rail a Vbe below vcc at any current. Bias-off stays a listed case, as V5.
     - ``vce`` power-up ramp and bias-off case at every corner: the ramp peaks at 1.20 V at tt, and bias-off
       reads 2.5 V at tt as before (V5).

The reviewer also checked and found sound the supply current (about 28 mA at tt), the sinks' headroom down to
0.4 V at ss and -40 C, their noise (about 0.05 dB of noise figure), the input impedance spread, the off devices'
junction voltages and the gain across the band with the resonator.

Review of the first whole circuit
---------------------------------

A reading of the first whole circuit and its logs found the faults below. Each is named with the run that shows it
now. Unless a row says otherwise, figures are schematic simulations from one ``signoff run
signoff/crispvector.toml`` on commit ba28aca or ``signoff run signoff/review.toml`` on commit 08d55c4, which hold
the same circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - W1
     - The common-mode pass of ``stab`` measured the testbench: the balun centres on 10 Mohm forced the
       common-mode current to zero, so both ports read open.
     - serious
     - In the common-mode pass each balun centre goes to ground through 1 uF, a 25 ohm common-mode port, and
       the post script refuses a two-port whose ports read open.
     - ``stab``: mu_min 1.18 to 1.21 over the corners, both passes printed. A pytest case feeds an open
       two-port and expects a refusal.
   * - W2
     - Output P1dB was set by the low impedance of the CB collector node.
     - serious
     - C5 to C10 above, reviewed before use. ``vga_p1db`` splits the compression budget.
     - ``p1db``: on the schematic -8.91 dBm at tt and -7.70 to -10.95 dBm over the corners in the weakest table
       state, unmet at tt and the slow corners after three recorded attempts. On the extracted core, in the CI run
       of commit 3186795, -11.39 dBm at tt and -9.62 to -12.53 dBm over the corners, listed. ``make compression``
       runs ``vga_p1db``: the VGAs and adder alone compress at -8.51 dBm at tt and -9.23 dBm at slow_cold.
   * - W3
     - Mean gain fell to -10.2 dB at 43.5 GHz at slow_hot.
     - serious
     - The resonator of C5, retuned to 2 x 67 pH for the extracted core, and the core's summing and collector
       wiring thinned out.
     - ``vm`` on the extracted core, CI run of commit 3186795: -7.77 dB at worst (slow_hot), -5.06 dB at tt,
       against -8 dB. On the schematic it read -6.24 dB at worst.
   * - W4
     - Mismatch skewed the quadrature by several degrees.
     - serious
     - The worst sample was rerun with one family's mismatch library at a time, and only the HBTs mattered. Each
       VGA device is split into one-emitter instances and drawn apart, and the hybrid is refitted to the CB port
       (C8). Reruns with the mismatch of one group held found the dump quads' leak and the signal pairs'
       base-collector capacitance, and dump emitter resistors and a capacitive tap were tried (design notes).
     - ``vm`` ten samples at tt on the extracted core, CI run of commit c808815: 3.08 to 3.99 degrees, every
       sample within 4.0. The netlist of the extraction now keeps every dump device apart (A6 below), and with the
       dump groups merged the CI run of commit 47aef6f read 3.89 to 5.28 degrees.
   * - W5
     - A sign flip lifted an HBT to 1.68 V at fast_cold, and the other branch took 14.5 to 22 ns to settle.
     - serious
     - Sinks set the CB current (C7), and the on-level reservoir grew to about 30 pF of MIM.
     - ``cbbuf_flip`` on the extracted core, CI run of commit 3186795: peak 1.48 V at worst (fast_hot); settling
       1.17 to 2.14 ns, unmet at slow_cold only, listed after three recorded attempts.
   * - W6
     - The noise bench took the source's noise at the run's temperature.
     - moderate
     - The source resistors are noiseless and the post script adds a 290 K source term.
     - ``noise``: 14.08 dB at tt, 11.54 to 16.77 dB over the corners (stretch row, 16 dB).
   * - W7
     - ``pip install`` into Debian's Python stops on externally-managed-environment.
     - moderate
     - ``.ci/run`` makes a virtual environment under build/venv, installing python3-venv where it is missing.
     - The clean-clone run of ``.ci/run`` with an empty HOME.
   * - W8
     - ``p1db`` stepped one fixed state.
     - moderate
     - It steps the state of the 37 to 43.5 GHz table with the lowest output P1dB as the model fitted at that
       corner predicts it.
     - ``p1db`` steps the model's weakest state of the 37 to 43.5 GHz table at each corner, found by the model fitted
       at that corner: 0x59 at every corner but slow_cold, where it is 0x26, in the CI run of commit 814aaf7.
       pytest cases feed gains in both orders.
   * - W9
     - ``vm`` swept all 256 states at every corner and sample.
     - moderate
     - ``vm`` sweeps the distinct states of the tables, and the 256-state sweep is the bench ``sweep`` of ``make
       sweep``, outside CI.
     - The clean-clone CI run of commit 61b4d90 took 68.8 minutes, above the 30 minutes aimed at, on a machine
       shared with two datasheet runs at a time for its first 40 minutes. The model, its agreement, p1db through
       the model and func through the logic added to the 55.8 minutes of commit 3186795.
       The whole circuit simulates the extracted core, and the CPU time of each bench on it is given in the
       design notes ('CPU time of the CI run', P3 below).

Review of the signed-off circuit
--------------------------------

The circuit signed off on its extracted core (CI run of commit 47aef6f) was read again with its netlists, benches,
run folders and records, and its audit found the cases below. P1, P2 and X1 to X5 of the same review concern the
output node of the third revision of the plan, which 'Output inductor and dump tap' below replaces. Unless a row says
otherwise, figures come from the runs of the extracted core named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - P3
     - CI spent about 5 CPU hours, so a machine with two cores needed about 150 minutes against CI's limit of
       120.
     - serious
     - Each bench does the work it judges once and no more, at the same corners, samples and faults, every
       shortcut checked against the figures before it at tt and at the bench's worst corner (design notes, 'CPU
       time of the CI run').
     - The CPU time of every bench at every corner before and after is in the design notes. The two-core run
       of ``.ci/run`` in a fresh clone is quoted in README (Getting started).
   * - A1
     - With ib_cb missing every CB device sat at the full supply between collector and emitter (2.62 V at the
       fast corners), and the DAC's replica and follower would too with ib_i or ib_q missing. No row judged it.
     - moderate
     - The review bench ``bias_off`` cuts each bias current alone and all three, in state 0x00, and ramps the
       supplies and bias from zero, and its rows ``bias_off_vce`` and ``powerup_vce`` hold every HBT to the
       specification's 1.6 V at every corner. A fix at the cause (a fallback leg of the on-level, and in each DAC
       a sense PMOS that holds the replica's collector and drives a clamp on the follower's) held every case under
       1.47 V, but its sense PMOS raised the iterations of every operating point of the extracted core from 72 to
       186, so it was withdrawn and ``bias_off_vce`` is pending (design notes, 'HBTs at the full supply without a
       bias current').
     - CI run of commit 814aaf7, which held the fix: 1.22 to 1.46 V with a bias current missing and 1.20 to 1.42 V
       through power-up. Without the fix the scratch deck read 1.67 to 2.63 V with a bias current missing.
   * - A2
     - The supply row sums vcc and vddl, while the three bias currents (0.3 mA) come from the testbench, so the
       IP draws more than the row reads.
     - moderate
     - ``idd`` prints both totals. The row reads the total of vcc and vddl, as README says, and the plan's
       budget counts the bias currents too.
     - ``idd`` at tt prints idd_max_ma and idd_bias_max_ma. CI run of commit 814aaf7: 29.73 mA for the row and
       30.04 mA with the bias currents, in state 0x00.
   * - A3
     - The datasheet labelled 13 rows' source "whole signoff run" and mixed met, pass, fail and missed.
     - moderate
     - Every row's source is one of model, extracted, model against extracted, RTL and routed logic, and its
       status is met or missed, with pending or stretch added where it applies.
     - pytest cases in ``tests/test_datasheet.py`` (a pending mismatch row, a met one, the model's own row, the
       agreement row and a missed slack). The committed datasheet was not regenerated on this revision.
   * - A4
     - ``make check`` runs three of the four configurations, and README said every one.
     - minor
     - README says that ``signoff/crossed.toml`` runs only with ``make crossed`` and why.
     - README, Getting started.
   * - A5
     - Every planted fault patched the layout script, and none was a slip in hand-written SPICE.
     - moderate
     - ``tests/faults/hybrid_ports.patch`` swaps the lumped hybrid's through and coupled ports in its subcircuit
       line. The sign of the collector resonator's coupling was tried first and moved the model's phase error
       only to 3.33 degrees, which no row catches.
     - A run of ``agree`` at tt on a copy with the patch read 104.4 degrees against 4.0, in 34 s of CPU. The CI
       runs of commits 814aaf7 and c808815 caught it with the three other faults of ``signoff/crispvector.toml``.
   * - A6
     - The row that blamed signoff for merging the dump groups rested on runs that were not kept.
     - minor
     - The two counts and the commands that give them are in the design notes ('Dump groups merged in the netlist
       of the extraction'). The merge followed the schematic's four-emitter rail diodes, which are now written as
       four one-emitter devices, so every VGA device stays apart and the row is gone.
     - The counts on commit 47aef6f (119 devices in Magic's extraction, 95 in the written netlist) and with the
       rail diodes written apart (119 in both). ``vm`` ten samples at tt in the CI run of commit c808815: 3.08 to
       3.99 degrees, every sample within 4.0.
   * - A7
     - W4 and W8 above and README's table of the drawn blocks quoted runs of older commits and states.
     - minor
     - Each is quoted from a named run of the present circuit.
     - W4: the ten samples of the CI run of commit c808815. W8: p1db of the CI run of commit 814aaf7. README's
       drawn blocks: ``signoff run signoff/core.toml`` of commit 4ca0148, whose figures a run after the bias-off
       fix was withdrawn repeated.
   * - M1
     - Thirty fixed-seed samples of ``vm`` at tt read 2.50 to 5.05 degrees, while the specification's ten
       passed.
     - serious
     - Dump collectors on the output inductor's tap (below).
     - Review row ``rms_phase_error_mismatch_30``: 2.87 to 3.68 degrees (CI run of commit 9560592).
   * - M2
     - The ports tables allowed ib_i and ib_q held at 100 uA (1.64 V at fast_cold) and named neither the supported
       power-up nor the phase error's common offset.
     - minor
     - README and datasheet state each.
     - Scratch ``vce`` and ``bias_off`` runs, quoted in the commit.

Output inductor and dump tap
----------------------------

Thirty fixed-seed samples showed the dump devices' area errors still reaching the output (M1). The plan's third
revision, which resonates the summing nodes in the band and moves the adder loads to a tap, was replaced by the
change below before it was built. The change was read by a reviewer who had only the specification, the plan and
the change with its first measured figures, and who worked by hand and with scratch simulations of a single kit
device. P2 of the earlier review is taken up by this change, P1 stays open (D3), and X1 to X5 concerned the
replaced revision.

T1. Every dump device's collector moves from the summing nodes to a tap, one pin of the core for each VGA (tapi,
tapq).

T2. A lumped centre-tapped inductor across the summing nodes, outside the core, has its centre on both taps and
returns the dump current to the adder loads, which stay 60 ohm rsil on each summing node.

T3. Each VGA half draws a tap track between its output tracks, every column of its two rows of one kind.

T4. The code tables are picked again by the model at tt.

The inductor was reviewed at 2 x 400 pH and is built at 2 x 800 pH, for the reason in the design notes ('Dump
devices on the output inductor's tap'). Figures below come from the CI run named in README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - D1
     - The change put the taps' crossing on metal5 under the neutralising MIMs, whose bottom plates are metal5, so
       it would short the tap to an output.
     - serious
     - The crossing is a metal5 bridge beside the plates, 0.25 um below them and 0.25 um above the core's replica
       line.
     - LVS and DRC of ``signoff/core.toml``: LVS matches and DRC finds no error, core and DAC.
   * - D2
     - The tap carries up to 5.3 mA a VGA half at tt, and a 0.8 um metal3 track allows 1.6 mA at the kit's 2 mA/um.
       The output tracks (1.2 um, 5.3 mA in code 7) and the metal1 collector straps are over the limit as well.
     - serious
     - A metal5 strap as wide as the gap between the output tracks lies over each tap track, with a via stack at
       every dump device, and the halves meet on a 3 um bridge where the pin lies, which holds 5.7 mA a half at
       fast_hot. The output tracks and collector straps are not changed here, because widening them moves the
       summing nodes' capacitance, on which the tables and the mean gain rest.
     - No check of CI reads current density. The widths against the operating-point currents are given in
       README (Drawn blocks).
   * - D3
     - Output P1dB still misses -8 dBm at slow_cold.
     - serious
     - None in this change. Resonating the summing nodes in the band, as the third revision did, raised the RMS
       phase error at tt to 3.6 to 3.8 degrees, which leaves no room for mismatch (design notes).
     - ``op1db_model`` and ``op1db_transient`` at every corner: still missed and pending; the model reads -8.60 to
       -11.52 dBm (-10.49 to -12.92 in the CI run of commit c808815) and the transient -8.32 to -12.11 dBm (-10.80
       to -13.42).
   * - D4
     - The tap's common-mode path (about 100 pH to the summing nodes against some 150 fF of dump collectors)
       peaks near 40 to 55 GHz, and the 100 ohm differential ports of ``stab`` do not excite it.
     - moderate
     - None. The common-mode pass of ``stab`` drives the summing nodes' common mode, which the tap follows. The
       wiring from the core to the inductor is not modelled.
     - ``stab`` at every corner, mu of the common-mode pass: 1.120 to 1.133, the lower of the two passes at every
       corner, in state 0x77 at 79 or 89 GHz.
   * - D5
     - The plan budgets 3.2 degrees in every one of the ten samples, and the thirty read up to 3.68.
     - moderate
     - None. The budget stays a goal, and the rows hold the specification's 4.0 degrees.
     - ``rms_phase_error_mismatch``: 2.87 to 3.62 degrees, worst sample 3.
   * - D6
     - The supply current with the bias currents, 30.04 mA at tt, is over the plan's 28.5 mA budget, and the change
       saves nothing.
     - moderate
     - None in this change, which adds no current.
     - ``idd`` at tt: 29.73 mA for the row, 30.04 mA with the bias currents.
   * - D7
     - The summing nodes now carry only the signal pairs' collectors, whose capacitance grows with current, so the
       nodes' capacitance moves with the sum of both codes, which the model fitted from one branch at a time does
       not see.
     - minor
     - None. The model's agreement with the transistors is the check.
     - ``agree`` at tt: 0.23 degrees against the specification's 0.7.
   * - D8
     - The inductor's series loss, which sets its Q at 38 GHz, also carries the dump current, so the tap sits up
       to 0.25 V below the summing nodes in code 0.
     - minor
     - Kept, because it errs towards less headroom for the dump devices, and recorded in the design notes.
     - ``vce`` prints the lowest VGA collector-base voltage: -0.35 V at fast_cold, -0.28 V at fast_hot, -0.26 V at
       tt, -0.25 V at slow_cold and -0.14 V at slow_hot.
   * - D9
     - The change's figures came from different tables and circuits.
     - minor
     - Every figure above and in README is from one run of the built change with its own tables.
     - README, Results.


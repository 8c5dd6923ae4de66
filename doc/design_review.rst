Design review
=============

The plan was read against the specification before any circuit existed, by reviewers who had no part in it. Each finding below was worked by hand and came with a failing case. A second reading added case S1. The last column names the bench or run that now shows the case. Its figures are from the whole ``make signoff`` run named in the datasheet, with the LNA core (and, in the receiver's rows, the mixer and the LO path) extracted from their layouts and the other blocks from their schematics, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Follower coupled to the input through 2 pF: Rollett K of the core 0.02 to 0.16 at 10 MHz and 0.7 at 100 MHz, at every corner.
     - serious
     - Mf drives the input node directly. The DC block is a 25 pF cap_cmim at the pin with 150 kOhm to vss.
     - stab bench at every corner: k_min, and K at 10 MHz, 100 MHz, 403 MHz and 3 GHz printed. K is 1.35 or more from 10 MHz up.
   * - 2
     - K near 0.9 at 3 GHz once the output-to-input capacitance exceeds about 60 fF.
     - serious
     - Confirmed on the schematic: the stack's Cgd is about 0.2 pF and K fell to 0.57 at 3 GHz. A 100 Ohm rppd in series with the core's output port fixes it (K at 3 GHz 2.0 or more). RC dampers at the input and output were tried first and cost 0.5 dB of NF at ss_hot.
     - stab bench, k_3ghz and k_min at every corner
   * - 3
     - NF budget without the device temperature, the feedback factor, the gate dividers and the buffer term: 6.2 to 7.0 dB at ss_hot.
     - serious
     - Gate capacitors 13 times the Miller-loaded gate capacitance (dividers 0.92 to 0.96), a stack near 500 uA at tt, and a wide Mp, because PSP gives the PMOS a noise factor near 1.3.
     - noise bench at every corner, totals only; 5.56 dB at ss_hot with the extracted core. Each device's share is printed by the noise_shares bench on the schematic.
   * - 4
     - Mfs and Mbs mirrored straight from the bias lines carry the lines' noise to the input and output.
     - serious
     - 150 kOhm and 2 pF filters on the Mfs and Mbs gates, shorted by fs and clamped in power-down. Long-channel Mfs and Mbs.
     - noise_shares bench on the schematic, share_mfs and share_mbs (0.073 and 0.043 at tt after the feedback repair, against F - 1 of 1.94)
   * - 5
     - A 290 K source made with an instance temp reads 0.3 dB low in ngspice 45.
     - serious
     - The source resistor is noiseless and F is computed against 4kT Rs at 290 K.
     - pytest: NF of a 50 Ohm shunt resistor at 0, 27 and 70 C equals 10 log10(1 + T/290 K) within 0.05 dB
   * - 6
     - Gain at ss_hot with no margin, from the gate dividers, Miller loading and the buffer's body effect.
     - serious
     - Larger gate capacitors and a buffer with gmb counted.
     - ac bench printing the stack gain, buffer loss and both gate ratios; gain 18.0 dB at ss_hot with the extracted core
   * - 7
     - S11 at ss_hot at the -8 dB limit, with gf sized from the DC stack gain.
     - moderate
     - gf set from the in-band gain for 50 Ohm at tt, and the pin capacitor sized against the inductive part. After the feedback repair Mf is narrower and carries 124 uA at the same gf.
     - ac bench printing Re and Im of Yin; S11 -12.3 dB at ss_hot with the extracted core. The crossing with bcs passives is in ``doc/crossings.md``.
   * - 8
     - The transmission gate at the vbn level barely conducts at ss_cold and 1.08 V.
     - serious
     - Confirmed: with 5 um halves the Mn and Mp gates were 23 mV and 78 mV off their lines as fs fell at ss_cold. The Mn gate switch now has 15 um halves and the Mp gate switch 20 um.
     - Row fast_settle_gate_error: the wake bench's largest gate error against its line just before fs falls, at every corner, stands for the switches' on-resistance at each node's own level (9.8 mV at ss_cold, limit 20 mV). No separate on-resistance bench was built.
   * - 9
     - 5 uA a line cannot move the buffer's coupling capacitor within the pulse.
     - moderate
     - Boost legs of 27 to 60 uA a line during fs, with their diodes widened in proportion.
     - wake bench at every corner, err_*_mv and settle_*_mv as fs falls
   * - 10
     - The sequencer's clock toggles in power-down, and a stopped clock left bias_en and fs high.
     - serious
     - Clock to the flops through an AND with enable, enable low clears everything at once, released through a two-flop synchroniser.
     - seq bench (rows sequencer_bench and sequencer_reset): the self-checking testbench clears with the clock running, stopped high and stopped low, and the reset test starts every flop unknown, on the RTL and the synthesised netlist. pd bench at ff_hot with the clock running and the synthesised sequencer on the kit's cells (0.149 uA of the 0.514 uA).
   * - 11
     - The Mf gate returned to vss is pumped by large swings.
     - moderate
     - The Mf gate returns to vbf (0.15 V at tt).
     - blocker bench at ff_hot (``make blocker``, outside CI): the Mf gate's average moves 153 mV during a 1 us tone at -15 dBm, and the gain is back within 1 dB 0.38 us after it ends (extracted core)
   * - 12
     - The internal input node must also settle within fs.
     - moderate
     - Confirmed: with Mfs alone the node had reached only 0.48 of its 0.56 V when fs fell, and its later rise kicked the Mn gate 65 mV high. Boost legs now copy Mfs and Mf at their density during fs.
     - wake bench, settle_x_mv (under 17 mV at every corner)
   * - 13
     - CI time of 40 to 70 CPU minutes.
     - moderate
     - One wake run a corner of about 1.5 minutes; faults will be aimed at the short benches.
     - the last whole run named in the README; before the receiver, ``make signoff`` of 186a0ac took 27.6 minutes on 8 cores and 129 CPU minutes. The receiver's plan and its CPU time are R10.
   * - S1
     - The wake bench started from discharged nodes, while a real power-down leaves the Mp gate near vdd, so the slowest node was never tested.
     - serious
     - The wake and pd benches start from the solved operating point with enable low, the reference off and the clamps on, with no zeroed nodes or uic.
     - wake bench, v_gp_start and the wake_up row. Since the power-down clamps the Mp gate sits at vdd, within 1.6 mV (row wake_start_state).

Review of the first landing
---------------------------

The first landing was read again as netlists and waveforms, and rerun on its own netlists. Its findings and the two that changed the next pieces of work are below. Figures are from the whole ``make signoff`` run named in the datasheet, with the extracted core, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A 403 MHz tone at -30 dBm dropped the settled gain 0.90 dB against -50 dBm at tt, the envelope dipped 2.8 dB first and the stack output's average moved 169 mV. Two tones at -40 dBm gave IIP3 near -26 dBm. Mf carried the 200 uA peak input current at a 70 uA bias and cut off on every cycle, so the input node rectified.
     - serious
     - Mf at 124 uA and gm/Id near 11, with gf kept near 1.4 mS by a narrower device. The extra current is paid by the vbp and vbs lines of the bias generator, which now run at 7.5 uA. The headroom was worked by hand at ss_cold first.
     - Row compression_30dbm at every corner, from the compress deck that model_tones runs on the transistors: 0.47 dB at worst (tt), with the onset dip and each bias node's shift printed. Stretch row tones_iip3 from the tones deck in the same bench: -19.4 dBm at tt, -20.3 dBm at ff_cold. ``make p1db`` and ``make blocker`` outside CI.
   * - R2
     - After a wake-up at ff_hot the supply current stayed above 1 uA for microseconds after enable fell. The pd bench starts from the solved power-down state and never saw it.
     - minor
     - See R8.
     - See R8.
   * - R3
     - The bias generator drew 62 uA against its 25 uA budget, which left 7% of the power row at tt.
     - minor
     - The vbp and vbs lines went to 7.5 uA, and the freed current went to the feedback leg of R1.
     - Row power at tt, power bench with the sequencer's cells beside the chain: 0.9613 mW
   * - R4
     - The sequencer's clock gate is a plain AND, which passes a runt pulse when enable rises with the clock high. A latch-based gate would see the free-running clock in power-down, 0.5 to 0.6 uA at 24 MHz and 1.32 V in the kit's fast Liberty.
     - minor
     - The AND stays. The runt can reach only the synchroniser's first flop, so bias_en and fs rise on the first or second full clock edge after enable. The flow's constraints treat enable and rst_n as asynchronous (a false path from both).
     - seq bench: enable swept over one clock period in 10 ps steps, both clock edges and both event orders included; bias_en is allowed on the first full edge after a runt and required on the second otherwise, and no output may rise at the runt. Rows sequencer_setup and sequencer_hold from ``logic/flow.sh``.
   * - R5
     - The noise bench named core devices for its shares, which the flat, renumbered extracted core voids.
     - serious
     - The noise bench reads nets and totals only. The shares moved to the noise_shares bench, which has no row and runs with ``--schematic``.
     - noise row at every corner on the extracted core; the two benches give the same NF on the schematic (4.688 dB at tt)
   * - R6
     - A class-AB leg with an NMOS follower from vdd needs its gate near 1.25 V at ss_cold.
     - serious
     - Not tried. The leg's current was raised instead, after a hand check of Mfs's source-drain headroom at ss_cold (about 0.29 V against 0.15 to 0.2 V needed).
     - compress bench at every corner, ss_cold included (0.28 to 0.47 dB over the five corners)
   * - R7
     - A compression figure read in the first microsecond is not settled, and settled tone sweeps in every corner would fill CI.
     - serious
     - One settled tone at -30 dBm is the row, read over the last microsecond of a 10 us run with the gain of the microsecond before printed beside it (drift_db). The sweep is a make target, and the two-tone run is one stretch row at tt. The model's own large-signal bench comes with the model.
     - compress deck inside model_tones. compress_drift_db is under 0.02 dB at tt and the ff corners, but the ss corners were still moving in the last microsecond (-0.08 dB at ss_cold, -0.10 dB at ss_hot, where the gate time constants are longest). At a 2.3 us time constant the ss_hot drop could grow by about 0.2 dB more, to about 0.55 dB, inside the 1 dB row. The model's compression is fitted to the IIP3 and the P1dB (see the model records), and the stretch row model_iip3 is printed at every corner.
   * - R8
     - Power-down entry is a mode change: several microseconds above 1 uA after each burst.
     - serious
     - The core clamps the Mn gate to vss, the Mp gate, the Mfs gate and the stack output to vdd, and the input node to vss while enable is low. Clamping only the Mn gate, then the Mn and Mp gates, left 3.4 uA and 2.1 uA at tt.
     - Row power_down_entry, pd_entry bench at every corner: 0.38 uA at worst (ff_hot), limit 1 uA
   * - R9
     - Three instructions could not be carried out as written: typical sequencer power from the flow, a passive crossing kept as a row, and crossings on the core's schematic once its wire loads were gone.
     - moderate
     - The passive crossings are recorded in ``doc/crossings.md``, not kept as rows, because the corners are locked. The crossings were run on the schematic before drawing and again with the extracted core. The sequencer's power from a transistor run at tt comes with the synthesised sequencer.
     - ``make crossings``; the synthesised sequencer's supply current is in the pd bench's figure at ff_hot (0.149 uA of 0.514 uA) and in the power bench's active power at tt (0.9613 mW, 0.0051 mW of it on vddd)

Corner crossings
----------------

The shortest benches were run at five crossings outside the locked corners, on the schematic before the core was drawn and again with the extracted core (``doc/crossings.md``, ``make crossings``). No row that binds at a crossing was missed on either netlist. The findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - At fs (1.2 V, 27 C) the Mp gate sat 102 mV below vdd before enable, against the 100 mV row, on the netlist before the power-down clamps.
     - minor
     - The Mp gate clamp of R8 holds it at vdd in power-down, now within 1.6 mV at every crossing.
     - wake bench at the crossings, gp_start_drop_mv; row wake_start_state at the corners
   * - C2
     - The stack output sits at 0.949 V at ff_hot and 0.906 V at ff_cold (0.900 to 0.915 V over 30 mismatch samples), above the 0.85 V window that the mismatch row holds at tt.
     - minor
     - None. The level follows vdd less Mp's source-gate voltage, and both stack devices keep at least 0.37 V. The row binds at tt, so the case is listed in the crossings record.
     - ac bench at ff_hot and ff_cold in CI; mismatch samples at ff_cold in the crossings
   * - C3
     - Active power is 1.15 mW at ff with 1.32 V, 0 C and wcs passives.
     - minor
     - None. The specification sets the power row at tt only (0.961 mW). Listed in the crossings record.
     - wake bench at the crossings
   * - C4
     - S11 with the extracted core is worst at ss_hot under mismatch: -10.6 dB in 30 samples, against -8 dB. On the schematic it was -13.7 dB.
     - minor
     - None needed yet; it is the row with the least margin under mismatch.
     - ac bench, 30 samples at ss_hot in the crossings


Review of the receiver plan
---------------------------

The stacked I/Q mixer and its LO path were reviewed as a plan, before any circuit existed. The four faults below came with failing cases worked by hand, and the plan and the receiver's locked rows were fixed before the blocks were built. Figures are from the receiver's benches with the LNA core extracted and the other blocks from their schematics, each run named in the datasheet's receiver section.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R10
     - One receiver run of 3 us at 804 MHz needs 200,000 or more time points, and five corners with ten mismatch samples would have added two to three hours of CPU to CI.
     - serious
     - The rx bench is settled (enable high from the start, the divider given its state), so 0.15 us of settling and half an IF period of fit are enough. The mismatch samples run on iq_mixer and lo_gen alone, driven through the stack's output impedance. The receiver's decks run at reltol 1e-3 and trtol 20 with a 100 ps step limit, which at tt moves the conversion gain by 0.11 dB and S11 by 0.13 dB against the configuration's 1e-4 and 25 ps. Each receiver run prints its CPU seconds.
     - rx bench, about 1.8 CPU minutes a run, and mixer bench, about 0.8 a sample, in the signoff run of cfb94b7; rx_wake, with one receiver and no XSPICE device since R17, about 16 CPU minutes a corner in the ``.ci/run`` of 1bb3bb4 (947 s at tt, 994 s at ss_cold), so CI runs it at tt and ss_cold and ``make rx-wake-corners`` the other three. The README gives the whole run's wall time and CPU minutes.
   * - R11
     - A wake-up read against the woken receiver's own amplitude late in the run passes a receiver that takes 2.7 us (tt) or 3.3 us (ss_cold) with fs held low, and the raw magnitude of I + jQ swings by several dB every LO period.
     - serious
     - The rx_wake deck gives the woken receiver a settled reference: first a second receiver beside it, enabled from the start, and since R17 a second transient of the same receiver, enabled from its operating point. Each envelope is I and Q averaged over four LO periods with their DC removed, and the wake-up is the last time the two envelopes differ by more than 1 dB. The run lasts 3 us after enable.
     - Row rx_wake_up at tt and ss_cold (0.482 and 0.467 us in the ``.ci/run`` of 1bb3bb4), and the other corners with ``make rx-wake-corners``; ``make rx-wake-nofs`` at ss_cold with fs held low, 2.995 us, the end of its run; pytest cases with a known step under 14 mV of LO ripple and an 8 mV offset (returned within 10 ns) and with a copy that settles only to 0.8 of the reference
   * - R12
     - A master-slave divider spaces its outputs by the clock's high time, so a 45% clock gives 22.1 dB of image rejection at every corner.
     - serious
     - The lo2 port requires 50 +- 2% duty at mid-swing and at most 25 ps between the crossings of lo2_p and lo2_n (README and datasheet pin tables). The bench clocks are exactly 50%. Each pulse of lo_gen takes its edges from one clock pin, so the I pulses follow lo2_n's high time and the Q pulses lo2_p's.
     - Row rx_irr_duty48 at tt (rx bench with the clock at 48%, extracted core), 30.0 dB in the signoff run of fe766e0; a known-answer pytest case for the IRR code (g = 1.171 at zero phase error reads 22.1 dB)
   * - R13
     - With the phase error taken unsigned, a swapped Q pair reads as good quadrature, and the receiver takes the image at full gain while every row is met.
     - serious
     - The reduction takes the signed phase of Q against I, expects Q to lead by 90 degrees for a tone above the LO, and wraps the error to plus or minus 180 degrees, so a swap reads far below 0 dB.
     - pytest cases with Q leading, Q lagging, g = 1.171 at zero phase error (22.1 dB) and unequal amplitudes in both orders; planted fault ``lo_q_pair_swapped.patch``, caught by row rx_irr_duty48


CI cost and the receiver's open cases
-------------------------------------

Before the receiver's mixer and LO path are drawn, CI had to fit a machine with 2 cores, and the landed receiver was read once more as netlists and waveforms. The findings below came with failing cases. Figures are from ``signoff sim`` runs of the named benches with the LNA core extracted and the other blocks from their schematics, on the tree after 3b0d160, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R14
     - Moving the wake bench's sequencer to d_cosim leaves vddd feeding only a bridge, so the power row would lose the sequencer's switching, and a short power bench built from the cells' include would let the cells wake the chain and read it while its current still drifts.
     - serious
     - The locked power row reads a power bench: the chain enabled from its operating point by its own sources, the 403 MHz tone applied, and the sequencer's cells beside it on vddd, cleared, then through their pulse, their outputs on wire loads only. Both supplies are averaged over the last microsecond of 2 us. The wake bench runs the sequencer's RTL in d_cosim with xtrtol set, and prints its vdd power as p_vdd_mw.
     - Row power at tt, power bench: 0.9613 mW (0.9562 vdd and 0.0051 vddd). The wake bench's old figure, 0.966 mW, was read 5 to 6 us after enable, on the settling tail of R21. Old and new wake decks at tt and ss_hot: wake-up 0.4757 and 0.4729 us, 0.4770 and 0.4756 us; gain 19.170 and 19.167 dB, 17.855 and 17.856 dB; 837 and 230 CPU seconds at tt.
   * - R15
     - The estimated wires between the cells would sit only in the receiver's top level, so the LO power row and the mismatch samples would not see them.
     - serious
     - One file, ``ip/rx_wires.spice``, holds the inter-cell wire estimates (stack output 20 fF, each LO net 15 fF, each IF output 20 fF). The receiver's top level and the mixer, lo_gen and lo_gen_start benches include it, and the lo_gen bench loads lo_gen with the mixer itself through those wires. lo_gen's own 10 fF output wires and the mixer's IF wires estimated the same nets, so they moved into the file rather than being added to it.
     - With the mixer and the LO path drawn and extracted in every receiver bench (the inter-cell file stays, and the cells' own estimates went with their drawing), in the ``.ci/run`` of 6dcbec3: row rx_power_lo at tt, 0.298 mW (lo_gen bench, LO path and mixer extracted); own row lo_edges at ss_cold and ss_hot, 75.4 and 78.8 ps against 60 ps, pending; row rx_image_rejection_mismatch, mixer bench with the wires and both cells extracted, worst of 10 samples 44.6 dB. Before the drawing, on the schematics with their estimates (``.ci/run`` of 6a9be62): 0.290 mW, 64.9 and 68.2 ps, 48.6 dB.
   * - R16
     - The plan's CI table added to 201 CPU minutes, and the extracted cells would make every receiver run dearer.
     - serious
     - rx_wake runs in CI at tt and ss_cold, and at the other three corners as ``make rx-wake-corners``. The model_tones windows were compared with 30 us runs and could not move earlier (``doc/failures.md``).
     - The README's record of the last whole ``.ci/run``, of bbe244f with the mixer and LO path drawn and extracted in every receiver bench: 144 CPU minutes and 22.5 minutes on 8 cores (155 and 23.9 for 6dcbec3), within the 170 set for the drawn cells (6a9be62, before the drawing: 116 CPU minutes and 20.8 minutes, within the plan's 150)
   * - R17
     - A woken rx_wake run cut to 2.5 us would miss a late exit from the 1 dB band.
     - moderate
     - The woken transient runs to 3 us after enable. The bench holds one receiver and no XSPICE device: bias_en and fs come from sources timed from the sequencer's clock count (within 1 ps of the RTL in d_cosim at tt and ss_cold), and a second transient of the same receiver, enabled from its operating point, gives the reference.
     - Row rx_wake_up at tt and ss_cold: 0.4815 us at tt (1055 CPU seconds), 0.4666 us at ss_cold; ``make rx-wake-corners``: 0.4811 us at ss_hot, 0.4745 us at ff_cold, 0.4756 us at ff_hot; ``make rx-wake-nofs`` at ss_cold with fs held low: 2.995 us, the end of its run
   * - R18
     - The ``.ci/run`` took 204 CPU minutes and 45.8 minutes on 8 cores, and twice the CPU time on a shared machine.
     - serious
     - The changes of R14, R16 and R17; the sign-off configurations run side by side; the chain benches simulate the core's extraction with its parallel fingers merged into one instance each (27 devices instead of 137), which roughly halves every run that holds the core.
     - The README's record of the last whole ``.ci/run`` with its five costliest benches: 144 CPU minutes and 22.5 minutes on 8 cores for bbe244f with the receiver drawn (155 and 23.9 for 6dcbec3), 116 and 20.8 for 6a9be62 before it (209 and 40.8 for 1bb3bb4), so ci_cost stays off ``signoff/pending``
   * - R19
     - lo_gen takes en and enb from the vdd domain, so with vddlo 0.24 V above vdd the driver header and the latches' en-gated devices see -0.24 V of gate-source voltage.
     - minor
     - None needed. The receiver was run at ff and 70 C and at ss and 0 C with the two supplies at opposite ends of the specification's range, both ways, active and in power-down.
     - ``doc/crossings_rx.md`` (``make crossings CROSSINGS_BLOCKS=rx``): with vdd 1.08 V and vddlo 1.32 V at ff and 70 C the power-down current is 0.380 uA (138 nA of it on vddlo); active, both ways, conversion gain 31.1 to 31.9 dB and image rejection 62 to 75 dB. With the mixer and LO path drawn and extracted, ``doc/crossings_rx_drawn.md`` (sources of 6dcbec3): 0.379 uA in the same power-down case, and active, both ways, 30.8 to 31.5 dB and 56 to 67 dB.
   * - R20
     - The rx bench read image rejection over half an IF period, which differs from a whole-period reading of the same run by several dB.
     - moderate
     - Compared at tt and ss_cold on one run to 2.15 us: 61.6 against 56.2 dB at tt and 56.1 against 70.7 dB at ss_cold, half period against the whole period from 0.15 us. The rx bench now runs to 1.15 us and reads one whole period. Readings above about 50 dB move by several dB from window to window, because they rest on g within 0.3% of 1 and p under 0.4 degrees.
     - rx bench at every corner; pytest ``tests/test_rx_window.py``: a 4% a microsecond amplitude drift reads 49.7 dB over a whole period (k T / 4 pi predicts 49.9) and 48.9 dB over half of one
   * - R21
     - After a wake-up the IF envelope drifts by tenths of a dB for microseconds, and the chain's supply current swings with it.
     - moderate
     - Traced to a pole pair that the core's gate filters form with the stack (the Mp gate's 150 kOhm and 15 pF, the Mn gate's 150 kOhm and 10 pF, the Mf gate's feed from the stack output): 148 kHz with Q 2.05 at tt and 105 kHz with Q 1.98 at ss_cold, in an AC run from iref to the supply current. The gates' few mV of error when fs falls start it. Neither the bias generator nor the fs timing can remove it, and a change of the filters is a change of the drawn core, which was not made. In the receiver the woken envelope is +0.33 dB at 0.6 to 1.0 us after enable and -0.27 dB at 2.5 to 2.9 us at tt, which the LNA output (within 0.05 dB) does not show, so part of it lies in the mixer and was not traced.
     - ``make wake-tail``: the woken LNA against a chain enabled from its operating point, 8 us after enable. Within 0.1 dB from 0.476 us at tt, and from 4.94 us at ss_cold, where the tail reaches -0.14 dB at 3.75 us and is still moving at the end of the run. The datasheet gives both.


Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project, with the check that must fail on it. The first four were caught in the ``make signoff`` run of 186a0ac, and all five in ``signoff run signoff/micwake.toml`` on fe766e0 (``rp_landing_via.patch`` in the run of ``signoff/lna_core.toml`` beside it). There ``lo_q_pair_swapped.patch`` read -30.0 dB of image rejection at 48% duty (row rx_irr_duty48). Tried by hand on a patched copy, the rx bench at tt read -60.4 dB at 50% duty, with the conversion gain unchanged (31.7 dB).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Patch
     - Slip
     - Covering check
   * - ``rp_landing_via.patch``
     - The Via2 that lands Rp (the Mp gate resistor) on the drain bar is left out of the core's layout, so Rp hangs open at the stack output.
     - lvs in ``signoff/lna_core.toml``
   * - ``buffer_gate_wrong_line.patch``
     - The buffer's gate resistor returns to the vbs line instead of vbb, so the follower starves.
     - row gain (ac bench, transistors)
   * - ``vbn_diode_fingers.patch``
     - The vbn diode is given the four fingers of the boost device below it, so Mn runs at a quarter of its density and the stack current falls (gain 11.5 dB at ss_hot).
     - row gain on the transistors, and the own row model_gain_min on the model fitted to them (11.5 dB at ss_hot), as two named entries. The model still tracks the faulty circuit within 0.14 dB, which is what shows that it follows the circuit.
   * - ``seq_fs_count_off_by_one.patch``
     - fs ends on count FS_CYCLES instead of FS_CYCLES - 1, so the pulse lasts 11 periods.
     - row sequencer_bench (the self-checking testbench), with the sequencer synthesised again from the patched RTL
   * - ``lo_q_pair_swapped.patch``
     - The receiver's top level wires lo_qn to the mixer's lo_qp pin and lo_qp to its lo_qn pin, so Q lags I and the image is taken instead of the wanted channel, with the conversion gain unchanged.
     - row rx_irr_duty48 (rx bench at tt with the clock at 48%), the cheapest image-rejection row

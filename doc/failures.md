# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures are from the transistor schematics at tt unless a corner is named. Those of the first three entries come from design runs of the core and buffer with ideal-current bias replicas, made before the bias generator existed; the rest come from the project's own benches.

## Stack current 30% high through the vbn mirror
The first core ran Mn at 586 uA at tt with a diode at Mn's exact current density, against 450 uA planned, and 743 uA at ff_hot. Mn's drain sits at the stack output (0.71 V at tt, 0.87 V at ff_hot) and the diode's at 0.47 V, and at l = 0.13 um drain-induced barrier lowering and channel-length modulation raise the current by about 1.25% for each 10 mV of drain voltage. The vbn diode now runs at 0.8 of Mn's density, which gives about 500 uA in the stack at tt. The corner spread remains (ss_hot is 14% below tt), and it costs noise figure at ss_hot.

## First cut over the power limit
With the plan's branch currents and the high stack current above, the chain drew 1.11 mW at tt. The follower was also over-designed: Rin was 33 Ohm, because the stack gain is higher than the plan assumed. Mf now runs at 70 uA (S11 -29 dB at tt) and the buffer's sink at 83 uA, and the chain draws 0.929 mW at tt.

## Rollett K below 1 above 700 MHz
K of the core fell to 0.57 at 3 GHz (ff_hot). The Cgd of Mn and Mp and the Cgs of Mf make about 0.2 pF of feedback from the stack output to the input node, and the stack output has little real conductance at GHz. Two fixes were tried and dropped. RC dampers at the input node and the stack output (100 Ohm with 1 pF, 330 Ohm with 0.15 pF) reached K = 1.05 but cost 0.55 dB of NF and 2.3 dB of gain at ss_hot. A 2 kOhm feedback resistor gave 6.4 dB NF at ss_hot. The fix is a 100 Ohm rppd in series with the core's output port, where the buffer's gate is only a few tens of fF. K is now 1.35 or more, for 0.08 dB of NF.

## Input node still rising when fs fell
At tt the input node had reached 0.48 V of its 0.56 V when fs fell. It carries about 30 pC at wake-up (25 pF pin capacitor, and the far plates of the gate capacitors, one of which falls from near vdd), and Mfs alone gives 69 uA. After fs fell, its rise lifted the Mn gate 65 mV through the 10 pF coupling capacitor, which then settled through 150 kOhm for more than 5 us, with the supply current at 1.23 mA in the meantime. Boost legs copying Mfs and Mf twice, at their density, now run during fs only, so the node sits at its final level when fs falls (within 17 mV at every corner).

## Weak fast-settle switches at ss_cold
With 5 um halves, the Mn gate was 23 mV from vbn and the Mp gate 78 mV from the stack output as fs fell at ss_cold, where both halves of each gate run near threshold. Both transmission gates now have 15 um halves, and the errors are under 3 mV.

## Bias line dip read as a gate error
The first wake bench compared each gate with its line at the moment fs fell, and read vbn 160 mV low. The line dips for a few ns as the boost legs switch off. The bench now reads the lines 5 ns before fs falls, and compares each gate with its own final level at the fall.

## Wake bench measures found nothing
The first wake bench took its thresholds from v(vdd), which its save list left out, so every measure failed and signoff voided the run. Its fs-held-low variant was voided too, because measures that never find an fs edge leave follow-on errors. v(vdd) is now saved, and the variant has its own control block without the fs measures.

## Co-simulation rerun loses its ports
Running the sequencer's transient a second time in one deck (alterparam, reset, tran) left the d_cosim instance with no ports ("mismatched XSPICE/co-simulator input counts: 3/0"), and a second instance refused to reuse the compiled model. Every bench now runs one transient with one sequencer instance.

## Sequencer unknown from time zero in Icarus
With the clock gate and clear written as continuous assignments, every flop stayed unknown when enable was low from power-up, because the clear's first value was set before the flops waited on it. The gate and clear are now in an always_comb block, which runs once at time zero.

## Bias generator over its current budget
The bias generator drew 62 uA settled, against 25 uA in the plan. One 5 um finger a line at each device's density already takes 10 to 15 uA, and narrower fingers break the mirror ratio (1 um fingers gave Mn 828 uA, and a 2.5 um vbn diode at half the line current raised the stack current by 20%). The vbp and vbs lines now run at 7.5 uA with 2.72 to 3 um fingers at l = 1 um, where the narrow-finger error is small, and the generator draws 49 uA. The vbn line keeps its 5 um finger at l = 0.13 um.

## Feedback follower cut off at -30 dBm
With a 403 MHz tone at -30 dBm of available power, the gain fell 0.90 dB at tt against the -50 dBm gain once settled, and the envelope dipped 2.8 dB in the first microseconds while the stack output's average moved 169 mV (compress bench, schematic). The matched input's current, 200 uA peak, flows through the follower Mf, which ran at 70 uA with gm/Id near 22, so Mf cut off on every cycle and the input node rectified by 86 mV. The self-biased gates then took microseconds to re-centre the stack.

Attempt 1 raised the leg to 124 uA and narrowed Mf from 80 um to 12 um, so that gf stays near 1.4 mS at gm/Id near 11. The headroom was worked by hand at ss_cold first. Mf's source-gate voltage grows by about 0.15 V, so the input node rises to near 0.79 V above the 0.15 V vbf line, and Mfs keeps about 0.29 V of source-drain voltage at 1.08 V against a saturation voltage of 0.15 to 0.2 V at l = 1 um. A class-AB leg with an NMOS follower from vdd was not tried, because its gate would need near 1.25 V at ss_cold. The extra 55 uA is paid mostly by the vbp and vbs lines of the bias generator, which now run at 7.5 uA instead of 13.75 uA. Their diodes have narrower fingers, and the NMOS vbs diode is drawn 3 um wide instead of 2.72 um, because a 2.72 um finger put Mbs at 94 uA instead of 83 uA. The boost legs now copy Mfs and Mf once. At tt the gain drop is 0.48 dB, the dip 1.10 dB and the stack's excursion 96 mV (compress bench, schematic), and the chain draws 0.957 mW at its operating point (ac bench, schematic).

## Slow power-down entry
After a wake-up, the chain drew 3.4 uA at tt and 3.9 uA at ff_hot from 1.0 to 1.2 us after enable fell (pd_entry bench, schematic), against 1 uA. The pd bench never saw it, because it starts from the solved power-down state. A clamp on the Mn gate alone was not enough. Mp stayed on, because its gate keeps the charge of its 15 pF coupling capacitor and returns to vdd only through xrp, which carries Mp's own current. With a clamp on the Mp gate as well, the current fell only to 2.1 uA at tt. The input node then discharged through Mf alone, slowly, and every volt a microsecond it fell drew 15 uA from vdd through the Mp gate's capacitor and clamp. With the input node clamped too, 0.51 uA remained at tt but 0.80 uA at ss_cold, where the Mfs gate still rose through its 150 kOhm filter and xrp kept charging the stack output from the clamped Mp gate. The core now clamps the Mn gate, the Mp gate, the input node, the Mfs gate and the stack output in power-down. The current 1 us after enable falls is 0.38 uA at worst (ff_hot), and 0.03 to 0.2 uA at the other corners (whole signoff run with the extracted core).

## Mp gate error grew with the clamps
After the Mp gate and input node clamps were added, the Mp gate stood 15.9 mV off the stack output just before fs fell at ss_cold (wake bench, schematic), against the 20 mV row, where it had been 7 mV. The cause was not traced further. The switch still carries the gate capacitor's current from the stack output then, and a wider switch shows it: the gate reached the same level, and the output moved less. The Mp gate switch now has 20 um halves instead of 15 um, and the error is 9.8 mV at ss_cold.

## P1dB sweep run never started
The first P1dB deck wrote its run length as an expression in braces on the tran line of its control block, which ngspice does not evaluate there, so the transient was refused ("unknown parameter on .tran") and the run gave no figures. The length is now written out (70 us, seven levels of 10 us), with a comment that it follows the hold parameter.

## Checked and sound: rhigh thermal noise
A plain .noise deck with one rhigh resistor (w = 0.5 um, l = 46 um, 149.3 kOhm at tt) gave 49.74 nV/sqrt(Hz), against 49.75 nV/sqrt(Hz) for 4kTR at 27 C. The kit's r3_cmc resistors make thermal noise as expected.

## Sequencer cells stopped ngspice on the clock node
The first deck of the synthesised sequencer on the kit's cells (tests/cases/seq_cells.sp) stopped with "Timestep too small" on the clk node, at tt with a 0.5 ns step limit and at ff_hot with 1 ns. The 50 Ohm clock and enable sources saw only the gate capacitance of the AND cells, a time constant far below any step the run could take. Each of the sequencer's pins now carries 20 fF of estimated wire (the kit's cparasitic), in that deck and in benches/sequencer_cells.inc.

## Wake bench four times slower with the sequencer on transistors
With the synthesised sequencer on the kit's cells in place of the RTL in d_cosim, the wake bench took 10.7 minutes at tt instead of about 3 (signoff sim, one thread). The 27 cells add about 300 transistors that switch on every clock edge. The bench keeps the cells, because its run at tt gives the active power with the sequencer's supply current in it, and its time limit was raised to 30 minutes.

## Model compression fitted to the wrong pair of figures
The first compression fit of the model met the transistors' IIP3 at tt (-19.39 dBm) and came as close to their settled drop at -30 dBm as the family x (1 + b x^2)^(-k) allows. That drop needs a small k, which makes the model compress early and softly, and its P1dB came out at -22.4 dBm against -27.3 dBm on the transistors (make model-compress, extracted core). The transistors' third-order products at -40 dBm are stronger than their compression alone would give, so the family cannot meet both the drop and the IIP3. The fit now meets the IIP3 and the P1dB, which model_tones estimates from the -30 dBm drop by taking the drop to grow in proportion to the input power (-26.85 dBm at tt, against -27.3 dBm from the full sweep). The model's drop at -30 dBm is then 0.62 dB against 0.47 dB (model_tones at tt).

## Model bench voided by the gain fault
With the planted vbn diode fault, the model bench stopped with an error at ss_hot instead of printing a low gain, because its short transistor wake run (1.9 us) was not settled, so the fault counted as not caught. The small-signal figures need no envelope. The bench now prints wake_settled = 0 in that case, leaves the envelope unfitted and goes on, and the fault shows as a model gain of 11.5 dB at ss_hot against the 13 dB own row.

## Model tones lost amplitude at the transistor step
At the transistor benches' 0.1 ns step, Gear integration of the model's ideal reactive states lost about 0.25 dB of input amplitude in transient against AC. The model's tone runs take 20 ps steps. The wake runs keep 0.1 ns, because they read a ratio against the settled level.

## IIP3 below -20 dBm at ff_cold
With the tones deck run at every corner inside model_tones, the transistor chain's IIP3 is -20.32 dBm at ff_cold against the -20 dBm stretch figure, and the model, fitted to it, gives -20.32 dBm too (make signoff on 186a0ac, extracted core). The other corners give, transistors and model: tt -19.39 and -19.38 dBm, ss_hot -18.23 and -18.22 dBm, ss_cold -19.45 and -19.44 dBm, ff_hot -19.03 and -19.02 dBm. At ff_cold the two third-order products differ by 1.8 dB (-38.5 dBc at 401 MHz, -40.3 dBc at 404 MHz, read again from the same run by meas.tones), so the lower side alone gives -20.77 dBm and the upper -19.87 dBm. The cause was not traced, and no repair was tried. signoff prints both as missed stretch rows. A stretch row gates nothing, so signoff refuses it a line in signoff/pending ("nothing fails under the pending row"), and the misses are written in the datasheet instead.

## Flow stopped under make test
In the first CI run with the flow bench, ORFS stopped on "No rule to make target 2_1_floorplan.sdc", while the same flow passed from `make signoff` and `make flow`. `make test` runs pytest and the sign-off runs with -j2, and the parent's job server reached ORFS through MAKEFLAGS, so its stages ran in parallel and raced. A two-target makefile run with -j2 repeats it. logic/flow.sh now clears MAKEFLAGS, MFLAGS and MAKELEVEL for ORFS.

## Receiver

The entries below were met while building the receiver, micwake_rx. Their figures come from the block benches (lo_gen, iq_mixer_block) on the schematic and from the rx, mixer and wake benches with the extracted core, at tt unless a corner is named.

## LO path first cut too slow and too hungry
The first lo_gen had clocked-inverter latches, a separate gate for the 804 MHz clock and NAND3 gates for the 25% phases. It drew 288 uA at tt against the 250 uA budget and gave 77 and 97 ps edges at ss_cold. The clock lines alone took 63 uA, and each latch node carried four gate inputs, so its edges took 300 to 430 ps. Each latch's input gate is now a NAND of its clock pin, its data and en, which is low for exactly one 25% slot, so those four gates drive the switch drivers directly and the separate phase gating and clock distribution are gone. Both sides of each latch carry the same load (a tied third input opposite the en input), which also removed a 625/619 ps alternation of the quarter spacings that the one-sided reset devices had caused.

## Divider stopped at ss_cold with 0.5 um latch gates
With 0.5 um devices in the latch NAND gates, the divider at ss_cold stopped dividing and put out a pulse every 2xLO period, while the widths and spacings the bench printed still looked right and the current rose to 347 uA. The latch gates are now 1 um (0.7 um was the smallest that worked), and the lo_gen bench prints the LO period as a check that the divider divides.

## LO drivers leaked in power-down
At ff_hot lo_gen drew 130 nA in power-down, 100 nA of it in the driver PMOS with their gates at vddlo. The drivers now take their supply through a header PMOS that turns off with enb, backed by a 4 pF decoupling capacitor, and the block draws 26 nA at ff_hot with the clock running (lo_gen bench).

## LO power at the limit
With drivers sized for a 30 um switch, the LO path drew 0.293 mW at tt in the receiver against the 0.3 mW row (rx bench at reltol 1e-4). The mixer's switches ended at 20 um, so the drivers were cut to 9 um PMOS and 4 um NMOS. The block now draws 229 uA at tt (0.275 mW), with edges of 57 ps at ss_cold and 60 ps at ss_hot into the 20 um switch (lo_gen bench).

## Mixer branch current low
Mg at 35 um drew 128 uA at tt instead of the 140 to 150 uA planned. Its drain sits near 0.63 V against Mn's 0.75 V, so drain-induced barrier lowering helps it less than it helps Mn at the same density. Mg is now 40 um and draws 144 uA.

## Mixer start-up kick
With every LO phase low at the operating point, the switch node jumped 0.6 V at the first pulse and kicked the Mg gate by several mV through Cgd, and the gate recovers through 150 kOhm and 1.5 pF in 230 ns, so the branch current still read 1% high 0.3 us in. The receiver's settled benches now start with lo2_n high and the divider in the state that selects lo_ip, so Mg's drain starts at its running level.

## Mixer fast-settle gate too small
With 4 um halves, the Mg gate trailed vbn by 2 mV when fs fell at ss_cold, because the stack output still moved in the last 70 ns of fs and pulled the gate through the coupling capacitor. The halves are now 8 um, and the error is 0.14 mV.

## Shortened wake run read an unsettled chain
To cut the wake bench's CPU time, enable was moved to 0.5 us and the run cut to 4.5 us. At tt the power row then read 0.936 mW instead of 0.966 mW and the gain 19.05 dB instead of 19.17 dB. The chain's supply current swings slowly after fs ends, from 804 uA at 0.5 us after enable down to 773 uA at 3 us and back to 803 uA at 5.5 us (wake bench, tt), so a reading 3 to 4 us after enable is not settled. The run keeps its 7 us. The swing itself is within the power row at tt; its cause was not traced.

## Receiver benches too slow at the configuration's tolerance
The first rx run, 0.8 us with the 804 MHz clock, took 11 CPU minutes at tt. The extracted core alone holds 137 of the receiver's 256 transistors (its fingers come out as separate devices), and the LO's edges made ngspice take about 140 time points per 2xLO period at reltol 1e-4. The receiver's decks now run at reltol 1e-3 with trtol 20, which takes 40% of the points, and settle for 0.15 us instead of 0.3 us. Against the same deck at 1e-4 (tt), conversion gain, S11 and the 48% duty image rejection agree within 0.03 dB, and the LO power reads 2% low (0.287 against 0.293 mW), which the datasheet states beside the row.

## Receiver wake-up record timed out
The first `make rx-wake-nofs` run at ss_cold, with the receiver decks' first 25 ps step limit, had not finished after the bench's 60 minutes, and gave no figure. The decks now take a 100 ps limit, and the fs-held-low bench has 120 minutes.

## Sequencer apart from the wake chain saved nothing
To pay for the receiver, the wake bench was split: the chain with the sequencer's RTL in d_cosim (3.7 CPU minutes at tt), and the sequencer's cells alone on the same clock and enable for their share of the power (at tt the power row read 0.9663 mW against 0.9661 mW with the cells in the chain). With a 1 ns step limit the cells' run stopped at ff_cold on a too small timestep inside the enable AND cell. With the 0.1 ns limit that the cells had inside the chain it ran for more than 10 minutes a corner and overran the 600 s that the split bench allowed it, so the split cost as much as the chain with the cells in it. The wake bench is back as it was, and the CI time that it was meant to save is not saved.

## Receiver wake-up run longer than planned
One rx_wake run at tt, two receivers for 3 us with the extracted core in each, took more than 50 CPU minutes against the half hour estimated from the rx bench, and its first run in CI stopped unfinished at the bench's 60 minute limit. The cause is in ngspice: in a circuit that holds XSPICE devices (here the sequencer's bridges and d_cosim) it lowers trtol to 1, and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"), so the deck's trtol of 20 was never in force. Cut to 0.65 us, the deck took 729 CPU seconds at tt, and 299 with the reference receiver left out, against about 106 for the rx bench's one receiver, which holds no XSPICE device, in the signoff run of cfb94b7. The deck now sets ngspice's xtrtol to 20, the rx bench's trtol, and the whole run took 1148 CPU seconds at tt with a wake-up of 0.481 us (signoff sim of the rx_wake bench of d0c0a11).

Tried on the 0.65 us deck and not kept: KLU (711 s), reltol 3e-3 with trtol 40 and a 200 ps limit (532 s, but looser than the rx bench), and a 400 ps step limit (732 s, because the LO's edges already set the step). One receiver run twice in one deck, woken and then held enabled from its operating point as the reference, took 653 CPU seconds in all at tt and read 0.481 us, but Icarus cannot be started a second time in one ngspice session ("This VVP simulation has already run and can not be reused"): d_cosim then warns of mismatched port counts, signoff takes the warning as a failed run, and at ss_cold the second run stalled. The deck keeps its two receivers side by side.

## Wake bench cost
The wake bench takes about 12 CPU minutes a corner (7 us with the sequencer on the kit's cells, a 0.1 ns step limit and reltol 1e-4), a third of CI. KLU saved nothing (800 s at tt on a loaded machine, against about 726 s for the same bench in the signoff run of cfb94b7 beside it). A 0.2 ns limit took 520 s, but read the chain's gain 0.52 dB low (18.65 dB against 19.17 dB at tt), because Gear damps a 403 MHz tone taken 12 times a period. The bench keeps its step.

## Divider stuck at 2xLO after a start at the slow corners
The rx_wake runs at the four other corners, made outside CI, gave no IF at all from the woken receiver at ss_cold and ss_hot, while the settled reference beside it was normal. The divider had started in a state with both slave outputs high: msn and mrn then pulse together, set m and mb both high and release them together, and the symmetric master latch, with 1 um devices at 1.08 V and 0 C, sits near its balance point for the whole next half period. Its outputs open both slave phase gates, which sets both slave outputs high again. The divider runs at 2xLO with all four switch pulses together, so I and Q carry no tone. The settled benches cannot show this, because they give the divider its state at t = 0. The rx_wake record with fs held low at ss_cold, 3 us after enable still 48 dB below the reference, was this fault and not a slow wake-up.

A new bench, lo_gen_start, enables eight copies of the switch drivers and LO path from power-down an eighth of a 2xLO period apart. On the symmetric latches one copy of the eight stayed at 2xLO at ss_cold and at ss_hot, and none at tt, ff_cold and ff_hot. Each latch now has a strong side: the two pull-down devices that are not on the set input are 2 um on the m side and on the sb side, against 1 um elsewhere, while the devices on the set inputs stay 1 um on both sides so that the phase gates carry equal loads. A release from both high then resolves to m low and to sb low within the pulse, and all eight copies start at all five corners, which the row lo_gen_start holds. The LO path's power at tt rose from 0.275 to 0.280 mW (lo_gen bench). A first try with every pull-down device of both strong sides and the set-input devices at 2 um also started at every corner but drew 0.287 mW.

## Sequencer's gated fs on an analog node of the same name
In `benches/sequencer.inc` the digital output of the fs gate and the analog pin that the macro's fs_d takes had the same name, fs_d. ngspice took the two as one node and the analog fs_d sat at 3.28 V while fs was high, against the bridge's 1.2 V. In a plain deck of the sequencer alone at 1.08 V the pulse kept its timing (rising at 0.177 us before and after the change), but the switch drivers' input saw a level far above the supply. The digital net is now fs_gate_d, and the same deck shows fs_d at vddd. The benches that use this file are rx_wake, rx_wake_nofs, wake_nofs and the model bench's short wake run. The `make wake-nofs` and model records of 186a0ac were made before the change and were not run again.

## Receiver image rejection read over half an IF period
The rx bench read image rejection over half an IF period (0.15 to 0.65 us). Run to 2.15 us and read over other windows, the same runs gave at tt 61.6 dB over the half period, 56.2 dB over 0.15 to 1.15 us and 57.2 dB over 1.15 to 2.15 us, and at ss_cold 56.1, 70.7 and 53.5 dB (rx deck run to 2.15 us with signoff sim, extracted core, inter-cell wires in, on the tree after 3b0d160). Conversion gain moved by 0.05 dB at most. Above about 50 dB the figure rests on an amplitude ratio within 0.3% of 1 and a phase error under 0.4 degrees, which the 1e-3 tolerance of the receiver decks and any slow drift across the window move from window to window. Half a period fits such a drift less well than a whole one (a linear amplitude drift of 4% a microsecond reads 48.9 dB over half a period and 49.7 dB over a whole one, tests/test_rx_window.py). The half-period and whole-period readings differ by more than 1 dB at both corners, so the rx bench now runs to 1.15 us and reads one whole period from 0.15 us. Figures above 50 dB stay uncertain by several dB, and the drawn receiver's 40 dB target is where the reading must be trusted.

## Model tones windows could not start earlier
To cut model_tones, its compress and tones decks were run to 30 us at tt and ss_hot (signoff sim, extracted core) and read with windows ending earlier. Against the windows ending at 30 us, the settled gain drop at -30 dBm read 0.470 dB at 10 us (today's window) against 0.398 dB at tt, and 0.328 against 0.298 dB at ss_hot. Windows ending at 6 to 8 us were 0.11 to 0.14 dB off at either corner. The two-tone IIP3 read -19.39 dBm at 9 us against -19.45 dBm at tt, and a window ending at 7 us was 0.10 dB off at ss_hot. Every figure swings with the chain's slow settling tail (see the next entry), whose period is about 7 us, so no earlier window holds every figure within 0.05 dB at both corners, and the windows stay as they were. The compression row (at most 1 dB) reads 0.47 dB at tt where the settled chain gives 0.40 dB, so the row errs on the safe side.

## Supply current swing after a wake-up
The slow swing of the chain's supply current after fs (804 uA falling to 773 uA near 3 us after enable at tt, and back) is a lightly damped pole pair that the core's own gate filters form with the stack: the Mp gate's 150 kOhm and 15 pF from the stack output, the Mn gate's 150 kOhm and 10 pF coupled to the input node, and the Mf gate fed from the stack output through 1.5 pF. An AC run from iref to the supply current (schematic) peaks at 148 kHz with Q 2.05 and a decay time constant of 4.4 us at tt, and at 105 kHz with Q 1.98 and 6.0 us at ss_cold. Halving any one of the three resistors moves the peak, and halving the Mp gate's lowers Q to 1.3. In a woken chain the few mV that each gate carries when fs falls start the ring (Mn gate -3.35 mV and 28 uA of stack current 3 us after enable at tt). The bias generator sets only the low-impedance ends of these filters and fs only the starting error, so neither can remove the ring, and a change of the filters is a change to the drawn core, which was not made. At the LNA output the ring stays within 0.1 dB from 0.476 us after enable at tt, but at ss_cold it reaches -0.14 dB at 3.75 us and stays within 0.1 dB only from 4.94 us, still 0.05 dB off and rising at the end of the 8 us run (`make wake-tail`). The 1 dB wake-up row does not see it.

## Charge meter read the sequencer cells' current high
In a deck of the sequencer's cells alone, a charge meter on vddd (a current-controlled current source into a capacitor) read 4.368 uA at a 0.1 ns step limit and 4.274 uA at 20 ps, where `meas avg` over the same ten clock periods read 4.2458 and 4.2453 uA. The meter follows the step on the cells' fast edges, so the power bench takes both supplies from `meas avg`. The difference is 0.15 uW against the 1 mW row.

## Wake bench gate error follows the tone's phase
With the sequencer moved from its cells to d_cosim, the wake bench's Mp gate error went from 3.43 to 1.41 mV at tt and from 4.29 to 1.73 mV at ss_hot (signoff sim of both decks), and the row's worst figure from 9.56 to 13.47 mV at ss_cold (the signoff runs of fe766e0 and of the `.ci/run` of 1bb3bb4), while the wake-up time moved by 2.9 ns and 1.4 ns and the gain by 0.003 dB. fs now falls 0.41 ns earlier. The stack output and vbb carry the 403 MHz tone and are read at one instant 5 ns before fs falls, so the reading takes a different point of the tone. The row's limit of 20 mV is far above either figure, and the measure was left as it is.

## Receiver wake-up bench too dear for two CI corners
The rx_wake bench held two receivers side by side for 3.15 us, the woken one driven by the sequencer's RTL in d_cosim, and took 16 to 22 CPU minutes at tt, so CI ran the rx_wake_up row at tt only. Icarus cannot start twice in one ngspice session, which had ruled out a second run of the same receiver as its own reference. The bench now has one receiver and no XSPICE device. bias_en and fs come from PWL sources timed from the sequencer's clock count (the second gated clock edge after enable, fs low 10 periods later, through 2 kOhm with 100 ps edges), which agree with the sequencer in d_cosim within 1 ps at tt and ss_cold. After the woken run the deck alters the two sources to hold the receiver enabled and runs 1.5 us from the operating point, and the envelope from 0.5 us on is the reference (0.03 dB from the reading of a 3 us run at ss_cold). The sources are altered rather than the deck reparsed with reset, because reset also clears the analysis time that rusage reports. A run takes 13 to 18 CPU minutes on a shared machine, and the wake-up reads within 2 ns of the two-receiver deck at all five corners (signoff sim of each corner, extracted core).

One intermediate sizing of the LO path's phase gates, tried while its drivers were mended for the inter-cell wires, left the woken receiver with no IF at all at ss_hot (-60.5 dB against its reference, and no LO ripple on I and Q, the signature of the divider stuck at 2xLO), while lo_gen_start had not yet been run on it. That sizing was dropped, and the LO path as it now stands wakes at every corner.

## LO edges past 60 ps with the mixer on the LO path
Loaded by the mixer through the shared 15 fF LO wires, lo_gen gives 64.9 ps at ss_cold and 68.2 ps at ss_hot, against 57 and 60 ps into a bare switch, and draws 0.290 mW at tt (lo_gen bench, schematic). The rise is set by the phase gate's pull-down of msn, which the drivers' Miller charge and the clock edge coupled through the clock devices hold up. A wider clock NMOS is slower and costs about 2 uW per um, and a wider driver trades about 0.3 ps per uW against the 0.3 mW budget. Three sizings were recorded: drivers of 10.5 and 4.5 um with wider phase-gate devices, a 48 um header and 8 pF on the driver rail (60.7 and 64.1 ps, 0.2986 mW); the same with a 6 um clock NMOS, a 5 um data device and a 96 um en device (57.0 and 59.7 ps, 0.2997 mW, but one of eight lo_gen_start copies stayed at 2xLO at ss_cold and power-down rose to 0.56 uA at ff_hot); and that with the header back at 24 um (58.1 and 61.1 ps, one copy stuck at ss_hot). The block keeps its earlier sizes, and the edge row stands open until a different driver stage is tried.

## Divider start moved by the driver header's load
A 48 um header on enb, or a header driven by a local inverter on en, shifted en against the clock enough that one of the eight lo_gen_start copies stayed at 2xLO, at ss_cold or at ss_hot. The start depends this closely on en's timing, so any change on en, enb or the latches must rerun lo_gen_start at both slow corners.

## Estimated LO wire counted twice
lo_gen's own 10 fF output wires and the 15 fF inter-cell LO wires were estimates of the same nets. With both, the LO path drew 0.314 mW and gave 78.5 ps at ss_cold. The LO wires, and the mixer's 20 fF IF wires, now live only in `ip/rx_wires.spice`, which the receiver, the lo_gen bench, the lo_gen_start bench and the mixer bench include.

## Power-down entry bench kept its sequencer cells
The pd_entry row counts both supplies after enable falls with the clock running, so the sequencer cells' leakage and gated-clock current are part of its figure. A variant with the chain woken by the RTL in d_cosim and the cells beside it on vddd, driving wire loads only, read 0.06945 uA against 0.06958 uA at tt and took 125 CPU seconds against 130 (signoff sim of both decks on a loaded machine), so it saved nothing and would have dropped the cells' drive of the chain's en_d and fs_d. The bench keeps the cells driving the chain.

## Extracted core simulated finger by finger
Magic writes every drawn finger of the core as its own transistor, so the extracted core held 137 PSP instances (56 for Mp, 24 for Mn) against 27 distinct devices, and the chain's netlist had 746 equations. Evaluating the devices took 92% of a transient's time (tones deck, 1 us at tt, `option acct`: 10,008 time points set by the 0.1 ns step limit, 22.6 s of 24.7 s in the device load). Fingers with the same gate, bulk, source and drain nets, model, w and l are one device, so `layout/merge_fingers.py` (`make pex`) merges them into one instance with m, keeps each net's junction area and perimeter, and copies every wire capacitor as it is. micwake's configuration names that netlist as the core's `extracted` netlist, which signoff matches against the schematic before each run, while the lna_core configuration still simulates Magic's netlist as it is. On the same deck the merged core took 11.4 s against 24.5 s, its operating point agreed within 0.02 uA of 798 uA, and its output within 2 nV over 0.3 us of the two tones. The rx bench at tt took 124 CPU seconds against 203 with every figure the same to four digits, and the wake bench at tt 100 CPU seconds against 320 in the `.ci/run` of ef4158a, with the same wake-up time and gain within 0.0001 dB (signoff sim of both, on an otherwise idle machine). The kit's MOS scales its mismatch with sqrt(m w l), so a merged device draws the same spread as its fingers together; the 30 gain samples at tt spread by 0.21 dB against 0.17 dB before, each a different set of draws.

## Split mixer loads read 1.8% high
Drawn as two 7.5 um rppd units in series, each IF load read 3993.8 Ohm at tt against 3923.8 Ohm for one 15 um unit (an op deck of the kit's rppd, signoff sim), because the second unit adds its two contacts of about 35 Ohm each. The units are now 7.365 um long, and a pair reads 3924.4 Ohm at tt, 4288.6 Ohm at ss_cold and 3567.7 Ohm at ff_hot, within 0.12% of one 15 um unit.

## First mixer layout with a Via4 on a track end
The first DRC run of iq_mixer found one V4.c1 error at (87.05, 3.5). The channel's vdd track ended 0.3 um past the centre of the strap from the capacitor sheet, which left the outer of its two Via4 cuts on the track's end. The track now reaches past the outer cut.

## LO path quadrature missed on unequal phase wires
The first drawing of lo_gen gave 2.45 ps of quadrature error at tt (lo_gen bench, extracted). Its phase nets carried 33.6 to 36.6 fF of wire, because the latch devices on mrn and srn sat 10 um further along their rows than those on msn and ssn, and the narrower slave row had longer stubs. The set-input devices were put side by side with matched tracks, both latch rows given one offset and the phase spines padded to one length. The nets then carried 20.3 to 21.0 fF, and the error was 0.67 ps at tt and 1.70 ps at ss_cold, within the 2 ps row of the lo_gen configuration.

## Drawn LO path far above its wire estimates
The first lo_gen drawing that passed DRC, LVS and its quadrature row drew each row of devices above its own channel of Metal4 tracks and carried the nets between rows on vertical spines. Each phase node then held about 21 fF of wire and each latch node 20 to 26 fF, against the 5 fF that the schematic had estimated. Extracted, the LO path drew 0.369 mW at tt against the 0.3 mW row (0.266 mW on the schematic without estimates), its edges reached 75 and 79 ps at ss_cold and ss_hot, and all eight lo_gen_start copies stayed at 2xLO at both slow corners (signoff sim with lo_gen extracted). Schematic runs at ss_cold with loads added showed the start failure comes from the latch nodes: 20 fF on each latch node alone stuck eight of eight copies, 20 fF on each phase node alone none, and 10 fF on the latch nodes with 20 fF on the phase nodes one. The latch skew was set for 5 fF, so a start from both outputs high no longer resolves within a pulse. The drawing was not given to the receiver.

## Drawn mixer's input node lost receiver gain
The first drawing of the I/Q mixer cost the receiver 0.56 dB of conversion gain at tt against the mixer's schematic (31.04 against 31.60 dB, rx bench, the schematic without its estimated wires) and 0.59 dB at ss_hot against the schematic run of 6a9be62. Runs of the rx bench with single capacitances deleted from the extracted netlist traced it: deleting the 24 fF on the Mg gate net g gave back 0.32 dB, the 10.8 fF from the input a to the substrate (the bottom plate of the coupling capacitor Cg) 0.11 dB, and the switch node, the LO nets and the quad's dummies under 0.04 dB each. Behind the 1.5 pF of Cg, g and a are one node at 403 MHz, so every fF on either loads the stack output, about 0.015 dB a fF. Cg sat at the far right of the cell, and g ran from it to Mg as a Metal4 track of the bottom channel over 80 um, beside vbn for 30 um.

Three recorded attempts moved Cg under Mg, below the channel, with its top plate rising on TopMetal1 to a 29 um Metal5 line that collects Mg's gate, the gate switches and Rg, put pin a on the bottom edge at Cg, turned Rg into the Mg row, and took g to the inner strips of the fast-settle switches. The two nets went from 33.0 to 29.1, 27.4 and 26.7 fF of load, about 16 fF of it Cg's own plates, and the receiver from 31.04 to 31.10, 31.16 and 31.17 dB at tt (28.90 to 28.97, 29.03 and 29.03 dB at ss_hot). On one tree the final drawing is 0.45 dB (tt) and 0.52 dB (ss_hot) below the schematic, so ss_hot stays 0.02 dB outside the 0.5 dB aimed at. The cell grew from 129.6 x 177.1 um to 129.6 x 212.7 um. With the LO path drawn and extracted as well, the receiver is 0.47 dB (tt) and 0.55 dB (ss_hot) below the schematics of both cells (31.14 against 31.61 dB and 29.00 against 29.55 dB, the `.ci/run` of 6dcbec3 against a run of the receiver's rows on the schematics of the same sources); the LO path's slower edges take the other 0.03 dB.

## Drawn LO path's power over its row
The second drawing of lo_gen puts a phase gate, the latch half that its pulse sets and a switch driver in one slice, the four slices stacked in output order, and runs the latch nodes on short spines in a corridor of the slices. Extracted, it started at every corner on the eight phases of the start bench of the time, with edges of 76.3 and 79.9 ps at ss_cold and ss_hot, but drew 0.3035 mW at tt against the 0.3 mW row (lo_gen bench, signoff sim with lo_gen extracted). Runs with the wiring capacitors of one group of nets taken out of the extraction gave back 24 uW for the four latch nodes (37 fF in all), 26 uW for the four phase nodes (35 fF), 9.7 uW for the four outputs (13 fF) and 6.6 uW for the eight stack nodes (22 fF): about 0.7 uW a fF on a node that switches once an LO period. Of each latch node's 8 to 10 fF, the Metal2 stubs to the spine were the larger part (about 40 um of them against 30 um of spine).

The third attempt drew every signal lane, spine, stub and device bar 0.2 um wide instead of 0.3 um (0.3018, 0.3011, 0.3002 and 0.29996 mW in four steps), then made the rows 1.5 um shorter: the phase gates' en NMOS in four 3 um fingers, their clock NMOS and the driver PMOS in four fingers each, so the tallest fingers are 3 um (NMOS) and 2.5 um (PMOS) and each driver's two drain strips are inner ones. That gave 0.2981 mW and edges of 75.4 and 78.8 ps. Tried on the way and dropped: a lane pitch of 1.0 um (0.3042 mW) and 0.6 um (no change), the latch spines 0.6 um further apart (0.3038 mW, the longer phase lanes outweighed the lower coupling), the latch spines on Metal5 (0.3054 mW, each latch node 10.1 fF against 8.4 fF), and the phase gate's data device moved to the vss end of its stack to shorten the data stubs (0.3312 mW, because the en device's junctions then join msn through the clock device at every 2xLO edge while the data input is low).

## Divider start window between the eight phases
With the LO path drawn, the start bench's eight enables, 155 ps apart, gave no stuck copy at any corner, but the same bench with its enables shifted by a quarter and by three quarters of their spacing left one copy at 2xLO at ss_cold and at ss_hot. Enabled at 64 phases (eight runs of the eight-copy bench, each shifted by 1/64 of the 2xLO period), the copies whose enable sources start their 100 ps ramp 33 to 72 ps (ss_cold) or 14 to 72 ps (ss_hot) before a rising edge of lo2_p stay at 2xLO, about one enable in twenty of the 1244 ps cycle. A 300 ns run of one of them at ss_cold is still at 2xLO from 280 ns on. The landed schematic with its 5 fF wire estimates sticks in the same way (three of three shifted runs at ss_cold, two of three at ss_hot, signoff sim), so the fault is the circuit's, and the eight phases had missed a window 40 to 60 ps wide. The earlier note that all eight copies start at every corner stands for those eight phases only.

A stuck copy's waveforms (schematic, ss_cold): en rises while lo2_p is high, so a slave phase gate fires a short pulse and leaves the slave latch half set (s at 0.82 V, sb at 0.56 V) when lo2_n rises. Both master phase gates then fire, and from there each latch ends its pulses with both outputs high at the instant the next stage's phase gates open, so the latch skew gets no time to act. Strong sides of 3 um in place of 2 um (schematic) still left one copy of eight at ss_cold. A third attempt, on a scratch copy of the schematic only, gave the phase gates and the latches' reset devices an enable taken in step with the clock: en sampled at the fall of lo2_p by two static C2MOS latches (clock devices at the rails, so that no node moves while en stands still), then a NAND with en and an inverter, so that it still falls at once (26 devices). Every enable then reaches the phase gates while lo2_n is high, where a short master pulse only sets m, which the reset has already set. All 32 copies started at all five corners, and at ss_cold and ss_hot also the 32 phases between them; the LO path drew 0.2569 mW at tt against 0.2568 mW on the same schematic without it, the edges did not move, and vddlo's power-down current rose from 1.6 to 15.9 nA at tt and to 125 nA at ff_hot, the new devices' leakage (signoff sim of the lo_gen and lo_gen_start benches with --schematic). It is not in the product, because the drawing does not hold it yet; drawing it, with its wiring, is the next step. The start bench now enables 32 copies 39 ps apart and reads them from 15 ns, and the row lo_gen_start stands unmet in `signoff/pending`: 2 of 32 at ss_cold and at ss_hot, none at tt, ff_cold and ff_hot (signoff sim of micwake with lo_gen and iq_mixer extracted).

## Receiver noise estimate lost its device with the mixer drawn
Once the mixer had its layout key, `make rx-noise` stopped with "no such device or model name n.xdut.xmix.xmg": the bench reads Mg's gm and drain current by device name, and Magic's extraction numbers the devices X0, X1 and so on. No row reads the bench, so CI did not see it. The target now runs it with --schematic, and at tt on the sources of b140e29 it gives 4.43 dB for the LNA into the mixer and 5.32 dB for the receiver estimate (signoff sim, every block from its schematic), against 4.50 and 5.46 dB in the datasheet's record of fe766e0 with the core extracted.

## LO path's first DRC run: a Metal2 notch
The compact LO path's first DRC run gave two M2.b errors (space or notch under 0.21 um), one in each strong slice. Where a device's left terminal shares the riser of the previous device's right one, the joining Metal2 wire was 0.3 um wide beside a 0.4 um pad, which left a 0.05 by 0.1 um notch against the next bar. The joint is now as wide as the pad.

## Start bench read from the wrong edge and past its end
The first run of the 32-copy start bench, cut to 26 ns and read from 15 ns, reported no figure at tt, ss_cold and ff_hot: the fifth lo_ip edge after 15 ns came after 26 ns (up to 27.5 ns), so the measurement failed, and signoff took the run as unmeasured rather than as a pass. The run now lasts 28 ns. The next run counted five copies stuck at tt and eight at ff_hot whose lo_ip ran at the LO rate: those dividers had started on the other clock edge, so after 15 ns lo_qp rose first and the lag of lo_qp behind lo_ip read -0.75 of a period. The lag is now taken modulo one LO period, which keeps a reversed order (0.75) a failure.


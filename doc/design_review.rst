Design review
=============

The plan was read against the specification before any circuit existed, by reviewers who had no part in it. Each finding below was worked by hand and came with a failing case. A second reading added case S1. The last column names the bench or run that now shows the case, and "open" marks what is not built yet (each such item is in ``signoff/pending``). Its figures are from the transistor schematics, in the whole ``signoff run`` of the last CI run, unless the row names another run.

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
     - noise bench at every corner with each device's share printed; 5.56 dB at ss_hot
   * - 4
     - Mfs and Mbs mirrored straight from the bias lines carry the lines' noise to the input and output.
     - serious
     - 150 kOhm and 2 pF filters on the Mfs and Mbs gates, shorted by fs and clamped in power-down. Long-channel Mfs and Mbs.
     - noise bench, share_mfs and share_mbs (0.04 and 0.05 at tt, against F - 1 of 2.0)
   * - 5
     - A 290 K source made with an instance temp reads 0.3 dB low in ngspice 45.
     - serious
     - The source resistor is noiseless and F is computed against 4kT Rs at 290 K.
     - pytest: NF of a 50 Ohm shunt resistor at 0, 27 and 70 C equals 10 log10(1 + T/290 K) within 0.05 dB
   * - 6
     - Gain at ss_hot with no margin, from the gate dividers, Miller loading and the buffer's body effect.
     - serious
     - Larger gate capacitors and a buffer with gmb counted.
     - ac bench printing the stack gain, buffer loss and both gate ratios; gain 18.5 dB at ss_hot
   * - 7
     - S11 at ss_hot at the -8 dB limit, with gf sized from the DC stack gain.
     - moderate
     - gf set from the in-band gain for 50 Ohm at tt (70 uA in Mf), and the pin capacitor sized against the inductive part.
     - ac bench printing Re and Im of Yin; S11 -17 dB at ss_hot. The crossing with bcs passives is open.
   * - 8
     - The transmission gate at the vbn level barely conducts at ss_cold and 1.08 V.
     - serious
     - Confirmed: with 5 um halves the Mn and Mp gates were 23 mV and 78 mV off their lines as fs fell at ss_cold. Both gates now have 15 um halves.
     - wake bench at ss_cold, err_gn_mv and err_gp_mv (under 3 mV). A separate switch bench is open.
   * - 9
     - 5 uA a line cannot move the buffer's coupling capacitor within the pulse.
     - moderate
     - Boost legs of 27 to 60 uA a line during fs, with their diodes widened in proportion.
     - wake bench at every corner, err_*_mv and settle_*_mv as fs falls
   * - 10
     - The sequencer's clock toggles in power-down, and a stopped clock left bias_en and fs high.
     - serious
     - Clock to the flops through an AND with enable, enable low clears everything at once, released through a two-flop synchroniser.
     - seq_cosim bench (clear with the clock running and stopped); pd bench at ff_hot with the clock running. The self-checking bench, the reset test and the synthesised sequencer in the pd bench are open.
   * - 11
     - The Mf gate returned to vss is pumped by large swings.
     - moderate
     - The Mf gate returns to vbf (0.15 V at tt).
     - open: the ff_hot blocker transient is not built
   * - 12
     - The internal input node must also settle within fs.
     - moderate
     - Confirmed: with Mfs alone the node had reached only 0.48 of its 0.56 V when fs fell, and its later rise kicked the Mn gate 65 mV high. Boost legs now copy Mfs and Mf at their density during fs.
     - wake bench, settle_x_mv (under 17 mV at every corner)
   * - 13
     - CI time of 40 to 70 CPU minutes.
     - moderate
     - One wake run a corner of about 1.5 minutes; faults will be aimed at the short benches.
     - last full CI run: 2.1 minutes on 8 cores (no faults yet)
   * - S1
     - The wake bench started from discharged nodes, while a real power-down leaves the Mp gate near vdd, so the slowest node was never tested.
     - serious
     - The wake and pd benches start from the solved operating point with enable low, the reference off and the clamps on, with no zeroed nodes or uic.
     - wake bench, v_gp_start (1.16 V at tt, 1.05 V at ss) and the wake_up row

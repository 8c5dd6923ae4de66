# micwake

micwake is a duty-cycled, inductorless front end for the 401 to 406 MHz MedRadio band on IHP SG13G2, from a 1.2 V supply. It comes in two macros that share one LNA core. The LNA macro, micwake, is the first gain stage of an implant receiver and drives a mixer input (0.3 pF in parallel with 5 kOhm) through a source-follower buffer. The receiver front end, micwake_rx, replaces that buffer with a 25%-duty current-commutating I/Q mixer on the same branch current and adds an LO path that divides a 2xLO clock into four quadrature pulses, so the wanted 403 MHz channel comes out at 1 MHz IF as I and Q differential pairs. The signal path is a current-reuse complementary common-source driver with a PMOS source-follower shunt feedback for the 50 Ohm input match.

What sets it apart is wake-up. Every gate in the signal path is biased through 150 kOhm behind a coupling capacitor, which gives time constants of microseconds. For a 10-cycle pulse (fs) after enable, fast-settle switches tie each slow gate to its bias line, boost legs drive the lines and the input node, and a small sequencer times the pulse from the 24 MHz system clock. The amplifier then reaches its settled gain 0.47 us after enable, where the bias resistors alone take 8.6 us (at tt with the extracted core, from the wake bench of the `.ci/run` named in the datasheet and from `make wake-nofs` of 186a0ac).

```
            enable, clk (vddd domain)
                 |
          +--------------+  bias_en, fs   +----------+  en enb fs fsb
          | micwake_seq  |--------------->| ctrl_buf |-----------------+----------------+
          |  (logic/)    |                +----------+                 |                |
          +--------------+                                             v                v
                         iref  +----------+  vbn vbp vbf   +--------------------+   +------------+
      10 uA reference -------->| bias_gen |--------------->|     lna_core       |   | out_buffer |--> out
                               |          |--vbb vbs--+    | Mn/Mp stack        |-->| Mb follower|   0.3 pF || 5k
                               +----------+           |    | Mf follower at     |   +------------+
                                                      |    | 124 uA, fed back   |         ^
                                                      |    | to the input node  |         |
                                                      |    +--------------------+         |
                                                      +-----------------------------------+
      50 Ohm port --> in ----------------------------------> (25 pF DC block, four units)
```

In micwake_rx the output buffer's place on the stack output is taken by the mixer, and the LO path runs from its own supply pin:

```
                       +------------------------------------------------------+
   stack (lna_core) -->| iq_mixer: Mg (gate on vbn, fs switch) -> switch quad |--> ifi_p ifi_n ifq_p ifq_n
                       |   four 25% LO phases -> four RC loads to vdd         |    (1 MHz IF, I and Q)
                       +------------------------------------------------------+
                                   ^ ^ ^ ^
                       +-----------+-+-+-+--------------+
   lo2_p, lo2_n ------>| lo_gen (vddlo): gated latches, |
   (804 MHz, 50%)      | divide by two, four drivers    |
                       +--------------------------------+
```

The feedback follower carries the whole matched input current, 200 uA peak at -30 dBm, so it runs at 124 uA in moderate inversion. At its first bias of 70 uA it cut off on every cycle of a -30 dBm tone and the input node rectified (see `doc/failures.md`). In power-down the core clamps its slow nodes (the Mn, Mp and Mfs gates, the input node and the stack output), so the supply current falls under 1 uA within a microsecond of enable falling.

The LNA core, the I/Q mixer and the LO path are drawn by `layout/lna_core.py`, `layout/iq_mixer.py` and `layout/lo_gen.py`, short klayout.db scripts that place the kit's PCells and join them with straight wires and via stacks, on a few shared drawing primitives (`layout/draw.py`). Every bench simulates their extracted netlists, in which `layout/merge_fingers.py` joins the fingers that Magic writes as separate transistors into one instance each (27 devices instead of 137 for the core, which halves the time of every run that holds it), and the other blocks (bias generator, output buffer, switch drivers) from their schematics.

![LNA core layout](doc/lna_core_layout.png)

## Results

`doc/datasheet.md` holds every row with its worst figure, corner and source, the plots and the figures beside the rows. The LNA's rows below come from the `signoff run` of the last whole `.ci/run` (of 6dcbec3, named in the datasheet), with the LNA core extracted from its layout and the bias generator, output buffer and switch drivers from their schematics. The sequencer runs as its RTL in d_cosim in the wake bench, and as the synthesised netlist on the kit's standard cells in the power, pd and pd_entry benches. The power bench holds the chain enabled from its operating point with the tone applied and the sequencer's cells running beside it on vddd (0.956 mW from vdd and 0.005 mW from vddd). The wake bench's figure of 0.966 mW in earlier runs was read 5 to 6 us after enable, on the settling tail described under the receiver. The corners are those of the specification (tt at 1.2 V and 27 C; ss at 1.08 V, 0 C and 70 C with wcs passives; ff at 1.32 V, 0 C and 70 C with bcs passives).

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| Gain, 401 to 406 MHz | at least 13 dB | 18.03 dB | ss_hot | transistors, ac bench |
| Noise figure | at most 6 dB | 5.56 dB | ss_hot | transistors, noise bench |
| S11 | at most -8 dB | -12.3 dB | ss_hot | transistors, ac bench |
| Active power, settled, tone applied, both supplies | at most 1.0 mW at tt | 0.961 mW | tt | transistors, power bench |
| Wake-up, enable to within 1 dB | at most 2 us | 0.476 us | ss_cold | transistors, wake bench |
| Power-down current, reference off, both supplies | at most 1 uA at ff_hot | 0.514 uA | ff_hot | transistors, pd bench |
| Model gain minus transistor gain at 403 MHz | within 1 dB | -0.19 dB | ss_hot | model bench |
| Model gain at 403 MHz (own row) | at least 13 dB | 17.88 dB | ss_hot | model bench |
| Model S11 (stretch) | at most -10 dB | -12.4 dB | ss_hot | model bench |
| Model IIP3 (stretch) | at least -20 dBm | -20.3 dBm, missed | ff_cold | model_tones bench |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | seq bench, RTL and synthesised netlist |
| Sequencer setup and hold slack, route violations | at least 0, 0 violations | 32.1 ns, 0.136 ns, 0 | slow and fast | flow bench |

The model's IIP3 stretch row is missed at ff_cold because the transistors themselves give -20.3 dBm there (the tones deck inside model_tones); it gates nothing. The other own rows (compression, gate error, power-down entry, start state) are in the datasheet.

`signoff run signoff/lna_core.toml` signs off the core alone: DRC with no errors, LVS matched, and its Rollett K and delta at the five corners on the extracted netlist. The core's area is 55,367 um2, most of it the cap_cmim units. The receiver's two drawn cells have configurations of their own in the same way (see the receiver below).

The Verilog-A model (`model/micwake.va`) is fitted at each corner by the model bench from its own runs of the transistor chain, and then simulated in ngspice beside them. Its large-signal part is fitted by the model_tones bench to the transistors' IIP3 and to their P1dB as estimated from the settled drop at -30 dBm. `doc/model_records.md` holds the model's records outside CI: gain against input power from -60 to -10 dBm, the wake-up at 8 enable phases and 3 duty cycles with the sequencer in d_cosim, and one wake-up through d_cosim.

The sequencer goes through the stock ORFS flow for ihp-sg13g2 (`make flow`, about 45 s on two threads) with its slow and fast corners and a 5% derate. Its self-checking testbench sweeps enable over a whole clock period in 10 ps steps, and its reset test starts every flop unknown, on the RTL and on the synthesised netlist.

## The receiver

micwake_rx takes the LNA core, bias generator and switch drivers of micwake and puts the I/Q mixer on the buffer's branch. The transconductor Mg is AC-coupled from the stack output and biased from the vbn line, so it mirrors Mn's current density (144 uA at tt). Its drain current runs through four NMOS switches, each closed for a quarter of the LO period, into four RC loads to vdd with their pole near 8 MHz. Mg, the switches and the loads share that one current, so I and Q cost no more than the buffer did. The pulses come in the order lo_ip, lo_qp, lo_in, lo_qn, so Q leads I by 90 degrees for a tone above the LO, and a tone at the 401 MHz image comes out with Q lagging and is rejected when I and Q are combined.

lo_gen divides the 2xLO clock by two with a pair of static latches. Each latch's input gate is a NAND of one clock pin, the other latch's output and en, which is low for exactly one quarter of the LO period, so those four gates drive the switch drivers directly and every pulse edge comes from a clock edge. The I pulses therefore last as long as lo2_n is high and the Q pulses as long as lo2_p is high, and the quadrature follows the clock's duty. While en is low the latches are held, the driver supply is switched off and every switch gate is low, so a running synthesiser costs no current in power-down and the divider starts from one state. At the slow corners it does not always start: an enable that arrives in a window about 60 ps wide before a rising edge of lo2_p, about one enable in twenty, leaves it running at 2xLO with no IF at all. That is an open fault of the circuit, not of its drawing, and the start row stands unmet in `signoff/pending`. An enable taken in step with the clock, tried on a scratch copy of the schematic, starts every copy at every corner with the LO power unchanged; it is not yet drawn, so it is not in the product (see `doc/failures.md`).

| Pin | Level | Requirement |
|---|---|---|
| in | 0 V DC, RF | 50 Ohm input, DC-blocked inside |
| ifi_p, ifi_n, ifq_p, ifq_n | about 1.06 V DC at tt | I and Q at 1 MHz IF, into the IF amplifier (0.5 pF to vss on each pin and 50 kOhm across each pair in the benches) |
| lo2_p, lo2_n | CMOS levels of vddlo | 2xLO clock (804 MHz for a 402 MHz LO), complementary, 50 +- 2% duty at mid-swing, at most 25 ps between the crossings of lo2_p and lo2_n |
| iref, en_d, fs_d | as in micwake | reference current and the sequencer's bias_en and fs |
| vdd, vddlo, vss | 1.2 V, 1.2 V, 0 V | signal path and LO path supplies |

The benches drive lo2_p and lo2_n from two 50 Ohm sources with 50 ps edges at exactly 50% duty. A 48% clock gives the I pulses 4% more time than the Q pulses, which the row at 48% holds to 25 dB of image rejection.

The receiver's rows below come from the `signoff run` of the last whole `.ci/run` (of 6dcbec3), with the LNA core, the mixer and the LO path extracted from their layouts, the bias generator and switch drivers from their schematics, and the wires between the cells estimated. The mismatch row samples the mixer and LO path alone, and the LO power and edge rows read the lo_gen bench, which loads the LO path with the mixer (see the datasheet for why).

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| Conversion gain to 1 MHz IF, lesser of I and Q | at least 25 dB | 29.00 dB (31.14 dB at tt) | ss_hot | rx bench |
| Image rejection, clock at 50%, one whole IF period | at least 25 dB | 47.4 dB | ss_cold | rx bench |
| Image rejection in 10 mismatch samples | at least 25 dB | 44.6 dB | tt | mixer bench |
| Image rejection, clock at 48% (own row) | at least 25 dB | 30.2 dB | tt | rx bench |
| S11 with the LO running (own row) | at most -8 dB | -10.3 dB | ss_hot | rx bench |
| LO and 2xLO power at the in pin (own row) | at most -60 dBm | -110.0 dBm | ss_cold | rx bench |
| Signal path power, vdd (own row) | at most 1.0 mW at tt | 0.958 mW | tt | rx bench |
| LO path power, vddlo (own row) | at most 0.3 mW at tt | 0.298 mW | tt | lo_gen bench |
| Slowest LO edge at the switch gates (own row) | at most 60 ps at ss_cold and ss_hot | 78.8 ps, missed and pending | ss_hot | lo_gen bench |
| Wake-up of the IF envelope to 1 dB of the enabled receiver (own row) | at most 2 us | 0.482 us (0.466 us at ss_cold) | tt and ss_cold | rx_wake bench |
| LO path copies that fail to start, of 32 enabled at 32 clock phases (own row) | 0 | 2 at ss_cold and at ss_hot, missed and pending | ss_hot | lo_gen_start bench |
| Power-down current, clock running, reference off (own row) | at most 1 uA at ff_hot | 0.349 uA | ff_hot | rx_pd bench |

The receiver's wake-up bench holds one receiver and no XSPICE device. bias_en and fs come from bench sources timed from the sequencer's clock count (within 1 ps of the RTL in d_cosim), the woken run lasts 3 us after enable, and a second transient of the same receiver, enabled from its operating point, is the reference. One run took 9 CPU minutes in the `.ci/run` of 6dcbec3, so CI runs the row at tt and ss_cold and `make rx-wake-corners` the other three corners, which gave 0.481 us at ss_hot, 0.475 us at ff_cold and 0.476 us at ff_hot (signoff sim on the sources of 6dcbec3, core, mixer and LO path extracted, 9 CPU minutes a run beside the crossings runs). With fs held low the woken receiver gives no IF for the whole 3 us at ss_cold (`make rx-wake-nofs`, 2.995 us, the end of the run). After a wake-up the IF envelope is +0.33 dB at 0.6 to 1.0 us and -0.27 dB at 2.5 to 2.9 us against the enabled receiver at tt. Part of that is a lightly damped pole pair of the core's gate filters (148 kHz and Q 2 at tt), which `make wake-tail` shows at the LNA output: within 0.1 dB from 0.476 us at tt, but only from 4.94 us at ss_cold (see `doc/failures.md`).

The wires between the receiver's cells are estimated in one file, `ip/rx_wires.spice` (stack output to Mg 20 fF, each LO net 15 fF, each IF output 20 fF), which the receiver and the mixer, lo_gen and lo_gen_start benches include; the wiring inside the mixer and the LO path comes from their extraction. The lo_gen bench loads the LO path with the mixer itself through those wires. With that load the slowest LO edge is 75.4 ps at ss_cold and 78.8 ps at ss_hot against the own row's 60 ps (64.9 and 68.2 ps on the schematic with its former wire estimates, where three recorded sizings that met it each lost a start copy or the power-down margin), so the row stands in `signoff/pending`. The receiver was also run at the crossings of the specification's ranges and with its two supplies 0.24 V apart either way (`make crossings CROSSINGS_BLOCKS=rx`), once with the mixer and LO path from their schematics with their former wire estimates (`doc/crossings_rx.md`, on the tree of 3b0d160), where no row that binds there was missed, and again with both cells drawn (`doc/crossings_rx_drawn.md`, on the sources of 6dcbec3), where the one binding miss is the start fault: 2 of 32 lo_gen_start copies stuck at ss with bcs passives. The slowest LO edge there, 72.0 ps, lies inside the slow corners' 78.8 ps. Row figures of the two runs side by side, schematic cells then drawn cells (the power rows bind at tt only):

| Case | Conversion gain (dB) | Image rejection (dB) | LO path power (mW) | Power-down (uA) | S11 (dB) | Copies stuck | Slowest LO edge (ps) |
|---|---|---|---|---|---|---|---|
| ff_hot_1v08 | 30.02, 29.66 | 60.7, 59.3 | 0.236, 0.243 | 0.299, 0.296 | -14.0, -13.3 | 0 of 8, 0 of 32 | 44.8, 50.5 |
| ss_cold_bcs | 28.89, 28.46 | 62.1, 75.7 | 0.225, 0.236 | 0.0011, 0.0011 | -13.5, -12.7 | 0 of 8, 2 of 32 | 61.3, 72.0 |
| ff_cold_wcs | 34.69, 34.33 | 54.0, 68.8 | 0.368, 0.371 | 0.028, 0.028 | -21.2, -19.5 | 0 of 8, 0 of 32 | 32.9, 36.6 |
| ff_hot_1v08, vddlo 1.32 V | 31.14, 30.77 | 62.4, 61.2 | | 0.381, 0.379 | -14.0, -13.3 | | |
| ss_cold, vddlo 1.32 V | 31.79, 31.37 | 65.9, 66.1 | | 0.0014, 0.0013 | -12.8, -12.1 | | |
| ff_hot, vddlo 1.08 V | 31.28, 30.92 | 75.4, 55.9 | | 0.326, 0.323 | -17.6, -16.6 | | |
| ss_cold_1v32, vddlo 1.08 V | 31.90, 31.48 | 73.8, 66.6 | | 0.0014, 0.0014 | -16.5, -15.5 | | |

### The receiver drawn

The mixer and the LO path are drawn as leaf cells, each signed off alone by its own configuration: `signoff/iq_mixer.toml` (DRC with no errors, LVS matched, image rejection with ideal 25% LO pulses at least 40 dB on the extracted mixer: 59.0 dB at ss_cold, its worst) and `signoff/lo_gen.toml` (DRC with no errors, LVS matched, the four edge spacings at the switch gates within 2 ps of a quarter period on the extracted LO path: 0.35 ps at worst), both SIGNOFF PASS in the `.ci/run` of 6dcbec3. A planted layout fault, two LO gate straps of the mixer crossed (`tests/faults/lo_straps_crossed.patch`), is caught by LVS.

| Cell | Size | Area | Drawing |
|---|---|---|---|
| iq_mixer | 129.6 x 212.7 um | 27,566 um2 | the switch quad in one row of fingers in common-centroid order about the shared sw strips, dummies at both ends and gate straps of one length from the LO side; Mg's drain on sw at the quad's centre by one wide strap; each IF load two equal rppd units interdigitated ABCD DCBA; the four IF capacitors in a 2 x 2 array; Cg under Mg with a short g line |
| lo_gen | 40.0 x 132.9 um | 5,308 um2 | four slices in output order (lo_ip, lo_qp, lo_in, lo_qn from the top), each a phase gate, a latch half and a switch driver, neighbours mirrored to share a rail; lo2_p and lo2_n as a pair on spines beside the slices, each phase gate on a stub of one length; the driver rail's 4 pF in two units above and below the slices with the header beside the upper one; outputs at the edge that faces the mixer's switch gates |

The LO path departs from the plan's floor plan in one respect: the latch halves sit in the slices, each beside the phase gate that sets it, rather than in a block between the slices, because there each latch node runs on one short spine to the two slices that read it, where a block in the middle would lengthen every phase net. Every node that switches once an LO period costs about 0.7 uW a fF of wiring from vddlo, which set the drawing: the first LO path drawn drew 0.369 mW and did not start at the slow corners, and the third, with 0.2 um signal wiring and rows cut to 3 um fingers, draws 0.298 mW against the 0.3 mW row (see `doc/failures.md`).

Every receiver bench, the mismatch samples included, simulates both cells extracted (Magic's extraction with parallel fingers merged). The table compares each receiver row at each corner with the same benches run with the mixer and LO path from their schematics, which are the netlists that LVS compares against and hold no wire estimates of their own, with the inter-cell wires of `ip/rx_wires.spice` in both. Conversion gain falls by 0.41 to 0.55 dB with the cells drawn: at ss_hot the drawn receiver is 0.05 dB outside the 0.5 dB aimed at, after three recorded attempts on the mixer's input node, which carries most of it (the LO path adds about 0.03 dB). Image rejection stays above 40 dB at every corner (47.4 dB at ss_cold) and in the ten mismatch samples (44.6 dB at worst); figures above about 50 dB move by several dB from one reading window to the next, so their changes in either direction carry no meaning. The LO edges lengthen by 12 ps, and the lo_gen_start copies stuck at 2xLO are a fault of the circuit, not of the drawing, which the schematic shows too (`signoff/pending`).

<!-- receiver rows: generated by datasheet/rx_compare.py from the two runs named below; do not edit by hand -->
Schematic cells: `signoff run` of a configuration that holds the receiver's rows and benches alone (micwake's, with only the core's layout key), on the sources that were then committed as 6dcbec3, finished 2026-12-25 03:36 UTC; its ss_cold lo_gen_start run reached its operating point only through ngspice's transient fallback. Drawn cells: the `signoff run` of micwake in the `.ci/run` of 6dcbec3, 2026-12-25 04:01 UTC.

| Row | At | Schematic cells | Drawn cells |
|---|---|---|---|
| Conversion gain, lesser of I and Q | tt | 31.61 dB | 31.14 dB |
| Conversion gain, lesser of I and Q | ss_hot | 29.55 dB | 29 dB |
| Conversion gain, lesser of I and Q | ss_cold | 30.44 dB | 29.96 dB |
| Conversion gain, lesser of I and Q | ff_cold | 33.17 dB | 32.76 dB |
| Conversion gain, lesser of I and Q | ff_hot | 32.63 dB | 32.22 dB |
| Image rejection, clock at 50% | tt | 67.69 dB | 76.48 dB |
| Image rejection, clock at 50% | ss_hot | 77.62 dB | 67.39 dB |
| Image rejection, clock at 50% | ss_cold | 60.36 dB | 47.37 dB |
| Image rejection, clock at 50% | ff_cold | 58.82 dB | 68.8 dB |
| Image rejection, clock at 50% | ff_hot | 64.86 dB | 69.67 dB |
| Image rejection, 10 mismatch samples (lowest) | tt | 44.53 dB | 44.6 dB |
| Image rejection, clock at 48% | tt duty=0.48 | 30.16 dB | 30.24 dB |
| Signal path power | tt | 0.9584 mW | 0.958 mW |
| LO path power | tt | 0.2568 mW | 0.2981 mW |
| Slowest LO edge | ss_hot | 66.39 ps | 78.85 ps |
| Slowest LO edge | ss_cold | 63.47 ps | 75.37 ps |
| S11 | tt | -15.6 dB | -14.5 dB |
| S11 | ss_hot | -11.01 dB | -10.32 dB |
| S11 | ss_cold | -12.94 dB | -12.06 dB |
| S11 | ff_cold | -22.81 dB | -20.78 dB |
| S11 | ff_hot | -17.75 dB | -16.64 dB |
| LO power at the input | tt | -126.2 dBm | -114.8 dBm |
| LO power at the input | ss_hot | -125 dBm | -113.1 dBm |
| LO power at the input | ss_cold | -121.4 dBm | -110 dBm |
| LO power at the input | ff_cold | -128.4 dBm | -114.3 dBm |
| LO power at the input | ff_hot | -123.5 dBm | -114.1 dBm |
| Power-down current | ff_hot | 0.35 uA | 0.349 uA |
| Wake-up of the IF envelope | tt | 0.4812 us | 0.4818 us |
| Wake-up of the IF envelope | ss_cold | 0.4669 us | 0.4655 us |
| LO path copies stuck at 2xLO | tt | 0 | 0 |
| LO path copies stuck at 2xLO | ss_hot | 0 | 2 |
| LO path copies stuck at 2xLO | ss_cold | 1 | 2 |
| LO path copies stuck at 2xLO | ff_cold | 0 | 0 |
| LO path copies stuck at 2xLO | ff_hot | 0 | 0 |
<!-- end of receiver rows -->

![I/Q mixer layout](doc/iq_mixer_layout.png) ![LO path layout](doc/lo_gen_layout.png)

The receiver's noise figure is an estimate, 5.5 dB at tt against 4.5 dB for the LNA into the mixer, because ngspice has no periodic noise analysis (`make rx-noise`), and its IIP3 at IF is -27.3 dBm at tt (`make rx-tones`, on d0c0a11, before the latch change). Both are records outside CI, named in the datasheet.

## Set-up

micwake needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Icarus Verilog, OpenVAF, Yosys and OpenROAD with the stock OpenROAD-flow-scripts at `$FLOW_HOME`, Python 3.11, and the sign-off command `signoff`, which is a required tool of this project. The Makefile installs the Python packages of `requirements.txt` itself (klayout among them, for the layout script, which runs under `$PYTHON_EXE` or else `python3`). On a fresh machine two commands do everything:

```
make demo    # build, then the whole chain, the model and the sequencer bench at one corner (CORNER=tt)
make test    # build, pytest, then signoff run on every configuration in signoff/
```

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. `signoff/pending` lists whatever is not yet met, and CI prints it.

| Target | What it does |
|---|---|
| `make build` | installs the Python packages, compiles the sequencer for d_cosim, synthesises it with the flow's own synthesis and writes its netlist on the kit's cells (build/logic), compiles the Verilog-A model (build/model), draws the core, the mixer and the LO path (build/gds) and writes their extracted netlists with merged fingers (build/pex, `make pex`) |
| `make test` | pytest and the sign-off runs of every configuration (micwake, lna_core, iq_mixer, lo_gen) side by side |
| `make demo` | the chain, the model and the sequencer bench at one corner, figures only |
| `make datasheet` | the wide AC and noise sweeps at five corners, the plots and the row table of `doc/datasheet.md`, after `make signoff`; outside CI |
| `make seq` | the sequencer's testbench and reset test in Icarus |
| `make flow` | the sequencer through the stock ORFS flow, into build/flow |
| `make model-compress`, `make model-wake`, `make model-cosim` | the model's records in `doc/model_records.md`; outside CI |
| `make layout-png` | redraws the pictures of the drawn cells in doc/ from their GDS |
| `make crossings` | the shortest benches at the corner crossings, written to doc/crossings.md (CROSSINGS_BLOCKS=rx with CROSSINGS_DOCUMENT=doc/crossings_rx_drawn.md and CROSSINGS_OUT=build/crossings_drawn for the receiver with its drawn cells, as last run); outside CI |
| `make p1db` | gain against input power from -50 to -20 dBm at one corner; outside CI |
| `make blocker` | the -15 dBm blocker transient at ff_hot; outside CI |
| `make wake-nofs` | the wake bench with fs held low; outside CI |
| `make wake-tail` | the settling tail after a wake-up, to 8 us after enable at tt and ss_cold, time to within 0.1 dB; outside CI |
| `make rx-wake-corners` | the receiver's wake-up row at ss_hot, ff_cold and ff_hot; outside CI |
| `make rx-wake-nofs` | the receiver's wake-up with fs held low, at ss_cold unless RX_NOFS_CORNER says otherwise; outside CI |
| `make rx-tones` | two tones at 403.0 and 403.2 MHz, -40 dBm each, through the receiver, IIP3 read at IF over 5 us; outside CI |
| `make rx-noise` | the receiver's noise figure estimate from .noise, on the schematics (it reads Mg's operating point by device name); outside CI |

The last whole run: `.ci/run` on a clean clone of bbe244f beside a copy of the shared folder, with an empty HOME, on an otherwise idle machine with 8 cores (2026-12-25 from 05:12 UTC): pytest 239 passed, lna_core SIGNOFF PASS with 1 of 1 faults caught, iq_mixer SIGNOFF PASS with 1 of 1 faults caught, lo_gen SIGNOFF PASS, micwake SIGNOFF OPEN with 34 of 36 rows met, the LO edge row and the LO start row missed and pending, and 5 of 5 faults caught, in 22.5 minutes of wall time and 144 CPU minutes (8556 s user and 109 s system time of the whole run, from /usr/bin/time). Its micwake figures are the same, value for value, as those of the run of 6dcbec3 that the tables above name (23.9 minutes and 155 CPU minutes, on the same machine). That is within the 170 CPU minutes and about 35 minutes of wall time set for the drawn receiver, and a 2-core machine would need about 75 minutes. The five costliest benches, as the summed run times of their folders while the four configurations and pytest share the cores: model_tones 30 minutes (five corners), the lo_gen bench of the lo_gen configuration 24 (five corners at the configuration's tolerance), lo_gen_start 20 (five corners, 32 copies each), wake 20 (five corners) and rx_wake 16 (tt and ss_cold). The micwake sign-off took 19.0 minutes for its rows and 3.1 for its faults. Against the run of 6a9be62 (116 CPU minutes, 20.8 minutes), the drawn mixer and LO path, their two configurations and the start bench's 32 copies added about 30 CPU minutes. rx_wake, the longest single run, is the first bench of the micwake configuration, but signoff starts it after the benches of the locked rows, about 11 minutes in, and it ended about 3 minutes before the run did.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level micwake.spice |
| layout/ | the drawing scripts of the core, the mixer and the LO path with their shared primitives, the script of their pictures, and the finger merge of their extracted netlists |
| logic/ | the sequencer in SystemVerilog, its testbench, reset test, flow script and netlist converter |
| model/ | the Verilog-A model and its fitting benches and records |
| datasheet/ | the scripts of the datasheet's plots and row table, and of the README's table of the receiver's rows, schematic cells beside drawn cells |
| benches/ | plain ngspice decks, one a bench |
| meas/ | Python measurement code (port data to S-parameters with scikit-rf, NF, wake-up envelope, compression) |
| tests/ | pytest cases of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| crossings/ | the configuration and report script of the corner crossings |
| signoff/ | the configurations (micwake, and one for each drawn cell), the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, design failures, crossings record and model records |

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

The LNA core is drawn by `layout/lna_core.py`, a short klayout.db script that places the kit's PCells and joins them with straight wires and via stacks. The chain's rows simulate its extracted netlist, in which `layout/merge_fingers.py` joins the fingers that Magic writes as separate transistors into one instance each (27 devices instead of 137, which halves the time of every run that holds the core), and the other blocks from their schematics.

![LNA core layout](doc/lna_core_layout.png)

## Results

`doc/datasheet.md` holds every row with its worst figure, corner and source, the plots and the figures beside the rows. The LNA's rows below come from the `signoff run` of the last whole `.ci/run` (of 6a9be62, named in the datasheet), with the LNA core extracted from its layout and the bias generator, output buffer and switch drivers from their schematics. The sequencer runs as its RTL in d_cosim in the wake bench, and as the synthesised netlist on the kit's standard cells in the power, pd and pd_entry benches. The power bench holds the chain enabled from its operating point with the tone applied and the sequencer's cells running beside it on vddd (0.956 mW from vdd and 0.005 mW from vddd). The wake bench's figure of 0.966 mW in earlier runs was read 5 to 6 us after enable, on the settling tail described under the receiver. The corners are those of the specification (tt at 1.2 V and 27 C; ss at 1.08 V, 0 C and 70 C with wcs passives; ff at 1.32 V, 0 C and 70 C with bcs passives).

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

`signoff run signoff/lna_core.toml` signs off the core alone: DRC with no errors, LVS matched, and its Rollett K and delta at the five corners on the extracted netlist. The core's area is 55,367 um2, most of it the cap_cmim units.

The Verilog-A model (`model/micwake.va`) is fitted at each corner by the model bench from its own runs of the transistor chain, and then simulated in ngspice beside them. Its large-signal part is fitted by the model_tones bench to the transistors' IIP3 and to their P1dB as estimated from the settled drop at -30 dBm. `doc/model_records.md` holds the model's records outside CI: gain against input power from -60 to -10 dBm, the wake-up at 8 enable phases and 3 duty cycles with the sequencer in d_cosim, and one wake-up through d_cosim.

The sequencer goes through the stock ORFS flow for ihp-sg13g2 (`make flow`, about 45 s on two threads) with its slow and fast corners and a 5% derate. Its self-checking testbench sweeps enable over a whole clock period in 10 ps steps, and its reset test starts every flop unknown, on the RTL and on the synthesised netlist.

## The receiver

micwake_rx takes the LNA core, bias generator and switch drivers of micwake and puts the I/Q mixer on the buffer's branch. The transconductor Mg is AC-coupled from the stack output and biased from the vbn line, so it mirrors Mn's current density (144 uA at tt). Its drain current runs through four NMOS switches, each closed for a quarter of the LO period, into four RC loads to vdd with their pole near 8 MHz. Mg, the switches and the loads share that one current, so I and Q cost no more than the buffer did. The pulses come in the order lo_ip, lo_qp, lo_in, lo_qn, so Q leads I by 90 degrees for a tone above the LO, and a tone at the 401 MHz image comes out with Q lagging and is rejected when I and Q are combined.

lo_gen divides the 2xLO clock by two with a pair of static latches. Each latch's input gate is a NAND of one clock pin, the other latch's output and en, which is low for exactly one quarter of the LO period, so those four gates drive the switch drivers directly and every pulse edge comes from a clock edge. The I pulses therefore last as long as lo2_n is high and the Q pulses as long as lo2_p is high, and the quadrature follows the clock's duty. While en is low the latches are held, the driver supply is switched off and every switch gate is low, so a running synthesiser costs no current in power-down and the divider always starts in the same phase.

| Pin | Level | Requirement |
|---|---|---|
| in | 0 V DC, RF | 50 Ohm input, DC-blocked inside |
| ifi_p, ifi_n, ifq_p, ifq_n | about 1.06 V DC at tt | I and Q at 1 MHz IF, into the IF amplifier (0.5 pF to vss on each pin and 50 kOhm across each pair in the benches) |
| lo2_p, lo2_n | CMOS levels of vddlo | 2xLO clock (804 MHz for a 402 MHz LO), complementary, 50 +- 2% duty at mid-swing, at most 25 ps between the crossings of lo2_p and lo2_n |
| iref, en_d, fs_d | as in micwake | reference current and the sequencer's bias_en and fs |
| vdd, vddlo, vss | 1.2 V, 1.2 V, 0 V | signal path and LO path supplies |

The benches drive lo2_p and lo2_n from two 50 Ohm sources with 50 ps edges at exactly 50% duty. A 48% clock gives the I pulses 4% more time than the Q pulses, which the row at 48% holds to 25 dB of image rejection.

The receiver's rows below come from the `signoff run` of the last whole `.ci/run` (of 6a9be62), with the LNA core extracted, the mixer, LO path, bias generator and switch drivers from their schematics, and the inter-cell wires estimated. The mismatch row samples the mixer and LO path alone, and the LO power and edge rows read the lo_gen bench, which loads the LO path with the mixer (see the datasheet for why).

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| Conversion gain to 1 MHz IF, lesser of I and Q | at least 25 dB | 29.49 dB (31.53 dB at tt) | ss_hot | rx bench |
| Image rejection, clock at 50%, one whole IF period | at least 25 dB | 61.6 dB | ff_cold | rx bench |
| Image rejection in 10 mismatch samples | at least 25 dB | 48.6 dB | tt | mixer bench |
| Image rejection, clock at 48% (own row) | at least 25 dB | 30.6 dB | tt | rx bench |
| S11 with the LO running (own row) | at most -8 dB | -10.9 dB | ss_hot | rx bench |
| LO and 2xLO power at the in pin (own row) | at most -60 dBm | -117.3 dBm | tt | rx bench |
| Signal path power, vdd (own row) | at most 1.0 mW at tt | 0.958 mW | tt | rx bench |
| LO path power, vddlo (own row) | at most 0.3 mW at tt | 0.290 mW | tt | lo_gen bench |
| Slowest LO edge at the switch gates (own row) | at most 60 ps at ss_cold and ss_hot | 68.2 ps, missed and pending | ss_hot | lo_gen bench |
| Wake-up of the IF envelope to 1 dB of the enabled receiver (own row) | at most 2 us | 0.482 us (0.467 us at ss_cold) | tt and ss_cold | rx_wake bench |
| LO path copies that fail to start, of eight enabled at eight clock phases (own row) | 0 | 0 | every corner | lo_gen_start bench |
| Power-down current, clock running, reference off (own row) | at most 1 uA at ff_hot | 0.353 uA | ff_hot | rx_pd bench |

The receiver's wake-up bench holds one receiver and no XSPICE device. bias_en and fs come from bench sources timed from the sequencer's clock count (within 1 ps of the RTL in d_cosim), the woken run lasts 3 us after enable, and a second transient of the same receiver, enabled from its operating point, is the reference. One run took 8 CPU minutes in the last `.ci/run`, so CI runs the row at tt and ss_cold and `make rx-wake-corners` the other three corners, which gave 0.481 us at ss_hot, 0.475 us at ff_cold and 0.476 us at ff_hot (signoff sim, extracted core, on the netlists of 1bb3bb4; ff_hot on an earlier sizing of the LO path's phase gates). With fs held low the woken receiver gives no IF for the whole 3 us at ss_cold (`make rx-wake-nofs`, 2.995 us, the end of the run). After a wake-up the IF envelope is +0.33 dB at 0.6 to 1.0 us and -0.27 dB at 2.5 to 2.9 us against the enabled receiver at tt. Part of that is a lightly damped pole pair of the core's gate filters (148 kHz and Q 2 at tt), which `make wake-tail` shows at the LNA output: within 0.1 dB from 0.476 us at tt, but only from 4.94 us at ss_cold (see `doc/failures.md`).

The wires between the receiver's cells are estimated in one file, `ip/rx_wires.spice` (stack output to Mg 20 fF, each LO net 15 fF, each IF output 20 fF), which the receiver and the mixer, lo_gen and lo_gen_start benches include. The lo_gen bench loads the LO path with the mixer itself through those wires. With that load the slowest LO edge is 64.9 ps at ss_cold and 68.2 ps at ss_hot against the own row's 60 ps, and three recorded sizings that met it each lost a start copy or the power-down margin, so the row stands in `signoff/pending`. The receiver was also run at the crossings of the specification's ranges and with its two supplies 0.24 V apart either way (`doc/crossings_rx.md`, `make crossings CROSSINGS_BLOCKS=rx`), where no row that binds there was missed.

The receiver's noise figure is an estimate, 5.5 dB at tt against 4.5 dB for the LNA into the mixer, because ngspice has no periodic noise analysis (`make rx-noise`), and its IIP3 at IF is -27.3 dBm at tt (`make rx-tones`, on d0c0a11, before the latch change). Both are records outside CI, named in the datasheet.

## Set-up

micwake needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Icarus Verilog, OpenVAF, Yosys and OpenROAD with the stock OpenROAD-flow-scripts at `$FLOW_HOME`, Python 3.11, and the sign-off command `signoff`, which is a required tool of this project. The Makefile installs the Python packages of `requirements.txt` itself (klayout among them, for the layout script, which runs under `$PYTHON_EXE` or else `python3`). On a fresh machine two commands do everything:

```
make demo    # build, then the whole chain, the model and the sequencer bench at one corner (CORNER=tt)
make test    # build, pytest, then signoff run on both configurations
```

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. `signoff/pending` lists whatever is not yet met, and CI prints it.

| Target | What it does |
|---|---|
| `make build` | installs the Python packages, compiles the sequencer for d_cosim, synthesises it with the flow's own synthesis and writes its netlist on the kit's cells (build/logic), compiles the Verilog-A model (build/model), draws the core (build/gds) and writes its extracted netlist with merged fingers (build/pex, `make pex`) |
| `make test` | pytest and both sign-off runs side by side |
| `make demo` | the chain, the model and the sequencer bench at one corner, figures only |
| `make datasheet` | the wide AC and noise sweeps at five corners, the plots and the row table of `doc/datasheet.md`, after `make signoff`; outside CI |
| `make seq` | the sequencer's testbench and reset test in Icarus |
| `make flow` | the sequencer through the stock ORFS flow, into build/flow |
| `make model-compress`, `make model-wake`, `make model-cosim` | the model's records in `doc/model_records.md`; outside CI |
| `make layout-png` | redraws doc/lna_core_layout.png from the GDS |
| `make crossings` | the shortest benches at the corner crossings, written to doc/crossings.md (CROSSINGS_BLOCKS=rx with CROSSINGS_DOCUMENT=doc/crossings_rx.md for the receiver's); outside CI |
| `make p1db` | gain against input power from -50 to -20 dBm at one corner; outside CI |
| `make blocker` | the -15 dBm blocker transient at ff_hot; outside CI |
| `make wake-nofs` | the wake bench with fs held low; outside CI |
| `make wake-tail` | the settling tail after a wake-up, to 8 us after enable at tt and ss_cold, time to within 0.1 dB; outside CI |
| `make rx-wake-corners` | the receiver's wake-up row at ss_hot, ff_cold and ff_hot; outside CI |
| `make rx-wake-nofs` | the receiver's wake-up with fs held low, at ss_cold unless RX_NOFS_CORNER says otherwise; outside CI |
| `make rx-tones` | two tones at 403.0 and 403.2 MHz, -40 dBm each, through the receiver, IIP3 read at IF over 5 us; outside CI |
| `make rx-noise` | the receiver's noise figure estimate from .noise; outside CI |

The last whole run: `.ci/run` on a clean clone of 6a9be62 beside a copy of the shared folder, with an empty HOME, on an otherwise idle machine with 8 cores (2026-12-24 from 23:50 UTC): pytest 234 passed, lna_core SIGNOFF PASS with 1 of 1 faults caught, micwake SIGNOFF OPEN with 35 of 36 rows met, the LO edge row missed and pending, and 5 of 5 faults caught, in 20.8 minutes of wall time and 116 CPU minutes (user and system time of the whole run, from /usr/bin/time). That is within the plan's 150 CPU minutes and about 30 minutes of wall time, and at that rate a 2-core machine would need about an hour. The five costliest benches, as the summed run times of their folders with eight runs sharing the cores: model_tones 30 minutes (five corners), rx_wake 16 (tt and ss_cold, 8 CPU minutes each), rx 14 (five corners and the 48% duty case), wake 11 (five corners) and mixer 10 (ten mismatch samples), with pd_entry 10 close behind. The micwake sign-off took 17.7 minutes for its rows and 2.9 for its faults. The earlier runs of 1bb3bb4 and ef4158a took 209 and 231 CPU minutes and 40.8 and 45.3 minutes. Most of the saving is the core's netlist: Magic writes each finger as its own transistor, and the chain benches now simulate the same extraction with parallel fingers merged (`make pex`, see `doc/failures.md`), which left every figure within 0.1% except the settled compression (0.03 dB lower at the fast corners, read on the chain's slow tail) and the mismatch samples, whose draws differ. rx_wake now starts about 9 minutes in, after the runs of the locked rows, and ends well before the rest.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level micwake.spice |
| layout/ | the core's drawing script, the script of its picture, and the finger merge of its extracted netlist |
| logic/ | the sequencer in SystemVerilog, its testbench, reset test, flow script and netlist converter |
| model/ | the Verilog-A model and its fitting benches and records |
| datasheet/ | the scripts of the datasheet's plots and row table |
| benches/ | plain ngspice decks, one a bench |
| meas/ | Python measurement code (port data to S-parameters with scikit-rf, NF, wake-up envelope, compression) |
| tests/ | pytest cases of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| crossings/ | the configuration and report script of the corner crossings |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, design failures, crossings record and model records |

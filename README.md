# micwake

micwake is a duty-cycled, inductorless low-noise amplifier macro for the 401 to 406 MHz MedRadio band on IHP SG13G2. It is the first gain stage of an implant receiver and drives the receiver's mixer input (0.3 pF in parallel with 5 kOhm) from a 1.2 V supply. The signal path is a current-reuse complementary common-source driver with a PMOS source-follower shunt feedback for the 50 Ohm input match.

What sets it apart is wake-up. Every gate in the signal path is biased through 150 kOhm behind a coupling capacitor, which gives time constants of microseconds. For a 10-cycle pulse (fs) after enable, fast-settle switches tie each slow gate to its bias line, boost legs drive the lines and the input node, and a small sequencer times the pulse from the 24 MHz system clock. The amplifier then reaches its settled gain 0.48 us after enable, where the bias resistors alone take 8.6 us (at tt with the extracted core, from the wake bench of the `make signoff` run named in the datasheet and from `make wake-nofs`).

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

The feedback follower carries the whole matched input current, 200 uA peak at -30 dBm, so it runs at 124 uA in moderate inversion. At its first bias of 70 uA it cut off on every cycle of a -30 dBm tone and the input node rectified (see `doc/failures.md`). In power-down the core clamps its slow nodes (the Mn, Mp and Mfs gates, the input node and the stack output), so the supply current falls under 1 uA within a microsecond of enable falling.

The LNA core is drawn by `layout/lna_core.py`, a short klayout.db script that places the kit's PCells and joins them with straight wires and via stacks. The chain's rows simulate its extracted netlist, and the other blocks from their schematics.

![LNA core layout](doc/lna_core_layout.png)

## Results

`doc/datasheet.md` holds every row with its worst figure, corner and source, the plots and the figures beside the rows. The rows below come from one whole run of `make signoff` on this machine, named in the datasheet, with the LNA core extracted from its layout, the bias generator, output buffer and switch drivers from their schematics, and the synthesised sequencer on the kit's standard cells in the wake, pd and pd_entry benches. The corners are those of the specification (tt at 1.2 V and 27 C; ss at 1.08 V, 0 C and 70 C with wcs passives; ff at 1.32 V, 0 C and 70 C with bcs passives).

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| Gain, 401 to 406 MHz | at least 13 dB | 18.03 dB | ss_hot | transistors, ac bench |
| Noise figure | at most 6 dB | 5.56 dB | ss_hot | transistors, noise bench |
| S11 | at most -8 dB | -12.3 dB | ss_hot | transistors, ac bench |
| Active power, settled, tone applied, both supplies | at most 1.0 mW at tt | 0.966 mW | tt | transistors, wake bench |
| Wake-up, enable to within 1 dB | at most 2 us | 0.477 us | ss_hot | transistors, wake bench |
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

## Set-up

micwake needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Icarus Verilog, OpenVAF, Yosys and OpenROAD with the stock OpenROAD-flow-scripts at `$FLOW_HOME`, Python 3.11, and the sign-off command `signoff`, which is a required tool of this project. The Makefile installs the Python packages of `requirements.txt` itself (klayout among them, for the layout script, which runs under `$PYTHON_EXE` or else `python3`). On a fresh machine two commands do everything:

```
make demo    # build, then the whole chain, the model and the sequencer bench at one corner (CORNER=tt)
make test    # build, pytest, then signoff run on both configurations
```

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. `signoff/pending` lists whatever is not yet met, and CI prints it.

| Target | What it does |
|---|---|
| `make build` | installs the Python packages, compiles the sequencer for d_cosim, synthesises it with the flow's own synthesis and writes its netlist on the kit's cells (build/logic), compiles the Verilog-A model (build/model) and draws the core (build/gds) |
| `make test` | pytest, then both sign-off runs |
| `make demo` | the chain, the model and the sequencer bench at one corner, figures only |
| `make datasheet` | the wide AC and noise sweeps at five corners, the plots and the row table of `doc/datasheet.md`, after `make signoff`; outside CI |
| `make seq` | the sequencer's testbench and reset test in Icarus |
| `make flow` | the sequencer through the stock ORFS flow, into build/flow |
| `make model-compress`, `make model-wake`, `make model-cosim` | the model's records in `doc/model_records.md`; outside CI |
| `make layout-png` | redraws doc/lna_core_layout.png from the GDS |
| `make crossings` | the shortest benches at the corner crossings, written to doc/crossings.md; outside CI |
| `make p1db` | gain against input power from -50 to -20 dBm at one corner; outside CI |
| `make blocker` | the -15 dBm blocker transient at ff_hot; outside CI |
| `make wake-nofs` | the wake bench with fs held low; outside CI |

The last `make signoff` on this machine (of 186a0ac) took 27.6 minutes on 8 cores (129 CPU minutes), while make p1db and the model's record runs shared the cores. A whole `.ci/run` on a clean clone of a8fa671, with the build and pytest, took 29.1 minutes (156 CPU minutes).

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level micwake.spice |
| layout/ | the core's drawing script and the script of its picture |
| logic/ | the sequencer in SystemVerilog, its testbench, reset test, flow script and netlist converter |
| model/ | the Verilog-A model and its fitting benches and records |
| datasheet/ | the scripts of the datasheet's plots and row table |
| benches/ | plain ngspice decks, one a bench |
| meas/ | Python measurement code (port data to S-parameters with scikit-rf, NF, wake-up envelope, compression) |
| tests/ | pytest cases of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| crossings/ | the configuration and report script of the corner crossings |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, design failures, crossings record and model records |

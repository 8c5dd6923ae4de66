# micwake

micwake is a duty-cycled, inductorless low-noise amplifier macro for the 401 to 406 MHz MedRadio band on IHP SG13G2. It is the first gain stage of an implant receiver and drives the receiver's mixer input (0.3 pF in parallel with 5 kOhm) from a 1.2 V supply. The signal path is a current-reuse complementary common-source driver with a PMOS source-follower shunt feedback for the 50 Ohm input match.

What sets it apart is wake-up. Every gate in the signal path is biased through 150 kOhm behind a coupling capacitor, which gives time constants of microseconds. For a 10-cycle pulse (fs) after enable, fast-settle switches tie each slow gate to its bias line, boost legs drive the lines and the input node, and a small sequencer times the pulse from the 24 MHz system clock. The amplifier then reaches its settled gain 0.48 us after enable, where the bias resistors alone take 8.6 us (both at tt, with the extracted core).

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

The figures below come from one whole run of `signoff run signoff/micwake.toml` on this machine (`make test`), with the LNA core extracted from its layout and the bias generator, output buffer and switch drivers from their schematics. The corners are those of the specification (tt at 1.2 V and 27 C; ss at 1.08 V, 0 C and 70 C with wcs passives; ff at 1.32 V, 0 C and 70 C with bcs passives).

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| Gain, 401 to 406 MHz | at least 13 dB | 18.03 dB | ss_hot | extracted core, ac bench |
| Noise figure | at most 6 dB | 5.56 dB | ss_hot | extracted core, noise bench |
| S11 | at most -8 dB | -12.3 dB | ss_hot | extracted core, ac bench |
| Active power, settled, tone applied | at most 1.0 mW at tt | 0.961 mW | tt | extracted core, wake bench |
| Wake-up, enable to within 1 dB | at most 2 us | 0.477 us | tt | extracted core, wake bench with the sequencer in d_cosim |
| Power-down current, reference off | at most 1 uA at ff_hot | 0.365 uA | ff_hot | extracted core, pd bench (sequencer supply not included) |
| Power-down entry, 1.0 to 1.2 us after enable falls | at most 1 uA | 0.379 uA | ff_hot | extracted core, pd_entry bench |
| Chain gain in transient after wake-up | at least 13 dB | 17.85 dB | ss_hot | extracted core, wake bench |
| Gain drop at -30 dBm against -50 dBm, settled | at most 1 dB | 0.47 dB | tt | extracted core, compress bench |
| Slow gate against its line as fs falls | at most 20 mV | 9.8 mV | ss_cold | extracted core, wake bench |
| Rollett K of the core, 10 MHz to 3 GHz | above 1 | 1.356 | ss_cold | extracted core, stab bench |
| Magnitude of delta of the core | below 1 | 0.706 | ss_hot | extracted core, stab bench |
| Gain, 30 mismatch samples | at least 13 dB | 18.83 dB | tt | extracted core, ac bench |
| Stack output DC level, 30 mismatch samples | 0.35 to 0.85 V | 0.742 to 0.758 V | tt | extracted core, ac bench |
| IIP3, tones at 402 and 403 MHz (stretch) | at least -20 dBm | -19.4 dBm | tt | extracted core, tones bench |

`signoff run signoff/lna_core.toml` signs off the core alone: DRC with no errors, LVS matched, and its Rollett K (1.356 at least) and delta (0.706 at most) at the five corners on the extracted netlist. The core's area is 55,367 um2, most of it the cap_cmim units.

Extraction costs the chain 0.8 to 1.4 dB of gain, most of it through the wiring capacitance on the stack output and the Mf gate, and moves S11 at ss_hot from -16.4 dB to -12.3 dB (crossings runs on the schematic and the extracted core). The NF at ss_hot keeps 0.44 dB of margin, the same as the schematic had before the feedback repair. The input P1dB at tt is -27.3 dBm (`make p1db`, extracted core), and after a 1 us blocker at -15 dBm at ff_hot the gain is back within 1 dB in 0.38 us (`make blocker`). The corner crossings and these two runs are recorded in `doc/crossings.md`.

With fs held low (`make wake-nofs`, a 25 us run at tt with the extracted core) the chain takes 8.60 us from enable to within 1 dB of its settled output, and draws 0.970 mW in its last microsecond. The rows of the Verilog-A model, the sequencer's bench and its OpenROAD flow have no bench yet. `signoff/pending` lists every open item with its reason, and CI prints that list.

## Set-up

micwake needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Icarus Verilog, Python 3.11 with the klayout module (`PYTHON_EXE` names such a Python for the layout script, and `python3` is used otherwise), and the sign-off command `signoff`, which is a required tool of this project. Then:

```
python3 -m pip install -r requirements.txt
make build
```

The test command is `make test`. It draws the core, runs the pytest cases of the measurement code, then `signoff run signoff/lna_core.toml` (the drawn core alone) and `signoff run signoff/micwake.toml` (the chain). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the chain's verdict is SIGNOFF OPEN.

| Target | What it does |
|---|---|
| `make build` | compiles the sequencer for d_cosim (build/logic/micwake_seq.vvp) and draws the core (build/gds/lna_core.gds) |
| `make test` | pytest, then both sign-off runs |
| `make demo` | the whole chain at one corner (CORNER=tt), figures only |
| `make layout-png` | redraws doc/lna_core_layout.png from the GDS |
| `make crossings` | the shortest benches at the corner crossings, written to doc/crossings.md; outside CI |
| `make p1db` | gain against input power from -50 to -20 dBm at one corner; outside CI |
| `make blocker` | the -15 dBm blocker transient at ff_hot; outside CI |
| `make wake-nofs` | the wake bench with fs held low; outside CI |

The last full CI run (`.ci/run` on a clean clone with an empty HOME) took 9.4 minutes on 8 cores, 52 minutes of CPU time.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level micwake.spice |
| layout/ | the core's drawing script and the script of its picture |
| logic/ | the sequencer in SystemVerilog and its build script |
| benches/ | plain ngspice decks, one a bench |
| meas/ | Python measurement code (port data to S-parameters with scikit-rf, NF, wake-up envelope, compression) |
| tests/ | pytest cases of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| crossings/ | the configuration and report script of the corner crossings |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review table, design failures, crossings record and the layout picture |

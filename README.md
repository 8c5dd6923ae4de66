# micwake

micwake is a duty-cycled, inductorless low-noise amplifier macro for the 401 to 406 MHz MedRadio band on IHP SG13G2. It is the first gain stage of an implant receiver and drives the receiver's mixer input (0.3 pF in parallel with 5 kOhm) from a 1.2 V supply. The signal path is a current-reuse complementary common-source driver with a PMOS source-follower shunt feedback for the 50 Ohm input match.

What sets it apart is wake-up. Every gate in the signal path is biased through 150 kOhm behind a coupling capacitor, which gives time constants of microseconds. For a 10-cycle pulse (fs) after enable, fast-settle switches tie each slow gate to its bias line, boost legs drive the lines and the input node, and a small sequencer times the pulse from the 24 MHz system clock. The amplifier then reaches its settled gain 0.48 us after enable, where the bias resistors alone take 8.3 us (both at tt, on the schematic).

```
            enable, clk (vddd domain)
                 |
          +--------------+  bias_en, fs   +----------+  en enb fs fsb
          | micwake_seq  |--------------->| ctrl_buf |-----------------+------------+
          |  (logic/)    |                +----------+                 |            |
          +--------------+                                             v            v
                         iref  +----------+  vbn vbp vbf   +----------------+   +------------+
      10 uA reference -------->| bias_gen |--------------->|   lna_core     |   | out_buffer |--> out
                               |          |--vbb vbs--+    | Mn/Mp stack,   |-->| Mb follower|   0.3 pF || 5k
                               +----------+           |    | Mf feedback    |   +------------+
                                                      +------------------------------^
      50 Ohm port --> in ----------------------------------> (25 pF DC block)
```

## Results

All figures below are from the transistor schematics (no layout exists yet), from one whole run of `signoff run signoff/micwake.toml` on this machine, with the corners of the specification (tt at 1.2 V and 27 C; ss at 1.08 V, 0 C and 70 C with wcs passives; ff at 1.32 V, 0 C and 70 C with bcs passives).

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| Gain, 401 to 406 MHz | at least 13 dB | 18.53 dB | ss_hot | schematic, ac bench |
| Noise figure | at most 6 dB | 5.56 dB | ss_hot | schematic, noise bench |
| S11 | at most -8 dB | -17.0 dB | ss_hot | schematic, ac bench |
| Active power, settled, tone applied | at most 1.0 mW at tt | 0.929 mW | tt | schematic, wake bench |
| Wake-up, enable to within 1 dB | at most 2 us | 0.479 us | ss_cold | schematic, wake bench with the sequencer in d_cosim |
| Power-down current, reference off | at most 1 uA at ff_hot | 0.364 uA | ff_hot | schematic, pd bench (sequencer supply not included) |
| Chain gain in transient after wake-up | at least 13 dB | 18.41 dB | ss_hot | schematic, wake bench |
| Rollett K of the core, 10 MHz to 3 GHz | above 1 | 1.354 | ss_cold | schematic, stab bench |
| Magnitude of delta of the core | below 1 | 0.670 | ss_hot | schematic, stab bench |
| Gain, 30 mismatch samples | at least 13 dB | 19.30 dB | tt | schematic, ac bench |
| Stack output DC level, 30 mismatch samples | 0.35 to 0.85 V | 0.737 to 0.756 V | tt | schematic, ac bench |

With fs held low (`make wake-nofs`, a 25 us run at tt, schematic) the same chain takes 8.29 us from enable to within 1 dB of its settled output, and in its last microsecond it draws 0.943 mW, against 0.929 mW in the wake bench with fs. The rows of the model, the sequencer's bench and its OpenROAD flow have no bench yet, and the core has no layout. `signoff/pending` lists every open item with its reason, and CI prints that list.

The wake bench takes about 1.5 minutes of CPU time per corner. The last full CI run (`.ci/run` on a clean clone) took 2.1 minutes on 8 cores.

## Set-up

micwake needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Icarus Verilog, Python 3.11, and the sign-off command `signoff`, which is a required tool of this project. Then:

```
python3 -m pip install -r requirements.txt
make build
```

The test command is `make test`. It runs the pytest cases of the measurement code and `signoff run signoff/micwake.toml` on the whole configuration. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

| Target | What it does |
|---|---|
| `make build` | compiles the sequencer for d_cosim (build/logic/micwake_seq.vvp) |
| `make test` | pytest, then the whole sign-off run |
| `make demo` | the whole chain at one corner (CORNER=tt), figures only |
| `make wake-nofs` | the wake bench with fs held low, outside CI |

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level micwake.spice |
| logic/ | the sequencer in SystemVerilog and its build script |
| benches/ | plain ngspice decks, one a bench |
| meas/ | Python measurement code (port data to S-parameters with scikit-rf, NF, wake-up envelope) |
| tests/ | pytest cases of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and the design failures met so far |

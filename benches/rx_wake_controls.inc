* Receiver enable and fast-settle from bench sources, timed as the sequencer times them
* The sequencer (logic/micwake_seq.sv) asserts bias_en and fs on the second gated clock edge after
* enable and drops fs FS_CYCLES = 10 periods later. Its clock is that of system_inputs.inc (24 MHz,
* first rising edge 10 ns to 11 ns) and its enable rises at t_enable with a 1 ns edge. If enable
* rises while the clock is high, the clock gate passes a short first edge at once, which counts.

* clock count
.param clk_period = {1 / 24meg}
.param clk_edge = 10.5n
.param enable_edge = {t_enable + 0.5n}
.param enable_phase = {enable_edge - clk_edge - clk_period * floor((enable_edge - clk_edge) / clk_period)}
.param clk_after = {enable_edge - enable_phase + clk_period}
.param seq_edge = {enable_phase < clk_period / 2 ? clk_after : clk_after + clk_period}

* Edge times as the sequencer's bridges give them: 10 ps in the input bridge and 10 ps in the
* cosimulation model, 10 ps more on fs for its gate, then the output bridge's 100 ps ramp
.param t_bias_en = {seq_edge + 20p}
.param t_fs_rise = {seq_edge + 30p}
.param t_fs_fall = {seq_edge + 10 * clk_period + 30p}

* fs_allow = 0 holds fs low, to show the wake-up without fast-settle
ven_seq bias_en_o 0 pwl(0 0 {t_bias_en} 0 {t_bias_en + 100p} {vddd})
vfs_seq fs_o 0 pwl(0 0 {t_fs_rise} 0 {t_fs_rise + 100p} {fs_allow * vddd} {t_fs_fall} {fs_allow * vddd}
+ {t_fs_fall + 100p} 0)

* cell-like output resistance of the sequencer
rbias_en bias_en_o en_d 2k
rfs fs_o fs_d 2k

* reference current, turned on by bias_en as the system does
bref vdd iref i = {10u} * 0.5 * (1 + tanh(40 * (v(en_d) - {vddd / 2}) / {vddd}))

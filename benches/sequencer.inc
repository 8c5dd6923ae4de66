* system clock, enable and reset, the sequencer in Icarus, and the bench reference
.include system_inputs.inc

* sequencer
* Both bridge thresholds sit at vddd/2, so a slow edge never hands the RTL an unknown clock.
aadc [clk rst_n enable] [clk_d rst_n_d enable_d] seq_adc
.model seq_adc adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p
aseq [clk_d rst_n_d enable_d] [bias_en_d fs_raw_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/micwake_seq.vvp"] delay=10p

* fs_allow = 0 holds fs low, to show the wake-up without fast-settle
vfs_allow fs_allow 0 {fs_allow * vddd}
aallow [fs_allow] [fs_allow_d] seq_adc
afs [fs_raw_d fs_allow_d] fs_gate_d fs_and
.model fs_and d_and rise_delay=10p fall_delay=10p

adac [bias_en_d fs_gate_d ready_d] [bias_en_o fs_o ready] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=100p t_fall=100p

* The sequencer's outputs reach the macro through a cell-like output resistance.
rbias_en bias_en_o en_d 2k
rfs fs_o fs_d 2k

* reference, turned on by bias_en as the system does
bref vdd iref i = {10u} * 0.5 * (1 + tanh(40 * (v(en_d) - {vddd / 2}) / {vddd}))

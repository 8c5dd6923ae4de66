micwake sequencer RTL in d_cosim, wake-up and clear timing

* Stimulus
* The first enable edge lands 6 ns into a low phase of the clock. The clock stops for good at
* clock_stop, so the second enable pulse is cleared with fs still high and no clock running.
.param clk_period = {1 / 24meg}
.param clock_stop = 3.15u
vvddd vddd 0 {vddd}
vrst_n rst_n 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 15n 1n 1n {clk_period / 2 - 1n} {clk_period}
+ {ceil((clock_stop - 15n) / clk_period)})
rclk clk_source clk 50
ven enable 0 pwl(0 0 1u 0 1.001u {vddd} 2.5u {vddd} 2.501u 0
+ 3u 0 3.001u {vddd} 3.5u {vddd} 3.501u 0)

* Sequencer and bridges
* Bridge and model delays are cut from the 1 ns default to 10 ps, so the clear time is set by
* the bridges and the output edge alone. Both input thresholds sit at vddd/2 to avoid passing an
* unknown to the RTL on a slow edge, where an x on clk would count as a clock edge.
aadc [clk rst_n enable] [clk_d rst_n_d enable_d] seq_adc
.model seq_adc adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p
aseq [clk_d rst_n_d enable_d] [bias_en_d fs_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/micwake_seq.vvp"] delay=10p
adac [bias_en_d fs_d ready_d] [bias_en fs ready] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=100p t_fall=100p

* Highest output
boutputs outputs 0 v=max(v(bias_en), max(v(fs), v(ready)))

.control
set num_threads=1
save v(vddd) v(clk) v(enable) v(bias_en) v(fs) v(ready) v(outputs)
tran 10p 4u 0 20p

let half = v(vddd)[0] / 2

* A failed measure keeps its old value, so every result starts at -1 and is counted below
* if it is still negative.
let enable_to_bias_en = -1
let fs_width = -1
let fs_to_ready = -1
let enable_to_clear = -1
let stopped_fs_fall = -1
let stopped_enable_to_clear = -1
let idle_start = -1
let idle_running = -1
let idle_stopped = -1

* Wake-up, clock running
meas tran enable_to_bias_en trig v(enable) val=$&half rise=1 targ v(bias_en) val=$&half rise=1
meas tran fs_width trig v(fs) val=$&half rise=1 targ v(fs) val=$&half fall=1
meas tran fs_to_ready trig v(fs) val=$&half fall=1 targ v(ready) val=$&half rise=1

* Clear, clock running
meas tran enable_to_clear trig v(enable) val=$&half fall=1 targ v(outputs) val=$&half fall=1

* Clear, clock stopped during fs
* The fs measure fails unless fs was still high when enable fell.
meas tran stopped_fs_fall trig v(enable) val=$&half fall=1 td=3.2u targ v(fs) val=$&half fall=1 td=3.2u
meas tran stopped_enable_to_clear trig v(enable) val=$&half fall=1 td=3.2u
+ targ v(outputs) val=$&half fall=1 td=3.2u

* Outputs in power-down
meas tran idle_start max v(outputs) from=0 to=0.99u
meas tran idle_running max v(outputs) from=2.51u to=2.99u
meas tran idle_stopped max v(outputs) from=3.51u to=4u

let results = vector(9)
let results[0] = enable_to_bias_en
let results[1] = fs_width
let results[2] = fs_to_ready
let results[3] = enable_to_clear
let results[4] = stopped_fs_fall
let results[5] = stopped_enable_to_clear
let results[6] = idle_start
let results[7] = idle_running
let results[8] = idle_stopped
let measures_failed = mean(results lt 0) * length(results)

let idle = vector(3)
let idle[0] = idle_start
let idle[1] = idle_running
let idle[2] = idle_stopped

* Figures
let t_bias_en_ns = enable_to_bias_en * 1e9
let t_fs_ns = fs_width * 1e9
let t_ready_ns = fs_to_ready * 1e9
let t_clear_ns = enable_to_clear * 1e9
let t_clear_stopped_ns = stopped_enable_to_clear * 1e9
let idle_output_max_v = vecmax(idle)
echo "t_bias_en_ns = $&t_bias_en_ns"
echo "t_fs_ns = $&t_fs_ns"
echo "t_ready_ns = $&t_ready_ns"
echo "t_clear_ns = $&t_clear_ns"
echo "t_clear_stopped_ns = $&t_clear_stopped_ns"
echo "idle_output_max_v = $&idle_output_max_v"
echo "measures_failed = $&measures_failed"
.endc

.end

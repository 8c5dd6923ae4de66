* Synthesised sequencer on the kit's standard cells: power-down with the clock running, then wake-up

* corner, rewritten by the test for each corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 vddd=1.2
* end of corner

.option reltol=1e-4 method=gear
.include ../../build/logic/micwake_seq_cells.spice
.include ../../ip/ctrl_buf.spice

* supplies, and a reference at half the logic swing for the edge measurements
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd / 2}

* 24 MHz clock and enable with 1 ns edges through 50 Ohm; enable rises at 1 us with the clock low
vclk clk_src 0 pulse(0 {vddd} 10n 1n 1n {0.5 / 24meg - 1n} {1 / 24meg})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 1u 0 1.001u {vddd})
ren en_src enable 50
rrst vddd rst_n 1k

* Input wires. With only gate capacitance behind 50 Ohm, ngspice stopped on clk with a timestep
* too small, so each input carries 20 fF.
cclk clk 0 20f
cen enable 0 20f

xseq clk rst_n enable bias_en fs ready vddd 0 micwake_seq

* next stage: the switch drivers, and the ready line's wire
xctrl bias_en fs en enb fs_drive fsb vdd 0 ctrl_buf
cready ready 0 10f

.control
pre_set num_threads=1
set norefvalue
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
save v(half) v(bias_en) v(fs) v(ready) i(vddd)
tran 1n 2u

* power-down: outputs low, sequencer current with the clock running
meas tran out_max_pd max v(bias_en) from=0.1u to=1u
meas tran fs_max_pd max v(fs) from=0.1u to=1u
meas tran ready_max_pd max v(ready) from=0.1u to=1u
meas tran i_off avg i(vddd) from=0.5u to=1u

* wake-up sequence, in clock periods from enable
meas tran t_bias_en when v(bias_en)=v(half) rise=1
meas tran t_fs_rise when v(fs)=v(half) rise=1
meas tran t_fs_fall when v(fs)=v(half) fall=1
meas tran t_ready when v(ready)=v(half) rise=1
meas tran i_on avg i(vddd) from=1u to=2u

let pd_out_max_v = max(out_max_pd, max(fs_max_pd, ready_max_pd))
let i_pd_na = -i_off * 1e9
let iddd_active_ua = -i_on * 1e6
let bias_en_periods = (t_bias_en - 1u) * 24e6
let fs_start_periods = (t_fs_rise - t_bias_en) * 24e6
let fs_periods = (t_fs_fall - t_fs_rise) * 24e6
let ready_periods = (t_ready - t_fs_fall) * 24e6
print pd_out_max_v i_pd_na iddd_active_ua bias_en_periods fs_start_periods fs_periods ready_periods
.endc
.end

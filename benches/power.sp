* micwake power: settled active power of both supplies, tone applied, the sequencer's cells running beside the chain
.param vdd=1.2 vddd=1.2 t_enable=0.1u
.include ../ip/micwake.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* chain enabled from its operating point
iref vdd iref 10u
vbench_en en_d 0 {vddd}
vbench_fs fs_d 0 0

* 403 MHz tone at -50 dBm available, 50 Ohm source
vrf src 0 sin(0 2m 403e6)
rs src in 50

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

* sequencer on the kit's cells, cleared while enable is low, then through its pulse
* Its outputs drive only wire loads, so the chain stays at its operating point.
.include system_inputs.inc
.include ../build/logic/micwake_seq_cells.spice
xseq clk rst_n enable seq_bias_en seq_fs seq_ready vddd 0 micwake_seq
xwclk clk 0 cparasitic c=20f
xwen enable 0 cparasitic c=20f
xwbias seq_bias_en 0 cparasitic c=20f
xwfs seq_fs 0 cparasitic c=20f
xwready seq_ready 0 cparasitic c=20f

.control
save v(vdd) v(vddd) i(vdd) i(vddd) v(seq_bias_en) v(seq_fs) v(seq_ready) v(out)
* The 0.25 ns limit damps the tone, as Gear does at 10 points a period, which the supply current
* hardly sees: it reads the power 0.02% above a 0.1 ns run, in 60% of the time.
tran 0.25n 2u 0 0.25n
rusage time
let half = v(vddd)[0] / 2

* the sequencer's pulse, which must be over before the window
meas tran t_fs_rise when v(seq_fs)=$&half rise=1
meas tran t_fs_fall when v(seq_fs)=$&half fall=1
meas tran t_ready when v(seq_ready)=$&half rise=1 to=0.9u
let fs_width_ns = (t_fs_fall - t_fs_rise) * 1e9
let ready_us = t_ready * 1e6
print fs_width_ns ready_us

* both supplies over the last microsecond, and vdd over each half of it
* We use meas avg, not a charge meter. On the cells' edges a meter (a CCCS into a capacitor) read the
* vddd current 2.9% high at a 0.1 ns limit and 0.7% high at 20 ps, where meas avg moved by 0.01%.
meas tran i_vdd_avg avg i(vdd) from=1u to=2u
meas tran i_vdd_first avg i(vdd) from=1u to=1.5u
meas tran i_vdd_second avg i(vdd) from=1.5u to=2u
meas tran i_vddd_avg avg i(vddd) from=1u to=2u
let i_vdd_ua = -i_vdd_avg * 1e6
let i_vdd_first_ua = -i_vdd_first * 1e6
let i_vdd_second_ua = -i_vdd_second * 1e6
let i_vddd_ua = -i_vddd_avg * 1e6
let p_vdd_mw = i_vdd_ua * v(vdd)[0] * 1e-3
let p_vddd_mw = i_vddd_ua * v(vddd)[0] * 1e-3
let p_active_mw = p_vdd_mw + p_vddd_mw
print i_vdd_ua i_vdd_first_ua i_vdd_second_ua i_vddd_ua
print p_vdd_mw p_vddd_mw p_active_mw
.endc
.end

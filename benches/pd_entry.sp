* micwake pd_entry: supply current as enable falls after a wake-up, clock running
.param vdd=1.2 vddd=1.2 t_enable=1u
.include ../ip/micwake.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

.include sequencer_cells.inc
.param t_disable=3u

* input port terminated, no tone
rs in 0 50

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

.control
save i(vdd) i(vddd) v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.xcore.gf) v(xdut.xcore.x) v(xdut.stack)
tran 1n 5u 0 1n

* gates as the entry window closes
meas tran v_gn_entry find v(xdut.xcore.gn) at=4.2u
meas tran v_gp_entry find v(xdut.xcore.gp) at=4.2u
meas tran v_gf_entry find v(xdut.xcore.gf) at=4.2u
meas tran v_x_entry find v(xdut.xcore.x) at=4.2u
meas tran v_stack_entry find v(xdut.stack) at=4.2u

* both supplies for the post script
let idd = -i(vdd) - i(vddd)
set wr_vecnames
set wr_singlescale
wrdata pd_entry.txt idd
.endc
.end

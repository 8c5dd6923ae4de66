* micwake pd: power-down supply current, enable low, reference off, clock running
.param vdd=1.2 vddd=1.2 t_enable=1
.include ../ip/micwake.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

.include sequencer_cells.inc

* input port terminated, no tone
rs in 0 50

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

.control
save i(vdd) i(vddd) v(xdut.xcore.gp) v(xdut.stack) v(iref)
tran 1n 2u 0 1n
meas tran i_vdd_avg avg i(vdd) from=1u to=2u
meas tran i_vddd_avg avg i(vddd) from=1u to=2u
let i_seq_ua = -i_vddd_avg * 1e6
let i_pd_ua = -(i_vdd_avg + i_vddd_avg) * 1e6
print i_seq_ua i_pd_ua
meas tran v_gp_pd find v(xdut.xcore.gp) at=2u
meas tran v_stack_pd find v(xdut.stack) at=2u
.endc
.end

* micwake wake with fs held low: the wake-up that the bias resistors alone give
.param vdd=1.2 vddd=1.2 fs_allow=0 t_enable=1u
.include wake_body.inc
.include sequencer.inc

.control
save v(vdd) v(in) v(out) i(vdd) v(xdut.xcore.gp) v(xdut.xcore.x)
tran 0.1n 25u 0 0.1n

* start state, enable low
meas tran v_gp_start find v(xdut.xcore.gp) at=0.9u
meas tran v_x_start find v(xdut.xcore.x) at=0.9u

* waveforms for the post script
let vin = v(in)
let vout = v(out)
let idd = -i(vdd)
set wr_vecnames
set wr_singlescale
wrdata wake.txt vin vout idd
.endc
.end

* micwake_rx rx_pd: power-down supply current with the 2xLO clock running, reference off
.include ../ip/micwake_rx.spice
.param vdd=1.2 vddd=1.2 duty=0.5

* supplies, and the sequencer's outputs low as in power-down
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd + vddlo_offset}
ven en_d 0 0
vfs fs_d 0 0

.include lo2_clock.inc

* input port terminated, no tone, reference off
rs in 0 50
riref iref 0 1g

xdut in ifi_p ifi_n ifq_p ifq_n lo2_p lo2_n iref en_d fs_d vdd vddlo 0 micwake_rx

* IF amplifier input
cifip ifi_p 0 0.5p
cifin ifi_n 0 0.5p
cifqp ifq_p 0 0.5p
cifqn ifq_n 0 0.5p
rifi ifi_p ifi_n 50k
rifq ifq_p ifq_n 50k

* charge meters, 1 V for each pC drawn from vdd and vddlo
* The clock's edges couple pulses of both signs into vddlo, which an average of the current on
* uneven time points does not cancel to a few nA. The charge over whole clock periods does.
fqdd qdd 0 vdd 1
cqdd qdd 0 1p
rqdd qdd 0 1g
fqlo qlo 0 vddlo 1
cqlo qlo 0 1p
rqlo qlo 0 1g

.ic v(qdd)=0 v(qlo)=0

.control
save v(qdd) v(qlo)
tran 0.1n 1.01u 0 1n

* 402 clock periods, after the phase gates' stack nodes have charged from the clock
meas tran qdd1 find v(qdd) at=0.5u
meas tran qdd2 find v(qdd) at=1u
meas tran qlo1 find v(qlo) at=0.5u
meas tran qlo2 find v(qlo) at=1u
let i_vdd_na = (qdd2 - qdd1) * 1e-12 / 0.5e-6 * 1e9
let i_lo_na = (qlo2 - qlo1) * 1e-12 / 0.5e-6 * 1e9
let i_pd_ua = (i_vdd_na + i_lo_na) * 1e-3
print i_vdd_na i_lo_na i_pd_ua
.endc
.end

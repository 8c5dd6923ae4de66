* micwake_rx rx: settled conversion gain, image rejection, S11, LO leakage and power with the LO running
.include ../ip/micwake_rx.spice
.param vdd=1.2 vddd=1.2 duty=0.5

* The LO edges set the time step. A relative tolerance of 1e-3 with trtol=20 takes a third of the
* steps that the configuration's 1e-4 takes.
.options reltol=1e-3 trtol=20

* supplies and controls, enabled from the start
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd + vddlo_offset}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

.include lo2_clock.inc

* 403 MHz tone at -50 dBm available, 50 Ohm port
vrf src 0 sin(0 2m 403e6)
rs src in 50

xdut in ifi_p ifi_n ifq_p ifq_n lo2_p lo2_n iref en_d fs_d vdd vddlo 0 micwake_rx

* IF amplifier input
cifip ifi_p 0 0.5p
cifin ifi_n 0 0.5p
cifqp ifq_p 0 0.5p
cifqn ifq_n 0 0.5p
rifi ifi_p ifi_n 50k
rifq ifq_p ifq_n 50k

.include lo_latch_state.inc

.control
save v(src) v(in) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) i(vdd) i(vddlo)
* Image rejection is read over one whole IF period from 0.15 us. Over half a period it read 5 dB
* above a whole period at tt and 15 dB below it at ss_cold.
tran 25p 1.15u 0 100p
rusage time

let vsrc = v(src)
let vin = v(in)
let ifi = v(ifi_p) - v(ifi_n)
let ifq = v(ifq_p) - v(ifq_n)
let idd = -i(vdd)
let idlo = -i(vddlo)
set wr_vecnames
set wr_singlescale
wrdata rx.txt vsrc vin ifi ifq idd idlo
.endc
.end

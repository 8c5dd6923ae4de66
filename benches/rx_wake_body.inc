* micwake_rx wake-up body, shared by the rx_wake benches: one receiver woken, then enabled as its own reference
* The LO edges set the time step. A relative tolerance of 1e-3 with trtol=20 takes a third of the
* steps that the configuration's 1e-4 takes.
.options reltol=1e-3 trtol=20
.include ../ip/micwake_rx.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vddlo vddlo 0 {vdd}

.include rx_wake_controls.inc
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

* Power-down holds the divider in this same state, so it leaves the woken start as it is and
* gives the enabled start its state.
.include lo_latch_state.inc

.control
save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(vddd)

* woken
tran 25p 3.15u 0 100p
rusage time
let ifi = v(ifi_p) - v(ifi_n)
let ifq = v(ifq_p) - v(ifq_n)
set wr_vecnames
set wr_singlescale
wrdata rx_wake.txt ifi ifq

* Reference: the same receiver enabled from its operating point, fs low. The sources are altered
* rather than reparsed, because a reset would also clear the analysis time that rusage adds up.
let level = v(vddd)[0]
alter @ven_seq[pwl] = [ 0 $&level 1 $&level ]
alter @vfs_seq[pwl] = [ 0 0 1 0 ]
tran 25p 1.5u 0 100p
rusage time
let ifi = v(ifi_p) - v(ifi_n)
let ifq = v(ifq_p) - v(ifq_n)
wrdata rx_wake_ref.txt ifi ifq
.endc

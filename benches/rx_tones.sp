* micwake_rx rx_tones: two-tone intermodulation at IF, tones at 403.0 and 403.2 MHz
.include ../ip/micwake_rx.spice
.param vdd=1.2 vddd=1.2 duty=0.5
.param pin_dbm=-40
.options reltol=1e-3 trtol=20

* supplies and controls, enabled from the start
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

.include lo2_clock.inc

* two tones from a 50 Ohm port, each at pin_dbm available (peak open-circuit voltage sqrt(8 Rs P))
.param v_tone = {sqrt(8 * 50 * 1m * pwr(10, pin_dbm / 10))}
vlow src_low 0 sin(0 {v_tone} 403.0e6)
vhigh src src_low sin(0 {v_tone} 403.2e6)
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

* The products at 0.8 and 1.4 MHz IF need a whole period of the 0.2 MHz spacing, so the run
* holds 5 us after the IF loads settle.
.control
save v(src) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)
tran 25p 5.15u 0 100p
rusage time

let vsrc = v(src)
let ifi = v(ifi_p) - v(ifi_n)
let ifq = v(ifq_p) - v(ifq_n)
set wr_vecnames
set wr_singlescale
wrdata rx_tones.txt vsrc ifi ifq
.endc
.end

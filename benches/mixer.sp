* micwake_rx mixer: image rejection of the mixer and LO path, driven through the stack's output impedance
.include ../ip/ctrl_buf.spice
.include ../ip/bias_gen.spice
.include ../ip/iq_mixer.spice
.include ../ip/lo_gen.spice
.include ../ip/rx_wires.spice
.param vdd=1.2 vddd=1.2 duty=0.5

* The LO edges set the time step. A relative tolerance of 1e-3 with trtol=20 takes a third of the
* steps that the configuration's 1e-4 takes.
.options reltol=1e-3 trtol=20

* supplies and controls, enabled from the start
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

xctrl en_d fs_d en enb fs fsb vdd 0 ctrl_buf
xbias iref en enb fs fsb vbn vbp vbf vbb vbs vdd 0 bias_gen

.include lo2_clock.inc
xlo lo2_p lo2_n en enb lo_ip lo_qp lo_in lo_qn vddlo 0 lo_gen
.ic v(xlo.m)={vdd} v(xlo.mb)=0 v(xlo.s)=0 v(xlo.sb)={vdd}

* stack output: 403 MHz at the level that -50 dBm gives at tt, through the stack's output
* impedance at 403 MHz and tt (597 Ohm in parallel with 0.277 pF, extracted core, input in 50 Ohm)
vstack src 0 dc 0.75 sin(0.75 9.5m 403e6)
rstack src a 597
cstack src a 0.277p

xmix a vbn lo_ip lo_qp lo_in lo_qn ifi_p ifi_n ifq_p ifq_n fs fsb en enb vdd 0 iq_mixer
xwires a lo_ip lo_qp lo_in lo_qn ifi_p ifi_n ifq_p ifq_n 0 rx_wires

* IF amplifier input
cifip ifi_p 0 0.5p
cifin ifi_n 0 0.5p
cifqp ifq_p 0 0.5p
cifqn ifq_n 0 0.5p
rifi ifi_p ifi_n 50k
rifq ifq_p ifq_n 50k

.control
save v(a) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)
tran 25p 0.65u 0 100p
rusage time

let vin = v(a)
let ifi = v(ifi_p) - v(ifi_n)
let ifq = v(ifq_p) - v(ifq_n)
set wr_vecnames
set wr_singlescale
wrdata mixer.txt vin ifi ifq
.endc
.end

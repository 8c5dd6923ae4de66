* micwake_rx wake-up body, shared by the rx_wake benches: the woken receiver and a settled reference
* The LO edges set the time step. A relative tolerance of 1e-3 with trtol=20 takes a third of the
* steps that the configuration's 1e-4 takes. In a circuit with XSPICE devices (the sequencer's
* bridges) ngspice lowers trtol to 1 unless xtrtol is set, which more than doubles the run, so
* xtrtol gives back the rx bench's 20.
.options reltol=1e-3 trtol=20
.include ../ip/micwake_rx.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vddlo vddlo 0 {vdd}

* sequencer in Icarus, clock, enable and the woken receiver's reference current
.include sequencer.inc
.include lo2_clock.inc

* 403 MHz tone at -50 dBm available, one 50 Ohm port into each receiver
vrf src 0 sin(0 2m 403e6)
rs src in 50
rsref src in_ref 50

* woken receiver
xdut in ifi_p ifi_n ifq_p ifq_n lo2_p lo2_n iref en_d fs_d vdd vddlo 0 micwake_rx
cifip ifi_p 0 0.5p
cifin ifi_n 0 0.5p
cifqp ifq_p 0 0.5p
cifqn ifq_n 0 0.5p
rifi ifi_p ifi_n 50k
rifq ifq_p ifq_n 50k

* settled reference, enabled from the start
xref in_ref rifi_p rifi_n rifq_p rifq_n lo2_p lo2_n iref_ref en_ref 0 vdd vddlo 0 micwake_rx
iref_ref vdd iref_ref 10u
ven_ref en_ref 0 {vddd}
crifip rifi_p 0 0.5p
crifin rifi_n 0 0.5p
crifqp rifq_p 0 0.5p
crifqn rifq_n 0 0.5p
rrifi rifi_p rifi_n 50k
rrifq rifq_p rifq_n 50k

* the reference's divider state at t = 0, as lo_latch_state.inc gives the rx bench's
.ic v(xref.xlo.m)={vdd} v(xref.xlo.mb)=0 v(xref.xlo.s)=0 v(xref.xlo.sb)={vdd}

.control
set xtrtol=20
save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(rifi_p) v(rifi_n) v(rifq_p) v(rifq_n) v(xdut.fs)
tran 25p 3.15u 0 100p
rusage time

let ifi = v(ifi_p) - v(ifi_n)
let ifq = v(ifq_p) - v(ifq_n)
let ifi_ref = v(rifi_p) - v(rifi_n)
let ifq_ref = v(rifq_p) - v(rifq_n)
set wr_vecnames
set wr_singlescale
wrdata rx_wake.txt ifi ifq ifi_ref ifq_ref
.endc

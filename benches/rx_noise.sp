* micwake_rx rx_noise: noise figure estimate from .noise, the LNA into the mixer plus the mixer referred back
.include ../ip/micwake_rx.spice
.param vdd=1.2 vddd=1.2 duty=0.5

* supplies and controls, enabled from the start
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

* LO held in the lo_ip slot: lo2_n high, lo2_p low, divider in the state that selects lo_ip
vlo2p lo2_p 0 0
vlo2n lo2_n 0 {vdd}
.nodeset v(xdut.xlo.m)={vdd} v(xdut.xlo.mb)=0 v(xdut.xlo.s)=0 v(xdut.xlo.sb)={vdd}

* 50 Ohm port, noiseless so that F is computed against 4kT Rs at 290 K
vrf src 0 dc 0 ac 1
rs src in 50 noisy=0

xdut in ifi_p ifi_n ifq_p ifq_n lo2_p lo2_n iref en_d fs_d vdd vddlo 0 micwake_rx

* IF amplifier input
cifip ifi_p 0 0.5p
cifin ifi_n 0 0.5p
cifqp ifq_p 0 0.5p
cifqn ifq_n 0 0.5p
rifi ifi_p ifi_n 50k
rifq ifq_p ifq_n 50k

.control
op
let gm_mg = @n.xdut.xmix.xmg.nsg13_lv_nmos[gm]
let gm_mg_ms = gm_mg * 1e3
let id_mg_ua = @n.xdut.xmix.xmg.nsg13_lv_nmos[ids] * 1e6
let v_lo_i_v = v(xdut.lo_ip) + v(xdut.lo_in)
print gm_mg_ms id_mg_ua v_lo_i_v

* stack output over the source's open-circuit voltage
ac lin 1 403e6 403e6
let gs = mag(v(xdut.stack))

noise v(xdut.stack) vrf lin 1 403e6 403e6
setplot noise1
let gs_db = db(ac1.gs)
let kt0 = 1.380649e-23 * 290
let kt = 1.380649e-23 * 300.15
let f_lna = 1 + onoise_spectrum^2 / (4 * kt0 * 50 * ac1.gs^2)
let nf_lna_db = 10 * log10(f_lna)

* The mixer's noise at the stack output. Mg's drain noise is folded by the LO waveform, whose mean
* square is 0.5 against a fundamental of 0.45, and each IF load adds 4kT R_IF at the output, which
* the conversion gain 0.45 gm R_IF refers back (R_IF 3.4k, the load with half the pair resistor).
* Device noise at 300 K, gamma of 1, so the figure is an estimate at tt.
let e2_mix = 4 * kt * (0.5 / (0.45^2 * op1.gm_mg) + 2 / (0.45^2 * op1.gm_mg^2 * 3.4e3))
let f_rx_est = f_lna + e2_mix / (4 * kt0 * 50 * ac1.gs^2)
let nf_rx_est_db = 10 * log10(f_rx_est)
print gs_db nf_lna_db nf_rx_est_db
.endc
.end

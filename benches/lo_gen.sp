lo_gen: phase widths, spacing, edges and supply current at 804 MHz into the mixer's switch gates, then power-down
.include ../ip/ctrl_buf.spice
.include ../ip/bias_gen.spice
.include ../ip/iq_mixer.spice
.include ../ip/lo_gen.spice
.include ../ip/rx_wires.spice
.param vdd=1.2 vddd=1.2 duty=0.5

* powerdown=1 runs the power-down case
.param powerdown=0

* supplies and controls
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd + vddlo_offset}
iref vdd iref 10u
ven en_d 0 {vddd*(1-powerdown)}
vfs fs_d 0 0

xctrl en_d fs_d en enb fs fsb vdd 0 ctrl_buf
xbias iref en enb fs fsb vbn vbp vbf vbb vbs vdd 0 bias_gen

.include lo2_clock.inc
xdut lo2_p lo2_n en enb lo_ip lo_qp lo_in lo_qn vddlo 0 lo_gen

* the mixer as the receiver holds it, its input at the stack's DC level through the stack's
* output impedance, and the wires between the cells
vstack src 0 0.75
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

* vddlo charge meter
* fsup copies the vddlo current into csup, 1 V for each pC drawn. rsup only gives the
* node a DC path.
fsup qsup 0 vddlo 1
csup qsup 0 1p
rsup qsup 0 1g

* divider state at t = 0, the power-down state
* With lo2_n high at t = 0 this puts lo_ip high at the operating point, so Mg's drain starts at
* its running level. The IF loads still settle from there with 22 ns, so the reading starts at 90 ns.
.ic v(xdut.m)={vdd} v(xdut.mb)=0 v(xdut.s)=0 v(xdut.sb)={vdd}

.control
save v(vddlo) v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) v(qsup)
let tlo = 2/804e6

* running, read over four LO periods after 90 ns
tran 2p 100n 0 5p
let nip = v(lo_ip) / v(vddlo)
let nqp = v(lo_qp) / v(vddlo)
let nin = v(lo_in) / v(vddlo)
let nqn = v(lo_qn) / v(vddlo)
let tend = 90n + 4 * tlo
meas tran q_on1 find v(qsup) at=90n
meas tran q_on2 find v(qsup) at=$&tend
let i_mean = (q_on2 - q_on1) * 1p / (tend - 90n)

* crossings from one lo_ip rise onwards, so the delays show the order
meas tran t_ip when nip=0.5 rise=1 td=90n
meas tran t_qp when nqp=0.5 rise=1 td=$&t_ip
meas tran t_in when nin=0.5 rise=1 td=$&t_qp
meas tran t_qn when nqn=0.5 rise=1 td=$&t_in
meas tran t_ip2 when nip=0.5 rise=1 td=$&t_qn
meas tran f_ip when nip=0.5 fall=1 td=$&t_ip
meas tran f_qp when nqp=0.5 fall=1 td=$&t_qp
meas tran f_in when nin=0.5 fall=1 td=$&t_in
meas tran f_qn when nqn=0.5 fall=1 td=$&t_qn

* edge times, each read on the edge of its own crossing above
foreach x ip qp in qn
  let tr0 = t_$x - 100p
  let tf0 = f_$x - 100p
  meas tran r_$x trig n$x val=0.1 rise=1 td=$&tr0 targ n$x val=0.9 rise=1 td=$&tr0
  meas tran e_$x trig n$x val=0.9 fall=1 td=$&tf0 targ n$x val=0.1 fall=1 td=$&tf0
end

let width_ip_ps = (f_ip - t_ip) * 1e12
let width_qp_ps = (f_qp - t_qp) * 1e12
let width_in_ps = (f_in - t_in) * 1e12
let width_qn_ps = (f_qn - t_qn) * 1e12
let ip_to_qp_ps = (t_qp - t_ip) * 1e12
let qp_to_in_ps = (t_in - t_qp) * 1e12
let in_to_qn_ps = (t_qn - t_in) * 1e12
let qn_to_ip_ps = (t_ip2 - t_qn) * 1e12
let lo_period_ps = (t_ip2 - t_ip) * 1e12

* quadrature, the largest departure of an edge spacing from a quarter period
let quarter_ps = lo_period_ps / 4
let quad_skew_ps = abs(ip_to_qp_ps - quarter_ps)
foreach spacing qp_to_in_ps in_to_qn_ps qn_to_ip_ps
  let skew = abs($spacing - quarter_ps)
  if skew > quad_skew_ps
    let quad_skew_ps = skew
  end
end

let rise_max_ps = r_ip
if r_qp > rise_max_ps
  let rise_max_ps = r_qp
end
if r_in > rise_max_ps
  let rise_max_ps = r_in
end
if r_qn > rise_max_ps
  let rise_max_ps = r_qn
end
let rise_max_ps = rise_max_ps * 1e12
let fall_max_ps = e_ip
if e_qp > fall_max_ps
  let fall_max_ps = e_qp
end
if e_in > fall_max_ps
  let fall_max_ps = e_in
end
if e_qn > fall_max_ps
  let fall_max_ps = e_qn
end
let fall_max_ps = fall_max_ps * 1e12
let edge_max_ps = rise_max_ps
if fall_max_ps > edge_max_ps
  let edge_max_ps = fall_max_ps
end
let i_vddlo_ua = i_mean * 1e6
let p_lo_mw = i_mean * v(vddlo)[0] * 1e3
print width_ip_ps width_qp_ps width_in_ps width_qn_ps
print ip_to_qp_ps qp_to_in_ps in_to_qn_ps qn_to_ip_ps lo_period_ps quad_skew_ps
print rise_max_ps fall_max_ps edge_max_ps i_vddlo_ua p_lo_mw

* power-down, clock still running
* The mean comes from the charge on csup over whole clock periods. An average of the
* current itself reads tens of nA of integration error from the edge currents. The clock
* charges the floating stack nodes of the phase gates for a few hundred ns after the
* operating point, so the window starts at 300 ns.
alterparam powerdown=1
reset
tran 10p 400n 0 50p
let tclk = 1/804e6
let t1 = 240 * tclk
let t2 = 320 * tclk
meas tran q1 find v(qsup) at=$&t1
meas tran q2 find v(qsup) at=$&t2
let i_pd_na = (q2 - q1) * 1p / (t2 - t1) * 1e9
meas tran v_ip max v(lo_ip) from=5n to=$&t2
meas tran v_qp max v(lo_qp) from=5n to=$&t2
meas tran v_in max v(lo_in) from=5n to=$&t2
meas tran v_qn max v(lo_qn) from=5n to=$&t2
let lo_pd_mv = v_ip
if v_qp > lo_pd_mv
  let lo_pd_mv = v_qp
end
if v_in > lo_pd_mv
  let lo_pd_mv = v_in
end
if v_qn > lo_pd_mv
  let lo_pd_mv = v_qn
end
let lo_pd_mv = lo_pd_mv * 1e3
print i_pd_na lo_pd_mv
rusage time
.endc
.end

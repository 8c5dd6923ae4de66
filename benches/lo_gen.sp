lo_gen: phase widths, spacing, edges and supply current at 804 MHz, then power-down
.include ../ip/lo_gen.spice

* clock shape
* duty is the high time of lo2_p at mid-swing. lo2_n is lo2_p shifted by half a period and
* a further skew, or with complement=1 the inverse of lo2_p, whose crossings coincide.
.param duty=0.5 skew=0 complement=0
.param tclk={1/804e6} tedge=50p
.param pw_n={(complement*(1-duty) + (1-complement)*duty)*tclk - tedge}
.param td_n={complement*(duty+0.5)*tclk}

* powerdown=1 runs the power-down case, wsw is the width of each mixer switch
.param powerdown=0 wsw=20u

* supplies and enable
vddlo vddlo 0 {vdd}
ven en 0 {vdd*(1-powerdown)}
venb enb 0 {vdd*powerdown}

* 2LO clock through 50 Ohm
* lo2_p starts half a period late, so both pins are low at t = 0 and both latches hold
* their initial state through the operating point.
vclkp srcp 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {duty*tclk-tedge} {tclk})
vclkn srcn 0 pulse(0 {vdd} {td_n+skew} {tedge} {tedge} {pw_n} {tclk})
rclkp srcp lo2_p 50
rclkn srcn lo2_n 50
xwclkp lo2_p 0 cparasitic c=20f
xwclkn lo2_n 0 cparasitic c=20f

xdut lo2_p lo2_n en enb lo_ip lo_qp lo_in lo_qn vddlo 0 lo_gen

* mixer switches, source and drain at their levels in the mixer
vsw_s sw_s 0 0.55
vsw_d sw_d 0 1.0
xswip sw_d lo_ip sw_s 0 sg13_lv_nmos w={wsw} l=0.13u ng={wsw/5u}
xswqp sw_d lo_qp sw_s 0 sg13_lv_nmos w={wsw} l=0.13u ng={wsw/5u}
xswin sw_d lo_in sw_s 0 sg13_lv_nmos w={wsw} l=0.13u ng={wsw/5u}
xswqn sw_d lo_qn sw_s 0 sg13_lv_nmos w={wsw} l=0.13u ng={wsw/5u}

* vddlo charge meter
* fsup copies the vddlo current into csup, 1 V for each pC drawn. rsup only gives the
* node a DC path.
fsup qsup 0 vddlo 1
csup qsup 0 1p
rsup qsup 0 1g

* divider state at t = 0, the power-down state
.ic v(xdut.m)={vdd} v(xdut.mb)=0 v(xdut.s)=0 v(xdut.sb)={vdd}

.control
save v(vddlo) v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) v(qsup)
let tlo = 2/804e6

* running, read over four LO periods after 20 ns
tran 2p 30n 0 5p
let nip = v(lo_ip) / v(vddlo)
let nqp = v(lo_qp) / v(vddlo)
let nin = v(lo_in) / v(vddlo)
let nqn = v(lo_qn) / v(vddlo)
let tend = 20n + 4 * tlo
meas tran q_on1 find v(qsup) at=20n
meas tran q_on2 find v(qsup) at=$&tend
let i_mean = (q_on2 - q_on1) * 1p / (tend - 20n)

* crossings from one lo_ip rise onwards, so the delays show the order
meas tran t_ip when nip=0.5 rise=1 td=20n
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
let i_vddlo_ua = i_mean * 1e6
let p_lo_mw = i_mean * v(vddlo)[0] * 1e3
print width_ip_ps width_qp_ps width_in_ps width_qn_ps
print ip_to_qp_ps qp_to_in_ps in_to_qn_ps qn_to_ip_ps lo_period_ps
print rise_max_ps fall_max_ps i_vddlo_ua p_lo_mw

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
.endc
.end

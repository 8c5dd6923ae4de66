* iq_mixer block: settled conversion at 1 MHz IF from the stack output, LO from ideal pulses
.param vdd=1.2 vddd=1.2
.include ../ip/bias_gen.spice
.include ../ip/iq_mixer.spice

* The stack's output impedance at 403 MHz and tt, 597 Ohm in parallel with 0.277 pF, with
* the LNA input terminated in 50 Ohm. The source sits at the stack's DC level at tt.
.param va_dc=0.75 va_amp=10m frf=403e6
.param tlo=2.4876n tw=622p tedge=50p

* supplies and controls
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
venb enb 0 0
vfs fs 0 0
vfsb fsb 0 {vdd}

xbias iref en enb fs fsb vbn vbp vbf vbb vbs vdd 0 bias_gen

* stack output
vsrc src 0 dc {va_dc} sin({va_dc} {va_amp} {frf})
rsrc src a 597
csrc src a 0.277p

* LO phases, 622 ps wide at mid-swing
* lo_ip starts high, so that the operating point already has Mg conducting through one
* switch. Started with every switch off, the switch node steps by 0.6 V and kicks the
* Mg gate through Cgd, which then takes the gate's 230 ns to recover.
vlip slip 0 pulse({vdd} 0 {tw} {tedge} {tedge} {tlo-tw-tedge} {tlo})
vlqp slqp 0 pulse(0 {vdd} {tw} {tedge} {tedge} {tw-tedge} {tlo})
vlin slin 0 pulse(0 {vdd} {2*tw} {tedge} {tedge} {tw-tedge} {tlo})
vlqn slqn 0 pulse(0 {vdd} {3*tw} {tedge} {tedge} {tw-tedge} {tlo})
rlip slip lo_ip 50
rlqp slqp lo_qp 50
rlin slin lo_in 50
rlqn slqn lo_qn 50
clip lo_ip 0 2f
clqp lo_qp 0 2f
clin lo_in 0 2f
clqn lo_qn 0 2f

xdut a vbn lo_ip lo_qp lo_in lo_qn ifi_p ifi_n ifq_p ifq_n fs fsb en enb vddm 0 iq_mixer

* IF amplifier input
cip ifi_p 0 0.5p
cin ifi_n 0 0.5p
cqp ifq_p 0 0.5p
cqn ifq_n 0 0.5p
ri ifi_p ifi_n 50k
rq ifq_p ifq_n 50k

.control
save v(a) v(vbn) v(xdut.g) v(xdut.sw) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) i(vddm)
tran 10p 0.7u 0 40p

* window of half an IF period after the loads have settled
let fif = 403e6 - 1/2.4876e-9
let t1 = 0.2e-6
let t2 = t1 + 0.5/fif
let span = t2 - t1
let inside = (time ge t1) * (time le t2)
let ibranch = -i(vddm)*inside
let vg = v(xdut.g)*inside
let vline = v(vbn)*inside
let vsw = v(xdut.sw)*inside
let vip = v(ifi_p)*inside
let vin = v(ifi_n)*inside
let vqp = v(ifq_p)*inside
let vqn = v(ifq_n)*inside
let va = v(a)*inside

* DC levels
let last = length(time) - 1
let i_branch_ua = integ(ibranch)[last]/span*1e6
let vbn_v = integ(vline)[last]/span
let gate_v = integ(vg)[last]/span
let gate_err_mv = (gate_v - vbn_v)*1e3
let drain_v = integ(vsw)[last]/span
let drain_min_v = vecmin(v(xdut.sw)*inside + 10*(1 - inside))
let ifi_cm_v = 0.5*integ(vip + vin)[last]/span
let ifq_cm_v = 0.5*integ(vqp + vqn)[last]/span
let a_v = integ(va)[last]/span

* stack output amplitude at 403 MHz
let ca = integ((v(a) - a_v)*cos(2*pi*403e6*time)*inside)[last]
let sa = integ((v(a) - a_v)*sin(2*pi*403e6*time)*inside)[last]
let amp_a_mv = 2e3*sqrt(ca^2 + sa^2)/span

* I and Q fitted as DC plus a sine at the IF
* Half a period leaves the DC term correlated with the sine term, so the three
* coefficients come from the normal equations, solved by Cramer's rule.
let cosine = cos(2*pi*fif*(time - t1))*inside
let sine = sin(2*pi*fif*(time - t1))*inside
let g11 = span
let g12 = integ(cosine)[last]
let g13 = integ(sine)[last]
let g22 = integ(cosine*cosine)[last]
let g23 = integ(cosine*sine)[last]
let g33 = integ(sine*sine)[last]
let det = g11*(g22*g33 - g23^2) - g12*(g12*g33 - g23*g13) + g13*(g12*g23 - g22*g13)

let vi = v(ifi_p) - v(ifi_n)
let b1 = integ(vi*inside)[last]
let b2 = integ(vi*cosine)[last]
let b3 = integ(vi*sine)[last]
let xi = (g11*(b2*g33 - g23*b3) - b1*(g12*g33 - g23*g13) + g13*(g12*b3 - b2*g13))/det
let yi = (g11*(g22*b3 - b2*g23) - g12*(g12*b3 - b2*g13) + b1*(g12*g23 - g22*g13))/det

let vq = v(ifq_p) - v(ifq_n)
let b1 = integ(vq*inside)[last]
let b2 = integ(vq*cosine)[last]
let b3 = integ(vq*sine)[last]
let xq = (g11*(b2*g33 - g23*b3) - b1*(g12*g33 - g23*g13) + g13*(g12*b3 - b2*g13))/det
let yq = (g11*(g22*b3 - b2*g23) - g12*(g12*b3 - b2*g13) + b1*(g12*g23 - g22*g13))/det

let amp_i_mv = 1e3*sqrt(xi^2 + yi^2)
let amp_q_mv = 1e3*sqrt(xq^2 + yq^2)
let gain_i_db = 20*log10(amp_i_mv/amp_a_mv)
let gain_q_db = 20*log10(amp_q_mv/amp_a_mv)
let phase_qi_deg = ph((xq - j(yq))/(xi - j(yi)))*180/pi

* image rejection from the amplitude ratio and the signed phase, Q leading I by 90 degrees
let ratio_qi = amp_q_mv/amp_i_mv
let cross_qi = 2*ratio_qi*cos((phase_qi_deg - 90)*pi/180)
let irr_db = 10*log10((1 + cross_qi + ratio_qi^2)/(1 - cross_qi + ratio_qi^2))

print i_branch_ua vbn_v gate_v gate_err_mv drain_v drain_min_v
print ifi_cm_v ifq_cm_v
print amp_a_mv amp_i_mv amp_q_mv gain_i_db gain_q_db phase_qi_deg
print irr_db
.endc
.end

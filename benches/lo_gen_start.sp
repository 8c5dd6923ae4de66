* lo_gen start-up: enable at eight phases of the 2xLO clock, each copy from power-down
.include ../ip/ctrl_buf.spice
.include ../ip/lo_gen.spice
.include ../ip/rx_wires.spice
.param vdd=1.2 vddd=1.2

* Eight copies of the switch drivers and LO path, each with its own 50 Ohm clock resistors and
* its four outputs on mixer switch gates through the LO wires. Their enables rise an eighth of a
* 2xLO period apart, through the sequencer's 2 kOhm output with a 100 ps edge, so that one of them
* meets every part of the clock cycle. A copy has started when lo_ip runs at the LO rate, not at 2xLO.
.subckt start_copy en_d lo2p_src lo2n_src lo_ip lo_qp vdd vss
rclkp lo2p_src lo2_p 50
rclkn lo2n_src lo2_n 50
xwclkp lo2_p vss cparasitic c=20f
xwclkn lo2_n vss cparasitic c=20f
xctrl en_d vss en enb fs fsb vdd vss ctrl_buf
xlo lo2_p lo2_n en enb lo_ip lo_qp lo_in lo_qn vdd vss lo_gen
xwires vss lo_ip lo_qp lo_in lo_qn vss vss vss vss vss rx_wires   $ LO wires only
vsw_s sw_s vss 0.55
vsw_d sw_d vss 1.0
xswip sw_d lo_ip sw_s vss sg13_lv_nmos w=20u l=0.13u ng=4
xswqp sw_d lo_qp sw_s vss sg13_lv_nmos w=20u l=0.13u ng=4
xswin sw_d lo_in sw_s vss sg13_lv_nmos w=20u l=0.13u ng=4
xswqn sw_d lo_qn sw_s vss sg13_lv_nmos w=20u l=0.13u ng=4
.ends start_copy

vdd vdd 0 {vdd}

* 2xLO clock, lo2_n high at t = 0 as in the receiver benches
.param tclk = {1 / 804meg} tedge = 50p
vlo2p lo2p_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk / 2 - tedge} {tclk})
vlo2n lo2n_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk / 2 - tedge} {tclk})

* enables, the first at t0
.param t0 = 5n
.param step = {tclk / 8}
ven0 e0 0 pwl(0 0 {t0} 0 {t0 + 100p} {vddd})
ven1 e1 0 pwl(0 0 {t0 + 1 * step} 0 {t0 + 1 * step + 100p} {vddd})
ven2 e2 0 pwl(0 0 {t0 + 2 * step} 0 {t0 + 2 * step + 100p} {vddd})
ven3 e3 0 pwl(0 0 {t0 + 3 * step} 0 {t0 + 3 * step + 100p} {vddd})
ven4 e4 0 pwl(0 0 {t0 + 4 * step} 0 {t0 + 4 * step + 100p} {vddd})
ven5 e5 0 pwl(0 0 {t0 + 5 * step} 0 {t0 + 5 * step + 100p} {vddd})
ven6 e6 0 pwl(0 0 {t0 + 6 * step} 0 {t0 + 6 * step + 100p} {vddd})
ven7 e7 0 pwl(0 0 {t0 + 7 * step} 0 {t0 + 7 * step + 100p} {vddd})
r0 e0 en_d0 2k
r1 e1 en_d1 2k
r2 e2 en_d2 2k
r3 e3 en_d3 2k
r4 e4 en_d4 2k
r5 e5 en_d5 2k
r6 e6 en_d6 2k
r7 e7 en_d7 2k
x0 en_d0 lo2p_src lo2n_src ip0 qp0 vdd 0 start_copy
x1 en_d1 lo2p_src lo2n_src ip1 qp1 vdd 0 start_copy
x2 en_d2 lo2p_src lo2n_src ip2 qp2 vdd 0 start_copy
x3 en_d3 lo2p_src lo2n_src ip3 qp3 vdd 0 start_copy
x4 en_d4 lo2p_src lo2n_src ip4 qp4 vdd 0 start_copy
x5 en_d5 lo2p_src lo2n_src ip5 qp5 vdd 0 start_copy
x6 en_d6 lo2p_src lo2n_src ip6 qp6 vdd 0 start_copy
x7 en_d7 lo2p_src lo2n_src ip7 qp7 vdd 0 start_copy

.control
save v(ip0) v(ip1) v(ip2) v(ip3) v(ip4) v(ip5) v(ip6) v(ip7) v(qp0) v(qp1) v(qp2) v(qp3) v(qp4) v(qp5) v(qp6) v(qp7) v(vdd)
tran 5p 40n 0 20p
let half = v(vdd)[0] / 2
* Four lo_ip periods from 25 ns, 20 ns after the last enable, and lo_qp a quarter LO period after lo_ip
let stuck = 0
let ratio_min = 10
let ratio_max = 0
let lo_period = 1 / 402e6
foreach k 0 1 2 3 4 5 6 7
  meas tran t1_$k when v(ip$k)=$&half rise=1 td=25n
  meas tran t5_$k when v(ip$k)=$&half rise=5 td=25n
  meas tran tq_$k when v(qp$k)=$&half rise=1 td=25n
  let ratio = (t5_$k - t1_$k) / (4 * lo_period)
  let lag = (tq_$k - t1_$k) / lo_period
  if abs(ratio - 1) > 0.01 or abs(lag - 0.25) > 0.02
    let stuck = stuck + 1
  end
  if ratio < ratio_min
    let ratio_min = ratio
  end
  if ratio > ratio_max
    let ratio_max = ratio
  end
end
print stuck ratio_min ratio_max
.endc
.end

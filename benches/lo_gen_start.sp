* lo_gen start-up: enable at 32 phases of the 2xLO clock, each copy from power-down
.include ../ip/ctrl_buf.spice
.include ../ip/lo_gen.spice
.include ../ip/rx_wires.spice
.param vdd=1.2 vddd=1.2

* 32 copies of the switch drivers and LO path, each with its own 50 Ohm clock resistors and
* its four outputs on mixer switch gates through the LO wires. Their enables rise 1/32 of a
* 2xLO period (39 ps) apart, through the sequencer's 2 kOhm output with a 100 ps edge, so that
* they meet every part of the clock cycle. Eight phases were too coarse: at the slow corners a
* window about 60 ps wide locks the divider at 2xLO, and it fell between them (doc/failures.md).
* A copy has started when lo_ip runs at the LO rate, not at 2xLO.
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
.param step = {tclk / 32}
ven0 e0 0 pwl(0 0 {t0} 0 {t0 + 100p} {vddd})
ven1 e1 0 pwl(0 0 {t0 + 1 * step} 0 {t0 + 1 * step + 100p} {vddd})
ven2 e2 0 pwl(0 0 {t0 + 2 * step} 0 {t0 + 2 * step + 100p} {vddd})
ven3 e3 0 pwl(0 0 {t0 + 3 * step} 0 {t0 + 3 * step + 100p} {vddd})
ven4 e4 0 pwl(0 0 {t0 + 4 * step} 0 {t0 + 4 * step + 100p} {vddd})
ven5 e5 0 pwl(0 0 {t0 + 5 * step} 0 {t0 + 5 * step + 100p} {vddd})
ven6 e6 0 pwl(0 0 {t0 + 6 * step} 0 {t0 + 6 * step + 100p} {vddd})
ven7 e7 0 pwl(0 0 {t0 + 7 * step} 0 {t0 + 7 * step + 100p} {vddd})
ven8 e8 0 pwl(0 0 {t0 + 8 * step} 0 {t0 + 8 * step + 100p} {vddd})
ven9 e9 0 pwl(0 0 {t0 + 9 * step} 0 {t0 + 9 * step + 100p} {vddd})
ven10 e10 0 pwl(0 0 {t0 + 10 * step} 0 {t0 + 10 * step + 100p} {vddd})
ven11 e11 0 pwl(0 0 {t0 + 11 * step} 0 {t0 + 11 * step + 100p} {vddd})
ven12 e12 0 pwl(0 0 {t0 + 12 * step} 0 {t0 + 12 * step + 100p} {vddd})
ven13 e13 0 pwl(0 0 {t0 + 13 * step} 0 {t0 + 13 * step + 100p} {vddd})
ven14 e14 0 pwl(0 0 {t0 + 14 * step} 0 {t0 + 14 * step + 100p} {vddd})
ven15 e15 0 pwl(0 0 {t0 + 15 * step} 0 {t0 + 15 * step + 100p} {vddd})
ven16 e16 0 pwl(0 0 {t0 + 16 * step} 0 {t0 + 16 * step + 100p} {vddd})
ven17 e17 0 pwl(0 0 {t0 + 17 * step} 0 {t0 + 17 * step + 100p} {vddd})
ven18 e18 0 pwl(0 0 {t0 + 18 * step} 0 {t0 + 18 * step + 100p} {vddd})
ven19 e19 0 pwl(0 0 {t0 + 19 * step} 0 {t0 + 19 * step + 100p} {vddd})
ven20 e20 0 pwl(0 0 {t0 + 20 * step} 0 {t0 + 20 * step + 100p} {vddd})
ven21 e21 0 pwl(0 0 {t0 + 21 * step} 0 {t0 + 21 * step + 100p} {vddd})
ven22 e22 0 pwl(0 0 {t0 + 22 * step} 0 {t0 + 22 * step + 100p} {vddd})
ven23 e23 0 pwl(0 0 {t0 + 23 * step} 0 {t0 + 23 * step + 100p} {vddd})
ven24 e24 0 pwl(0 0 {t0 + 24 * step} 0 {t0 + 24 * step + 100p} {vddd})
ven25 e25 0 pwl(0 0 {t0 + 25 * step} 0 {t0 + 25 * step + 100p} {vddd})
ven26 e26 0 pwl(0 0 {t0 + 26 * step} 0 {t0 + 26 * step + 100p} {vddd})
ven27 e27 0 pwl(0 0 {t0 + 27 * step} 0 {t0 + 27 * step + 100p} {vddd})
ven28 e28 0 pwl(0 0 {t0 + 28 * step} 0 {t0 + 28 * step + 100p} {vddd})
ven29 e29 0 pwl(0 0 {t0 + 29 * step} 0 {t0 + 29 * step + 100p} {vddd})
ven30 e30 0 pwl(0 0 {t0 + 30 * step} 0 {t0 + 30 * step + 100p} {vddd})
ven31 e31 0 pwl(0 0 {t0 + 31 * step} 0 {t0 + 31 * step + 100p} {vddd})
r0 e0 en_d0 2k
r1 e1 en_d1 2k
r2 e2 en_d2 2k
r3 e3 en_d3 2k
r4 e4 en_d4 2k
r5 e5 en_d5 2k
r6 e6 en_d6 2k
r7 e7 en_d7 2k
r8 e8 en_d8 2k
r9 e9 en_d9 2k
r10 e10 en_d10 2k
r11 e11 en_d11 2k
r12 e12 en_d12 2k
r13 e13 en_d13 2k
r14 e14 en_d14 2k
r15 e15 en_d15 2k
r16 e16 en_d16 2k
r17 e17 en_d17 2k
r18 e18 en_d18 2k
r19 e19 en_d19 2k
r20 e20 en_d20 2k
r21 e21 en_d21 2k
r22 e22 en_d22 2k
r23 e23 en_d23 2k
r24 e24 en_d24 2k
r25 e25 en_d25 2k
r26 e26 en_d26 2k
r27 e27 en_d27 2k
r28 e28 en_d28 2k
r29 e29 en_d29 2k
r30 e30 en_d30 2k
r31 e31 en_d31 2k
x0 en_d0 lo2p_src lo2n_src ip0 qp0 vdd 0 start_copy
x1 en_d1 lo2p_src lo2n_src ip1 qp1 vdd 0 start_copy
x2 en_d2 lo2p_src lo2n_src ip2 qp2 vdd 0 start_copy
x3 en_d3 lo2p_src lo2n_src ip3 qp3 vdd 0 start_copy
x4 en_d4 lo2p_src lo2n_src ip4 qp4 vdd 0 start_copy
x5 en_d5 lo2p_src lo2n_src ip5 qp5 vdd 0 start_copy
x6 en_d6 lo2p_src lo2n_src ip6 qp6 vdd 0 start_copy
x7 en_d7 lo2p_src lo2n_src ip7 qp7 vdd 0 start_copy
x8 en_d8 lo2p_src lo2n_src ip8 qp8 vdd 0 start_copy
x9 en_d9 lo2p_src lo2n_src ip9 qp9 vdd 0 start_copy
x10 en_d10 lo2p_src lo2n_src ip10 qp10 vdd 0 start_copy
x11 en_d11 lo2p_src lo2n_src ip11 qp11 vdd 0 start_copy
x12 en_d12 lo2p_src lo2n_src ip12 qp12 vdd 0 start_copy
x13 en_d13 lo2p_src lo2n_src ip13 qp13 vdd 0 start_copy
x14 en_d14 lo2p_src lo2n_src ip14 qp14 vdd 0 start_copy
x15 en_d15 lo2p_src lo2n_src ip15 qp15 vdd 0 start_copy
x16 en_d16 lo2p_src lo2n_src ip16 qp16 vdd 0 start_copy
x17 en_d17 lo2p_src lo2n_src ip17 qp17 vdd 0 start_copy
x18 en_d18 lo2p_src lo2n_src ip18 qp18 vdd 0 start_copy
x19 en_d19 lo2p_src lo2n_src ip19 qp19 vdd 0 start_copy
x20 en_d20 lo2p_src lo2n_src ip20 qp20 vdd 0 start_copy
x21 en_d21 lo2p_src lo2n_src ip21 qp21 vdd 0 start_copy
x22 en_d22 lo2p_src lo2n_src ip22 qp22 vdd 0 start_copy
x23 en_d23 lo2p_src lo2n_src ip23 qp23 vdd 0 start_copy
x24 en_d24 lo2p_src lo2n_src ip24 qp24 vdd 0 start_copy
x25 en_d25 lo2p_src lo2n_src ip25 qp25 vdd 0 start_copy
x26 en_d26 lo2p_src lo2n_src ip26 qp26 vdd 0 start_copy
x27 en_d27 lo2p_src lo2n_src ip27 qp27 vdd 0 start_copy
x28 en_d28 lo2p_src lo2n_src ip28 qp28 vdd 0 start_copy
x29 en_d29 lo2p_src lo2n_src ip29 qp29 vdd 0 start_copy
x30 en_d30 lo2p_src lo2n_src ip30 qp30 vdd 0 start_copy
x31 en_d31 lo2p_src lo2n_src ip31 qp31 vdd 0 start_copy

.control
save v(ip0) v(ip1) v(ip2) v(ip3) v(ip4) v(ip5) v(ip6) v(ip7) v(ip8) v(ip9) v(ip10) v(ip11) v(ip12) v(ip13) v(ip14) v(ip15) v(ip16) v(ip17) v(ip18) v(ip19) v(ip20) v(ip21) v(ip22) v(ip23) v(ip24) v(ip25) v(ip26) v(ip27) v(ip28) v(ip29) v(ip30) v(ip31) v(qp0) v(qp1) v(qp2) v(qp3) v(qp4) v(qp5) v(qp6) v(qp7) v(qp8) v(qp9) v(qp10) v(qp11) v(qp12) v(qp13) v(qp14) v(qp15) v(qp16) v(qp17) v(qp18) v(qp19) v(qp20) v(qp21) v(qp22) v(qp23) v(qp24) v(qp25) v(qp26) v(qp27) v(qp28) v(qp29) v(qp30) v(qp31) v(vdd)
tran 5p 28n 0 20p
let half = v(vdd)[0] / 2
* Four lo_ip periods from 15 ns, 9 ns after the last enable, and lo_qp a quarter LO period after lo_ip
let stuck = 0
let ratio_min = 10
let ratio_max = 0
let lo_period = 1 / 402e6
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran t1_$k when v(ip$k)=$&half rise=1 td=15n
  meas tran t5_$k when v(ip$k)=$&half rise=5 td=15n
  meas tran tq_$k when v(qp$k)=$&half rise=1 td=15n
  let ratio = (t5_$k - t1_$k) / (4 * lo_period)
  let lag = (tq_$k - t1_$k) / lo_period
  * a divider that started on the other clock edge has its lo_qp edge first after 15 ns
  if lag < 0
    let lag = lag + 1
  end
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

* micwake receiver: 25% current-commutating I/Q mixer on the buffer's branch
.subckt iq_mixer a vbn lo_ip lo_qp lo_in lo_qn ifi_p ifi_n ifq_p ifq_n fs fsb en enb vdd vss

* transconductor
xcg g a cap_cmim w=32u l=32u               $ 1.5 pF, 20x the Miller-loaded Mg gate, 0.4 dB loss
xrg g vbn vss rhigh w=0.5u l=46u           $ 150k, Mg mirrors the vbn diode as Mn does
xmg sw g vss vss sg13_lv_nmos w=40u l=0.13u ng=8      $ Mn's density in 5 um fingers, 145 uA at tt

* switch quad
* Most of the RF current lost at the switch node goes into the gds of Mg, not into the
* node's capacitance. It is 0.5 dB at 20 um, and wider switches buy little of it back.
xsip ifi_p lo_ip sw vss sg13_lv_nmos w=20u l=0.13u ng=4
xsqp ifq_p lo_qp sw vss sg13_lv_nmos w=20u l=0.13u ng=4
xsin ifi_n lo_in sw vss sg13_lv_nmos w=20u l=0.13u ng=4
xsqn ifq_n lo_qn sw vss sg13_lv_nmos w=20u l=0.13u ng=4

* IF loads
* Each load is two series units, interdigitated with the other loads in the layout. A unit is
* 7.365 um long, not 7.5 um, because the second unit's contacts add about 70 Ohm.
xrip1 ifi_p rip vss rppd w=1u l=7.365u      $ 3.9k, a quarter of the branch current drops 0.14 V
xrip2 rip vdd vss rppd w=1u l=7.365u
xrin1 ifi_n rin vss rppd w=1u l=7.365u
xrin2 rin vdd vss rppd w=1u l=7.365u
xrqp1 ifq_p rqp vss rppd w=1u l=7.365u
xrqp2 rqp vdd vss rppd w=1u l=7.365u
xrqn1 ifq_n rqn vss rppd w=1u l=7.365u
xrqn2 rqn vdd vss rppd w=1u l=7.365u
xcip ifi_p vdd cap_cmim w=59u l=59u         $ 5.2 pF, pole at 8 MHz with the IF amplifier's input
xcin ifi_n vdd cap_cmim w=59u l=59u
xcqp ifq_p vdd cap_cmim w=59u l=59u
xcqn ifq_n vdd cap_cmim w=59u l=59u

* fast-settle switch
* The stack output is still moving late in the fs pulse and pulls the gate through xcg.
* At 4 um the gate trailed vbn by 2 mV when fs fell at ss_cold.
xsgn g fs vbn vss sg13_lv_nmos w=8u l=0.13u ng=2       $ both halves near threshold at ss_cold
xsgp g fsb vbn vdd sg13_lv_pmos w=8u l=0.13u ng=2

* power-down clamp
xcgg g enb vss vss sg13_lv_nmos w=1u l=0.13u            $ full vdd on the clamp gate, so minimum size

.ends iq_mixer

* micwake_rx top level, wiring only
.include lna_core.spice
.include bias_gen.spice
.include ctrl_buf.spice
.include iq_mixer.spice
.include lo_gen.spice
.include rx_wires.spice

.subckt micwake_rx in ifi_p ifi_n ifq_p ifq_n lo2_p lo2_n iref en_d fs_d vdd vddlo vss
xwires stack lo_ip lo_qp lo_in lo_qn ifi_p ifi_n ifq_p ifq_n vss rx_wires
xctrl en_d fs_d en enb fs fsb vdd vss ctrl_buf
xbias iref en enb fs fsb vbn vbp vbf vbb vbs vdd vss bias_gen
xcore in stack vbn vbp vbf fs fsb en enb vdd vss lna_core
xmix stack vbn lo_ip lo_qp lo_in lo_qn ifi_p ifi_n ifq_p ifq_n fs fsb en enb vdd vss iq_mixer
xlo lo2_p lo2_n en enb lo_ip lo_qp lo_in lo_qn vddlo vss lo_gen
.ends micwake_rx

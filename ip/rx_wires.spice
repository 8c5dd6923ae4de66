* micwake_rx wires between the cells, estimated until the top level is drawn
* The stack output runs to Mg's coupling capacitor, the LO nets cross the gap from lo_gen to the
* switch gates, and the IF outputs run to their pins. All four LO nets get the same load, because a
* difference between them is a quadrature error.
.subckt rx_wires stack lo_ip lo_qp lo_in lo_qn ifi_p ifi_n ifq_p ifq_n vss
xwstack stack vss cparasitic c=20f

* LO nets
xwlip lo_ip vss cparasitic c=15f
xwlqp lo_qp vss cparasitic c=15f
xwlin lo_in vss cparasitic c=15f
xwlqn lo_qn vss cparasitic c=15f

* IF outputs
xwifip ifi_p vss cparasitic c=20f
xwifin ifi_n vss cparasitic c=20f
xwifqp ifq_p vss cparasitic c=20f
xwifqn ifq_n vss cparasitic c=20f
.ends rx_wires

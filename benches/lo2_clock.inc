* 2xLO clock from the receiver's synthesiser: lo2_p and lo2_n, complementary at 804 MHz with 50 ps
* edges, each through 50 Ohm. The duty is that of lo2_p at mid-swing, so each flat top is the high
* time less one edge.
* At t = 0 lo2_n is high and lo2_p low, so that with the divider's initial state (lo_latch_state.inc)
* lo_ip is already high at the operating point and Mg's drain starts at its running level.
* The synthesiser runs from the LO path's supply, so the clock swings to vddlo. vddlo_offset sets
* vddlo against vdd for the split-supply cases (0.24 V either way at most).
.param vddlo_offset=0
.param lo2_high = {vdd + vddlo_offset}
.param lo2_period = {1 / 804meg}
.param lo2_edge = 50p
vlo2p lo2p_src 0 pulse(0 {lo2_high} 0 {lo2_edge} {lo2_edge} {duty * lo2_period - lo2_edge} {lo2_period})
vlo2n lo2n_src 0 pulse({lo2_high} 0 0 {lo2_edge} {lo2_edge} {duty * lo2_period - lo2_edge} {lo2_period})
rlo2p lo2p_src lo2_p 50
rlo2n lo2n_src lo2_n 50
xwlo2p lo2_p 0 cparasitic c=20f
xwlo2n lo2_n 0 cparasitic c=20f

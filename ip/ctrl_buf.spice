* micwake switch drivers: sequencer outputs into vdd-domain drives and complements
.subckt ctrl_buf en_d fs_d en enb fs fsb vdd vss

* enable pair
xe1p enb en_d vdd vdd sg13_lv_pmos w=2u l=0.13u      $ first stage, light load on the sequencer
xe1n enb en_d vss vss sg13_lv_nmos w=1u l=0.13u
xe2p en enb vdd vdd sg13_lv_pmos w=4u l=0.13u         $ drives the bias clamps and boost gates
xe2n en enb vss vss sg13_lv_nmos w=2u l=0.13u

* fast-settle pair
xf1p fsb1 fs_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xf1n fsb1 fs_d vss vss sg13_lv_nmos w=1u l=0.13u
xf2p fs fsb1 vdd vdd sg13_lv_pmos w=8u l=0.13u        $ about 0.2 pF of switch gates, edges near 1 ns
xf2n fs fsb1 vss vss sg13_lv_nmos w=4u l=0.13u
xf3p fsb fs vdd vdd sg13_lv_pmos w=8u l=0.13u
xf3n fsb fs vss vss sg13_lv_nmos w=4u l=0.13u
.ends ctrl_buf

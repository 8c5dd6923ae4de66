* micwake LO path: divide-by-two of the 2LO clock into four 25% switch drives
* Drawn in layout/lo_gen.py. The benches simulate its extraction, which carries the wiring, so
* this netlist has no estimated wire loads; the finger counts are the drawing's.
.subckt lo_gen lo2_p lo2_n en enb lo_ip lo_qp lo_in lo_qn vddlo vss

* master phase gates, open while lo2_n is high
* A latch input gate is low only while its clock pin is high and its data input is set,
* which is one 25% slot of the LO, so its output is the phase itself. Pulse edges come
* straight from the clock pins, and the data input has settled half a 2LO period before.
* Nothing on vddlo switches at 2LO.
xmsa msn lo2_n msa vss sg13_lv_nmos w=8u l=0.13u ng=4   $ starts the pulse into 30 fF of driver gate; 2 um fingers, two inner drains
xmsb msa sb msb vss sg13_lv_nmos w=5u l=0.13u ng=2      $ the latch node's main load, so no wider
xmsc msb en vss vss sg13_lv_nmos w=12u l=0.13u ng=4     $ static gate, wide for a short stack; 3 um fingers set the drawn row
xmsd msn lo2_n vddlo vddlo sg13_lv_pmos w=5u l=0.13u ng=2  $ ends the pulse, sets its width near 622 ps
xmse msn sb vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u     $ holds only, data moves while the clock is low
xmsf msn en vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u     $ holds only
xmra mrn lo2_n mra vss sg13_lv_nmos w=8u l=0.13u ng=4
xmrb mra s mrb vss sg13_lv_nmos w=5u l=0.13u ng=2
xmrc mrb en vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xmrd mrn lo2_n vddlo vddlo sg13_lv_pmos w=5u l=0.13u ng=2
xmre mrn s vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u
xmrf mrn en vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u

* master latch
* en low sets m high. The mb gate has a tied third input, so that both set inputs see the
* same load. The m side pulls down about 1.5 times as hard as the mb side: when a start-up
* leaves both slave outputs high, msn and mrn end together and leave m and mb both high, and a
* symmetric latch at ss_cold cannot leave that point within a pulse, so the divider then runs
* at 2xLO. The skew resolves it to m low within the pulse.
xmma m mb mma vss sg13_lv_nmos w=2u l=0.13u     $ strong side; 1 um settles within a pulse at ss_cold, 0.5 um does not
xmmb mma msn mmb vss sg13_lv_nmos w=1u l=0.13u  $ as xmbb, so msn and mrn carry equal loads
xmmc mmb en vss vss sg13_lv_nmos w=2u l=0.13u   $ strong side
xmmd m mb vddlo vddlo sg13_lv_pmos w=1u l=0.13u
xmme m msn vddlo vddlo sg13_lv_pmos w=1u l=0.13u
xmmf m en vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u   $ static input
xmba mb m mba vss sg13_lv_nmos w=1u l=0.13u
xmbb mba mrn mbb vss sg13_lv_nmos w=1u l=0.13u  $ as xmmb
xmbc mbb vddlo vss vss sg13_lv_nmos w=1u l=0.13u
xmbd mb m vddlo vddlo sg13_lv_pmos w=1u l=0.13u
xmbe mb mrn vddlo vddlo sg13_lv_pmos w=1u l=0.13u
xmbf mb vddlo vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u

* slave phase gates, open while lo2_p is high
xssa ssn lo2_p ssa vss sg13_lv_nmos w=8u l=0.13u ng=4
xssb ssa m ssb vss sg13_lv_nmos w=5u l=0.13u ng=2
xssc ssb en vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xssd ssn lo2_p vddlo vddlo sg13_lv_pmos w=5u l=0.13u ng=2
xsse ssn m vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u
xssf ssn en vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u
xsra srn lo2_p sra vss sg13_lv_nmos w=8u l=0.13u ng=4
xsrb sra mb srb vss sg13_lv_nmos w=5u l=0.13u ng=2
xsrc srb en vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xsrd srn lo2_p vddlo vddlo sg13_lv_pmos w=5u l=0.13u ng=2
xsre srn mb vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u
xsrf srn en vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u

* slave latch, en low sets sb high
* Skewed as the master, with the sb side the strong one, so both outputs high resolve to sb low.
xsma s sb sma vss sg13_lv_nmos w=1u l=0.13u
xsmb sma ssn smb vss sg13_lv_nmos w=1u l=0.13u  $ as xsbb, so ssn and srn carry equal loads
xsmc smb vddlo vss vss sg13_lv_nmos w=1u l=0.13u
xsmd s sb vddlo vddlo sg13_lv_pmos w=1u l=0.13u
xsme s ssn vddlo vddlo sg13_lv_pmos w=1u l=0.13u
xsmf s vddlo vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u
xsba sb s sba vss sg13_lv_nmos w=2u l=0.13u     $ strong side
xsbb sba srn sbb vss sg13_lv_nmos w=1u l=0.13u
xsbc sbb en vss vss sg13_lv_nmos w=2u l=0.13u   $ strong side
xsbd sb s vddlo vddlo sg13_lv_pmos w=1u l=0.13u
xsbe sb srn vddlo vddlo sg13_lv_pmos w=1u l=0.13u
xsbf sb en vddlo vddlo sg13_lv_pmos w=0.5u l=0.13u

* switch drivers
* The slots come in the order msn, ssn, mrn, srn, a quarter LO period apart, which is
* lo_ip, lo_qp, lo_in, lo_qn. Q then leads I by 90 degrees for a tone above the LO.
xdip lo_ip msn vdrv vddlo sg13_lv_pmos w=9u l=0.13u ng=4   $ 20 um switch and 15 fF wire, 75 to 79 ps extracted at the slow corners; two inner drains
xdin lo_ip msn vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ fall as fast as the rise
xdqp lo_qp ssn vdrv vddlo sg13_lv_pmos w=9u l=0.13u ng=4
xdqn lo_qp ssn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdnp lo_in mrn vdrv vddlo sg13_lv_pmos w=9u l=0.13u ng=4
xdnn lo_in mrn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdmp lo_qn srn vdrv vddlo sg13_lv_pmos w=9u l=0.13u ng=4
xdmn lo_qn srn vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* driver rail
* With their gates at vddlo the driver PMOS leak about 100 nA at ff_hot. The header
* turns off in power-down and stacks with them, and the capacitor carries each edge.
xhdr vdrv enb vddlo vddlo sg13_lv_pmos w=24u l=0.13u ng=6  $ 100 uA mean for a few mV, 15 nA off at ff_hot
* 4 pF in two units, one at each end of the driver column. An edge's 60 fC droops it 15 mV.
xcdrv1 vdrv vss cap_cmim w=36.485u l=36.485u
xcdrv2 vdrv vss cap_cmim w=36.485u l=36.485u
.ends lo_gen

* micwake LNA core: current-reuse driver with source-follower shunt feedback
.subckt lna_core in out vbn vbp vbf fs fsb en enb vdd vss

* pin DC block
* The pin sits at 0 V and the input node near 0.6 V. The series capacitor also cancels
* the inductive part of the input impedance that the output pole leaves.
xcin1 x in cap_cmim w=64.5u l=64.5u        $ 25 pF in four units, bottom plates on the pin
xcin2 x in cap_cmim w=64.5u l=64.5u
xcin3 x in cap_cmim w=64.5u l=64.5u
xcin4 x in cap_cmim w=64.5u l=64.5u
xrin in vss vss rhigh w=0.5u l=46u         $ 150k keeps the pin at 0 V

* driver stack
xmn d gn vss vss sg13_lv_nmos w=120u l=0.13u ng=24     $ gm/Id near 17 at 500 uA, 5 um fingers
xmp d gp vdd vdd sg13_lv_pmos w=280u l=0.13u ng=56     $ wide, because the PMOS noise share is the largest
xcn1 gn x cap_cmim w=58u l=58u             $ 10 pF in two units, 13x the Miller-loaded Mn gate
xcn2 gn x cap_cmim w=58u l=58u
xcp1 gp x cap_cmim w=71u l=71u             $ 15 pF in two units, 13x the Miller-loaded Mp gate
xcp2 gp x cap_cmim w=71u l=71u
xrn gn vbn vss rhigh w=0.5u l=46u          $ Mn mirrors the vbn diode
xrp gp d vss rhigh w=0.5u l=46u            $ Mp diode-connected at DC

* output port
* The series resistor keeps the core unconditionally stable. Without it Rollett K falls
* to 0.6 near 3 GHz, because the Cgd of the stack is a 0.2 pF output-to-input feedback.
xro d out vss rppd w=2u l=0.6u             $ about 100 Ohm, small beside the buffer's input

* feedback follower
* The matched input's current (200 uA peak at -30 dBm) flows through Mf. At 70 uA and
* gm/Id near 22 it cut off on every cycle and the input node rectified, so Mf now runs
* at 124 uA in moderate inversion, narrow enough to keep gf, and the input P1dB rises.
xmf vss gf x x sg13_lv_pmos w=12u l=0.13u ng=3         $ gf near 1.4 mS at 124 uA, gm/Id near 11, bulk on its source
xmfs x gfs vdd vdd sg13_lv_pmos w=45u l=1u ng=9        $ 124 uA from vbp, long channel for little noise at the input
xcf gf d cap_cmim w=32u l=32u              $ 1.5 pF, 13x the Mf gate
xrf gf vbf vss rhigh w=0.5u l=46u          $ Mf gate on the low vbf line

* Mfs gate filter
xrfs gfs vbp vss rhigh w=0.5u l=46u        $ with 2 pF, a 0.5 MHz corner for the vbp line's noise
xcfs gfs vdd cap_cmim w=37u l=37u          $ 2 pF, bottom plate on vdd

* input node boost legs
* The input node carries about 30 pC at wake-up (pin capacitor and the gate capacitors' far
* plates), more than Mfs alone moves within fs. The legs copy Mfs and Mf at their density,
* so the node sits at its final level during fs and nothing steps when fs falls.
xmfsb x gfsb vdd vdd sg13_lv_pmos w=45u l=1u ng=9      $ 1x Mfs, 124 uA more during fs
xmfb vss gfb x x sg13_lv_pmos w=12u l=0.13u ng=3       $ 1x Mf, bulk on its source as Mf's
xsfsb1 gfsb fs vbp vss sg13_lv_nmos w=2u l=0.13u       $ leg gates on the lines during fs
xsfsb2 gfsb fsb vbp vdd sg13_lv_pmos w=2u l=0.13u
xsfb1 gfb fs vbf vss sg13_lv_nmos w=2u l=0.13u
xsfb2 gfb fsb vbf vdd sg13_lv_pmos w=2u l=0.13u
xofsb gfsb fs vdd vdd sg13_lv_pmos w=1u l=0.13u        $ legs held off at vdd otherwise
xofb gfb fs vdd vdd sg13_lv_pmos w=1u l=0.13u

* fast-settle switches
xsn1 gn fs vbn vss sg13_lv_nmos w=15u l=0.13u ng=3 $ Mn gate to vbn, both halves near threshold at ss_cold
xsn2 gn fsb vbn vdd sg13_lv_pmos w=15u l=0.13u ng=3
xsp1 gp fs d vss sg13_lv_nmos w=20u l=0.13u ng=4   $ Mp gate to the stack output, 15 pC to move
xsp2 gp fsb d vdd sg13_lv_pmos w=20u l=0.13u ng=4
xsf1 gf fs vbf vss sg13_lv_nmos w=5u l=0.13u       $ Mf gate to vbf, NMOS half alone near vss
xsf2 gf fsb vbf vdd sg13_lv_pmos w=5u l=0.13u
xss1 gfs fs vbp vss sg13_lv_nmos w=5u l=0.13u      $ Mfs gate to vbp, PMOS half alone near vdd
xss2 gfs fsb vbp vdd sg13_lv_pmos w=5u l=0.13u

* power-down clamps
* The Mn and Mp gates would follow their lines only through 150k onto 10 and 15 pF, and
* Mp's own current holds its gate low through xrp, so both stayed on for microseconds
* after enable fell. The input node is clamped too: left to fall through Mf alone, it
* pulled microamps from vdd through the Mp gate's 15 pF for microseconds. The clamps
* empty the nodes in about 0.1 us.
xcgn gn enb vss vss sg13_lv_nmos w=1u l=0.13u     $ full vdd on every clamp gate, so minimum size
xcgp gp en vdd vdd sg13_lv_pmos w=1u l=0.13u
xcx x enb vss vss sg13_lv_nmos w=1u l=0.13u       $ a few fF on the input node
xcgfs gfs en vdd vdd sg13_lv_pmos w=1u l=0.13u   $ Mfs off at once, not through its gate filter
xcd d en vdd vdd sg13_lv_pmos w=1u l=0.13u       $ the stack output to the Mp gate's level, else xrp charges it for a microsecond

.ends lna_core

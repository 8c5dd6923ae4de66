* micwake bias generator
.subckt bias_gen iref en enb fs fsb vbn vbp vbf vbb vbs vdd vss

* reference
* The cascode gates sit 0.2 V above the mirror gates, so every NMOS mirror device
* runs at the drain voltage of the reference. An uncascoded copy moves by about 15%
* between 0.3 V and 0.6 V on its drain, at any length we could use here.
xrr iref rg vss rppd w=0.5u l=38u                        $ 20k, 0.2 V at 10 uA
xmrc rg iref rs vss sg13_lv_nmos w=16u l=1u ng=8         $ cascode, same units as the mirror
xmr rs rg sr vss sg13_lv_nmos w=16u l=1u ng=8            $ eight 2 um units at 10 uA
xsr sr en vss vss sg13_lv_nmos w=8u l=0.13u ng=2         $ same drop per unit as the sink switches

* vbp line
* The vbp and vbs lines run at 7.5 uA, which pays for most of the feedback leg's extra
* current. Their noise reaches no signal node through the 150k and 2 pF gate filters.
xpd vbp vbp vdd vdd sg13_lv_pmos w=2.72u l=1u ng=1       $ Mfs copy at 7.5 uA, Mfs's current density
xnkc vbp iref nkc vss sg13_lv_nmos w=12u l=1u ng=6       $ cascode of the sink
xnk nkc rg nk vss sg13_lv_nmos w=12u l=1u ng=6           $ 6 units for 7.5 uA
xsnk nk en vss vss sg13_lv_nmos w=6u l=0.13u ng=1        $ stacks the sink off against the vbp clamp

* vbp boost
xpdb pdb vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2        $ two more Mfs fingers
xtpn pdb fs vbp vss sg13_lv_nmos w=4u l=0.13u ng=1       $ 1.5k at 0.42 V, ss_cold
xtpp pdb fsb vbp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xnkcb vbp iref nkcb vss sg13_lv_nmos w=44u l=1u ng=22    $ cascode of the boost sink
xnkb nkcb rg nkb vss sg13_lv_nmos w=44u l=1u ng=22       $ 22 units for 27.5 uA
xsnkb nkb fs vss vss sg13_lv_nmos w=22u l=0.13u ng=4     $ same drop per unit as the reference switch

* vbn line
* The diode runs at 0.8 of Mn's density. Mn's drain sits near 0.65 V and the diode's
* at 0.45 V, and drain-induced barrier lowering at l=0.13u gives Mn about 20% more
* current than a plain copy would predict.
xpn vbn vbp vdd vdd sg13_lv_pmos w=5.4u l=1u ng=1        $ 15 uA
xdn vbn vbn vss vss sg13_lv_nmos w=5u l=0.13u ng=1       $ Mn copy, one 5 um finger

* vbn boost
xpnb pnb vbp vdd vdd sg13_lv_pmos w=21.6u l=1u ng=4      $ 60 uA for the 10 pF gate capacitor
xtnn pnb fs vbn vss sg13_lv_nmos w=16u l=0.13u ng=4      $ both halves near threshold at 0.52 V, ss_cold
xtnp pnb fsb vbn vdd sg13_lv_pmos w=16u l=0.13u ng=4
xdnb dnb vbn vss vss sg13_lv_nmos w=20u l=0.13u ng=4     $ four more Mn fingers
xtdn dnb fs vbn vss sg13_lv_nmos w=32u l=0.13u ng=8      $ 1k at ss_cold keeps the fingers' drains near the line
xtdp dnb fsb vbn vdd sg13_lv_pmos w=32u l=0.13u ng=8

* vbs line
xps vbs vbp vdd vdd sg13_lv_pmos w=2.72u l=1u ng=1       $ 7.5 uA, 1:1 with the vbp diode
xds vbs vbs vss vss sg13_lv_nmos w=3u l=1u ng=1          $ Mbs copy, 3 um for the narrow finger's width loss

* vbs boost
xpsb psb vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2        $ 27.5 uA
xtsn psb fs vbs vss sg13_lv_nmos w=4u l=0.13u ng=1       $ 1.4k at 0.41 V, ss_cold
xtsp psb fsb vbs vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdsb dsb vbs vss vss sg13_lv_nmos w=10u l=1u ng=2        $ two more Mbs fingers
xtdsn dsb fs vbs vss sg13_lv_nmos w=4u l=0.13u ng=1
xtdsp dsb fsb vbs vdd sg13_lv_pmos w=4u l=0.13u ng=1

* vbb replica and vbf tap
* The replica runs at about 0.65 of Mb's density because Mb's drain sits on vdd and
* the replica's on its gate. The source level, and with it vbb, follows the rppd
* sheet resistance, which moves the buffer output by about 30 mV over corners.
xpb vbb vbp vdd vdd sg13_lv_pmos w=3.32u l=1u ng=1       $ 9.1 uA
xdb vbb vbb sb vss sg13_lv_nmos w=5u l=0.13u ng=1        $ Mb copy, one 5 um finger
xrb1 sb vbf vss rppd w=0.5u l=31u                        $ with xrb2, 0.30 V at 9.1 uA
xrb2 vbf vss vss rppd w=0.5u l=31u                       $ vbf at the midpoint

* vbb and vbf boost
* A 3:1 copy of the replica. Its tap joins vbf through xsf, which carries no current
* once settled because both taps sit at the same level.
xpbb pbb vbp vdd vdd sg13_lv_pmos w=9.96u l=1u ng=3      $ 27 uA
xtbn pbb fs vbb vss sg13_lv_nmos w=4u l=0.13u ng=1       $ NMOS half off at 0.84 V, PMOS half 1.3k
xtbp pbb fsb vbb vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdbb dbb vbb sbb vss sg13_lv_nmos w=15u l=0.13u ng=3     $ three more Mb fingers
xtdbn dbb fs vbb vss sg13_lv_nmos w=4u l=0.13u ng=1
xtdbp dbb fsb vbb vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrbb1 sbb vbfb vss rppd w=0.5u l=31u                     $ three copies of each replica resistor
xrbb2 sbb vbfb vss rppd w=0.5u l=31u
xrbb3 sbb vbfb vss rppd w=0.5u l=31u
xrbb4 vbfb vss vss rppd w=0.5u l=31u
xrbb5 vbfb vss vss rppd w=0.5u l=31u
xrbb6 vbfb vss vss rppd w=0.5u l=31u
xsf vbf fs vbfb vss sg13_lv_nmos w=2u l=0.13u ng=1        $ 0.65k at 0.15 V, ss_cold

* power-down clamps
xci iref enb vss vss sg13_lv_nmos w=1u l=0.13u           $ also pulls rg down through the 20k
xcn vbn enb vss vss sg13_lv_nmos w=2u l=0.13u            $ empties 10 pF in a few ns
xcs vbs enb vss vss sg13_lv_nmos w=1u l=0.13u            $ full vdd on every clamp gate, so minimum size
xcb vbb enb vss vss sg13_lv_nmos w=1u l=0.13u
xcf vbf enb vss vss sg13_lv_nmos w=1u l=0.13u
xcp vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u             $ holds every PMOS source off

* estimated wire loads
xwn vbn vss cparasitic c=20f
xwp vbp vss cparasitic c=20f
xwf vbf vss cparasitic c=20f
xwb vbb vss cparasitic c=20f
xws vbs vss cparasitic c=20f
.ends bias_gen

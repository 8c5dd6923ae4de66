* micwake output buffer: NMOS source follower into the mixer input
.subckt out_buffer a out vbb vbs fs fsb vdd vss

* follower
xcb gb a cap_cmim w=26u l=26u              $ 1 pF, 30x the bootstrapped Mb gate
xrb gb vbb vss rhigh w=0.5u l=46u          $ 150k from the vbb replica line
xmb vdd gb out vss sg13_lv_nmos w=60u l=0.13u ng=12    $ 140 uA at gm/Id near 20, loss near 2.4 dB
xmbs out gbs vss vss sg13_lv_nmos w=30u l=1u ng=6      $ 83 uA sink from vbs, the load takes 60 uA more

* Mbs gate filter
xrbs gbs vbs vss rhigh w=0.5u l=46u
xcbs gbs vss cap_cmim w=37u l=37u          $ 2 pF, 0.5 MHz corner against line noise

* fast-settle switches
xsb1 gb fs vbb vss sg13_lv_nmos w=5u l=0.13u
xsb2 gb fsb vbb vdd sg13_lv_pmos w=5u l=0.13u
xss1 gbs fs vbs vss sg13_lv_nmos w=5u l=0.13u
xss2 gbs fsb vbs vdd sg13_lv_pmos w=5u l=0.13u

* estimated wire loads
xwgb gb vss cparasitic c=5f
xwout out vss cparasitic c=20f
.ends out_buffer

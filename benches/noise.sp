* micwake noise: NF over the band against a noiseless 50 Ohm source at 290 K
.include ../ip/micwake.spice
.param vdd=1.2 vddd=1.2

* supplies and controls
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

* The source resistor is noiseless. Its 290 K noise is added in the post script, because an
* instance temp on a resistor gives ngspice 45 the noise of that temperature plus 27 K.
vs src 0 dc 0 ac 1
rs src in 50 noisy=0

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

.control
op
noise v(out) vs lin 11 401e6 406e6 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end

* micwake noise_wide: output and input noise from 100 MHz to 1 GHz, for the datasheet
.include ../ip/micwake.spice
.param vdd=1.2 vddd=1.2

* supplies and controls
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

* noiseless source, its 290 K noise added by the plot script as in the noise bench
vs src 0 dc 0 ac 1
rs src in 50 noisy=0

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

.control
op
noise v(out) vs dec 20 100e6 1e9 1
setplot noise2
let onoise_total_uv = onoise_total * 1e6
print onoise_total_uv
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_wide.txt onoise_spectrum inoise_spectrum
.endc
.end

* micwake blocker: a 403 MHz tone stepped from -40 to -15 dBm for 1 us and back
.include ../ip/micwake.spice
.param vdd=1.2 vddd=1.2

* supplies and controls
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

* 403 MHz from a 50 Ohm port, steps on whole periods with one-period ramps
.param freq=403e6 t_on={403 / freq} t_off={806 / freq} ramp={1 / freq}
.func voc(dbm) {0.02 * pow(10, (dbm + 30) / 20)}
vamp amp 0 pwl(0 {voc(-40)} {t_on} {voc(-40)} {t_on + ramp} {voc(-15)} {t_off} {voc(-15)} {t_off + ramp} {voc(-40)})
bsrc src 0 v = v(amp) * sin(2 * pi * {freq} * time)
rs src in 50

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

.control
save v(src) v(in) v(out) v(xdut.xcore.gf) v(xdut.xcore.x) v(xdut.stack)
tran 0.1n 8u 0 0.1n
let vsrc = v(src)
let vin = v(in)
let vout = v(out)
let vgf = v(xdut.xcore.gf)
let vx = v(xdut.xcore.x)
let vstack = v(xdut.stack)
set wr_vecnames
set wr_singlescale
wrdata blocker.txt vsrc vin vout vgf vx vstack
.endc
.end

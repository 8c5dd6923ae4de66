* micwake compress: settled gain drop with a -30 dBm tone against a -50 dBm tone
.include ../ip/micwake.spice
.param vdd=1.2 vddd=1.2

* supplies and controls
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

* 403 MHz from a 50 Ohm port: -50 dBm from the start, -30 dBm from t_step on
* The step sits on a whole number of periods, so the two sources stay in phase.
.param freq=403e6 t_step={121 / freq}
vsmall src mid sin(0 2m {freq})
vlarge mid 0 sin(0 18m {freq} {t_step})
rs src in 50

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

.control
save v(src) v(in) v(out) v(xdut.stack) v(xdut.xcore.x) v(xdut.xcore.gf) v(xdut.xcore.gn) v(xdut.xcore.gp)
tran 0.1n 10u 0 0.1n
let vsrc = v(src)
let vin = v(in)
let vout = v(out)
let vstack = v(xdut.stack)
let vx = v(xdut.xcore.x)
let vgf = v(xdut.xcore.gf)
let vgn = v(xdut.xcore.gn)
let vgp = v(xdut.xcore.gp)
set wr_vecnames
set wr_singlescale
wrdata compress.txt vsrc vin vout vstack vx vgf vgn vgp
.endc
.end

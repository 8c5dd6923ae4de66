* micwake p1db: gain against input power, a 403 MHz tone stepped from -50 to -20 dBm
.include ../ip/micwake.spice
.param vdd=1.2 vddd=1.2

* supplies and controls
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

* 403 MHz from a 50 Ohm port, 5 dB steps held 10 us each (the run length below follows hold)
* Each step lands on a whole number of periods and takes one period to ramp.
.param freq=403e6 hold={4030 / freq} ramp={1 / freq}
.func voc(dbm) {0.02 * pow(10, (dbm + 30) / 20)}
vamp amp 0 pwl(0 {voc(-50)}
+ {1 * hold} {voc(-50)} {1 * hold + ramp} {voc(-45)}
+ {2 * hold} {voc(-45)} {2 * hold + ramp} {voc(-40)}
+ {3 * hold} {voc(-40)} {3 * hold + ramp} {voc(-35)}
+ {4 * hold} {voc(-35)} {4 * hold + ramp} {voc(-30)}
+ {5 * hold} {voc(-30)} {5 * hold + ramp} {voc(-25)}
+ {6 * hold} {voc(-25)} {6 * hold + ramp} {voc(-20)})
bsrc src 0 v = v(amp) * sin(2 * pi * {freq} * time)
rs src in 50

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

.control
save v(src) v(in) v(out)
tran 0.1n 70u 0 0.1n
let vsrc = v(src)
let vin = v(in)
let vout = v(out)
set wr_vecnames
set wr_singlescale
wrdata p1db.txt vsrc vin vout
.endc
.end

* micwake tones: two-tone intermodulation at 402 and 403 MHz on the settled chain
.include ../ip/micwake.spice
.param vdd=1.2 vddd=1.2
.param pin_dbm=-40

* supplies and controls
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

* two tones from a 50 Ohm port, each at pin_dbm available (peak open-circuit voltage sqrt(8 Rs P))
.param v_tone = {sqrt(8 * 50 * 1m * pwr(10, pin_dbm / 10))}
vlow src_low 0 sin(0 {v_tone} 402e6)
vhigh src src_low sin(0 {v_tone} 403e6)
rs src in 50

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

.control
op
let v_stack = v(xdut.stack)
let i_vdd_ua = -i(vdd) * 1e6
print v_stack i_vdd_ua

* The tones start at zero from the operating point. The rectified shift of the gate bias
* relaxes through 150k in 1.5 to 3 us, so only the last microseconds are written.
save v(src) v(in) v(out)
tran 0.1n 9u 7u 0.1n

let vsrc = v(src)
let vin = v(in)
let vout = v(out)
set wr_vecnames
set wr_singlescale
wrdata tones.txt vsrc vin vout
.endc
.end

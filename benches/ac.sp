* micwake ac: gain and S11 over the band from a 50 Ohm port into the mixer load
.include ../ip/micwake.spice
.param vdd=1.2 vddd=1.2

* supplies and controls
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

* 50 Ohm port
vs src 0 dc 0 ac 1
rs src port 50
vm port in 0

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

.control
op
let v_stack = v(xdut.stack)
let v_out_dc = v(out)
let v_input_node = v(xdut.xcore.x)
let i_vdd_ua = -i(vdd)*1e6
print v_stack v_out_dc v_input_node i_vdd_ua

ac lin 27 398e6 411e6
let v1 = v(in)
let i1 = i(vm)
let vout = v(out)
let vstack = v(xdut.stack)
let vx = v(xdut.xcore.x)
let vgn = v(xdut.xcore.gn)
let vgp = v(xdut.xcore.gp)
set wr_vecnames
set wr_singlescale
wrdata ac.txt v1 i1 vout vstack vx vgn vgp
.endc
.end

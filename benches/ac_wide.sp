* micwake ac_wide: gain and S11 from 50 MHz to 2 GHz, for the datasheet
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
ac dec 40 50e6 2e9
let v1 = v(in)
let i1 = i(vm)
let vout = v(out)
meas ac gain_403_db find vdb(out) at=403e6
meas ac v_in_403_db find vdb(in) at=403e6
let gain_db = gain_403_db - v_in_403_db
print gain_db
set wr_vecnames
set wr_singlescale
wrdata ac_wide.txt v1 i1 vout
.endc
.end

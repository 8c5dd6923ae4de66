* micwake stab: the LNA core as a two-port with its bias, 10 MHz to 3 GHz
.include ../ip/micwake.spice
.param vdd=1.2 vddd=1.2

* supplies and controls
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

* core and its bias
xctrl en_d fs_d en enb fs fsb vdd 0 ctrl_buf
xbias iref en enb fs fsb vbn vbp vbf vbb vbs vdd 0 bias_gen
xcore in out vbn vbp vbf fs fsb en enb vdd 0 lna_core

* port 1 at the pin, port 2 at the stack output
* Port 2 is AC-coupled so that its termination leaves the stack's DC level alone.
v1 src1 0 dc 0 ac 1
r1 src1 p1 50
vm1 p1 in 0
v2 src2 0 dc 0 ac 0
r2 src2 p2a 50
c2 p2a p2 1u
vm2 p2 out 0

.control
op
set wr_vecnames
set wr_singlescale

* excitation at port 1
ac dec 20 10e6 3e9
let v1 = v(in)
let i1 = i(vm1)
let v2 = v(out)
let i2 = i(vm2)
wrdata stab_p1.txt v1 i1 v2 i2

* excitation at port 2
alter v1 ac = 0
alter v2 ac = 1
ac dec 20 10e6 3e9
let v1 = v(in)
let i1 = i(vm1)
let v2 = v(out)
let i2 = i(vm2)
wrdata stab_p2.txt v1 i1 v2 i2
.endc
.end

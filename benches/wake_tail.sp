* micwake wake_tail: the woken output envelope against a chain enabled from its operating point, to 8 us after enable
.param vdd=1.2 vddd=1.2 fs_allow=1 t_enable=1u
.include wake_body.inc
.include sequencer.inc

* reference chain, enabled from its operating point, on its own port and supply
vddref vddref 0 {vdd}
iref_ref vddref iref_ref 10u
ven_ref en_ref 0 {vddd}
vfs_ref fs_ref 0 0
vrf_ref src_ref 0 sin(0 2m 403e6)
rs_ref src_ref in_ref 50
xref in_ref out_ref iref_ref en_ref fs_ref vddref 0 micwake
rl_ref out_ref 0 5k
cl_ref out_ref 0 0.3p

.control
* ngspice lowers trtol to 1 once the circuit holds XSPICE devices unless xtrtol is set
set xtrtol=7
save v(out) v(out_ref) i(vdd) i(vddref)
tran 0.1n 9u 0 0.1n
rusage time

let vout = v(out)
let vout_ref = v(out_ref)
let idd = -i(vdd)
let idd_ref = -i(vddref)
set wr_vecnames
set wr_singlescale
wrdata wake_tail.txt vout vout_ref idd idd_ref
.endc
.end

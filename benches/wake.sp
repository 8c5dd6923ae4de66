* micwake wake: enable to settled gain with the sequencer acting through fast-settle
.param vdd=1.2 vddd=1.2 fs_allow=1 t_enable=1u
.include wake_body.inc
.include sequencer.inc

.control
* ngspice lowers trtol to 1 once the circuit holds XSPICE devices (the sequencer's bridges) unless
* xtrtol is set, so xtrtol gives back the default trtol of 7 that the configuration runs at.
set xtrtol=7
save v(vdd) v(in) v(out) i(vdd) v(xdut.fs) v(xdut.vbb) v(xdut.vbf) v(xdut.vbn) v(xdut.vbp) v(xdut.vbs) v(xdut.xbuf.gb) v(xdut.xbuf.gbs) v(xdut.xcore.d) v(xdut.xcore.gf) v(xdut.xcore.gfs) v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.xcore.x)
tran 0.1n 7u 0 0.1n
rusage time
let half = v(vdd)[0] / 2

* start state, enable low
meas tran v_gp_start find v(xdut.xcore.gp) at=0.9u
meas tran v_x_start find v(xdut.xcore.x) at=0.9u
let gp_start_drop_mv = (v(vdd)[0] - v_gp_start) * 1000
print gp_start_drop_mv

* fs pulse
meas tran t_fs_rise when v(xdut.fs)=$&half rise=1 td=0.5u
meas tran t_fs_fall when v(xdut.fs)=$&half fall=1 td=0.5u
let fs_width_ns = (t_fs_fall - t_fs_rise) * 1e9
let t_before = t_fs_fall - 5e-9
print fs_width_ns

* each slow node against its line just before fs falls, and against its own final level as fs falls
* The lines are read 5 ns early because the boost legs switching off dip them briefly.
meas tran gn_fall find v(xdut.xcore.gn) when v(xdut.fs)=$&half fall=1 td=0.5u
meas tran gn_line find v(xdut.vbn) at=$&t_before
meas tran gn_before find v(xdut.xcore.gn) at=$&t_before
meas tran gn_final avg v(xdut.xcore.gn) from=6.5u to=7u
let err_gn_mv = (gn_before - gn_line) * 1000
let settle_gn_mv = (gn_fall - gn_final) * 1000
meas tran gp_fall find v(xdut.xcore.gp) when v(xdut.fs)=$&half fall=1 td=0.5u
meas tran gp_line find v(xdut.xcore.d) at=$&t_before
meas tran gp_before find v(xdut.xcore.gp) at=$&t_before
meas tran gp_final avg v(xdut.xcore.gp) from=6.5u to=7u
let err_gp_mv = (gp_before - gp_line) * 1000
let settle_gp_mv = (gp_fall - gp_final) * 1000
meas tran gf_fall find v(xdut.xcore.gf) when v(xdut.fs)=$&half fall=1 td=0.5u
meas tran gf_line find v(xdut.vbf) at=$&t_before
meas tran gf_before find v(xdut.xcore.gf) at=$&t_before
meas tran gf_final avg v(xdut.xcore.gf) from=6.5u to=7u
let err_gf_mv = (gf_before - gf_line) * 1000
let settle_gf_mv = (gf_fall - gf_final) * 1000
meas tran gfs_fall find v(xdut.xcore.gfs) when v(xdut.fs)=$&half fall=1 td=0.5u
meas tran gfs_line find v(xdut.vbp) at=$&t_before
meas tran gfs_before find v(xdut.xcore.gfs) at=$&t_before
meas tran gfs_final avg v(xdut.xcore.gfs) from=6.5u to=7u
let err_gfs_mv = (gfs_before - gfs_line) * 1000
let settle_gfs_mv = (gfs_fall - gfs_final) * 1000
meas tran gb_fall find v(xdut.xbuf.gb) when v(xdut.fs)=$&half fall=1 td=0.5u
meas tran gb_line find v(xdut.vbb) at=$&t_before
meas tran gb_before find v(xdut.xbuf.gb) at=$&t_before
meas tran gb_final avg v(xdut.xbuf.gb) from=6.5u to=7u
let err_gb_mv = (gb_before - gb_line) * 1000
let settle_gb_mv = (gb_fall - gb_final) * 1000
meas tran gbs_fall find v(xdut.xbuf.gbs) when v(xdut.fs)=$&half fall=1 td=0.5u
meas tran gbs_line find v(xdut.vbs) at=$&t_before
meas tran gbs_before find v(xdut.xbuf.gbs) at=$&t_before
meas tran gbs_final avg v(xdut.xbuf.gbs) from=6.5u to=7u
let err_gbs_mv = (gbs_before - gbs_line) * 1000
let settle_gbs_mv = (gbs_fall - gbs_final) * 1000
meas tran x_fall find v(xdut.xcore.x) when v(xdut.fs)=$&half fall=1 td=0.5u
meas tran x_final avg v(xdut.xcore.x) from=6.5u to=7u
let settle_x_mv = (x_fall - x_final) * 1000
print err_gn_mv err_gp_mv err_gf_mv err_gfs_mv err_gb_mv err_gbs_mv

* largest gate error, which stands for the switches' on-resistance at each node's level
let err_gate_max_mv = abs(err_gn_mv)
foreach error err_gp_mv err_gf_mv err_gfs_mv err_gb_mv err_gbs_mv
  if abs($error) > err_gate_max_mv
    let err_gate_max_mv = abs($error)
  end
end
print err_gate_max_mv
print settle_gn_mv settle_gp_mv settle_gf_mv settle_gfs_mv settle_gb_mv settle_gbs_mv settle_x_mv

* waveforms for the post script
let vin = v(in)
let vout = v(out)
let idd = -i(vdd)
set wr_vecnames
set wr_singlescale
wrdata wake.txt vin vout idd
.endc
.end

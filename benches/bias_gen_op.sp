bias_gen lines, wake-up and power-down

.param twake=1u tfs=420n tsleep=4u

* supplies
vdd vdd 0 {vdd}
vchk vchk 0 {vdd}
iref vdd iref pwl(0 0 {twake} 0 {twake+1n} 10u {tsleep} 10u {tsleep+1n} 0)

* control
ven en 0 pwl(0 0 {twake} 0 {twake+1n} {vdd} {tsleep} {vdd} {tsleep+1n} 0)
venb enb 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0 {tsleep} 0 {tsleep+1n} {vdd})
vfs fs 0 pwl(0 0 {twake} 0 {twake+1n} {vdd} {twake+tfs} {vdd} {twake+tfs+1n} 0)
vfsb fsb 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0 {twake+tfs} 0 {twake+tfs+1n} {vdd})

xdut iref en enb fs fsb vbn vbp vbf vbb vbs vdd 0 bias_gen

* line loads
* The Mn coupling capacitor's far plate is the input node, which rises as the pin
* capacitor charges. The Mf and Mb coupling capacitors hang on the stack output.
cn vbn xin 10p
vxin xin 0 pwl(0 0 {twake} 0 {twake+200n} 0.6 {tsleep} 0.6 {tsleep+200n} 0)
cf vbf xout 1.5p
cb vbb xout 1.5p
vxout xout 0 pwl(0 {vdd} {twake} {vdd} {twake+200n} {vdd-0.5} {tsleep} {vdd-0.5} {tsleep+200n} {vdd})
cp vbp vdd 2p
cs vbs 0 2p
* vbp and vbs carry the 2 pF filter capacitors of Mfs and Mbs during fs

* check devices, sized as in the core and buffer
xmn dmn vbn 0 0 sg13_lv_nmos w=120u l=0.13u ng=24
vmn dmn 0 0.65
xmfs dmfs vbp vchk vchk sg13_lv_pmos w=45u l=1u ng=9
vmfs dmfs 0 0.7
xmb vchk vbb smb 0 sg13_lv_nmos w=60u l=0.13u ng=12
vmb smb 0 0.3
xmbs dmbs vbs 0 0 sg13_lv_nmos w=30u l=1u ng=6
vmbs dmbs 0 0.3

.control
set num_threads=1
tran 1n 7u

* The measure times below are written out for twake=1u, tfs=420n and tsleep=4u,
* so they must move with those parameters.
set figures = ( i_mn_ua i_mfs_ua i_mb_ua i_mbs_ua vbn_v vbp_v vbf_v vbb_v vbs_v )
set figures = ( $figures err_vbn_mv err_vbp_mv err_vbf_mv err_vbb_mv err_vbs_mv )
set figures = ( $figures i_bias_ua i_boost_ua i_pd_na )
foreach name $figures
  let $name = -1e30
end

* check devices and settled lines
let imn = -i(vmn) * 1e6
let imfs = i(vmfs) * 1e6
let imb = i(vmb) * 1e6
let imbs = -i(vmbs) * 1e6
meas tran i_mn_ua find imn at=3.99u
meas tran i_mfs_ua find imfs at=3.99u
meas tran i_mb_ua find imb at=3.99u
meas tran i_mbs_ua find imbs at=3.99u
meas tran vbn_v find v(vbn) at=3.99u
meas tran vbp_v find v(vbp) at=3.99u
meas tran vbf_v find v(vbf) at=3.99u
meas tran vbb_v find v(vbb) at=3.99u
meas tran vbs_v find v(vbs) at=3.99u

* line errors 300 ns after wake-up
let errn = (v(vbn) - vbn_v) * 1e3
let errp = (v(vbp) - vbp_v) * 1e3
let errf = (v(vbf) - vbf_v) * 1e3
let errb = (v(vbb) - vbb_v) * 1e3
let errs = (v(vbs) - vbs_v) * 1e3
meas tran err_vbn_mv find errn at=1.3u
meas tran err_vbp_mv find errp at=1.3u
meas tran err_vbf_mv find errf at=1.3u
meas tran err_vbb_mv find errb at=1.3u
meas tran err_vbs_mv find errs at=1.3u

* supply current, reference included
let isupply = -i(vdd)
let isupply_ua = isupply * 1e6
let isupply_na = isupply * 1e9
meas tran i_bias_ua avg isupply_ua from=3.5u to=3.99u
meas tran i_boost_ua avg isupply_ua from=1.35u to=1.41u
meas tran i_pd_na avg isupply_na from=6u to=7u

let meas_failed = 0
foreach name $figures
  if $name < -1e29
    let meas_failed = meas_failed + 1
  end
end
print meas_failed
.endc

.end

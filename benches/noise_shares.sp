* micwake noise_shares: each device's share of F - 1, on the schematic only
* The shares name devices inside the blocks, which an extracted netlist renumbers.
.include ../ip/micwake.spice
.param vdd=1.2 vddd=1.2

* supplies and controls
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en_d 0 {vddd}
vfs fs_d 0 0

* The source resistor is noiseless. Its 290 K noise is added in the post script, because an
* instance temp on a resistor gives ngspice 45 the noise of that temperature plus 27 K.
vs src 0 dc 0 ac 1
rs src in 50 noisy=0

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

.control
op
noise v(out) vs lin 11 401e6 406e6 1
setplot noise1
let onoise_mn = onoise_n.xdut.xcore.xmn.nsg13_lv_nmos
let onoise_mp = onoise_n.xdut.xcore.xmp.nsg13_lv_pmos
let onoise_mf = onoise_n.xdut.xcore.xmf.nsg13_lv_pmos
let onoise_mfs = onoise_n.xdut.xcore.xmfs.nsg13_lv_pmos
let onoise_mb = onoise_n.xdut.xbuf.xmb.nsg13_lv_nmos
let onoise_mbs = onoise_n.xdut.xbuf.xmbs.nsg13_lv_nmos
let onoise_rn = onoise_n.xdut.xcore.xrn.nr1
let onoise_rp = onoise_n.xdut.xcore.xrp.nr1
let onoise_rf = onoise_n.xdut.xcore.xrf.nr1
let onoise_rin = onoise_n.xdut.xcore.xrin.nr1
let onoise_ro = onoise_n.xdut.xcore.xro.nr1
let onoise_rb = onoise_n.xdut.xbuf.xrb.nr1
set wr_vecnames
set wr_singlescale
wrdata noise.txt onoise_spectrum inoise_spectrum onoise_mn onoise_mp onoise_mf onoise_mfs onoise_mb onoise_mbs onoise_rn onoise_rp onoise_rf onoise_rin onoise_ro onoise_rb
.endc
.end

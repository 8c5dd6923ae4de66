* micwake wake-up body, shared by the wake benches
.include ../ip/micwake.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* 403 MHz tone at -50 dBm available, 50 Ohm source
vrf src 0 sin(0 2m 403e6)
rs src in 50

xdut in out iref en_d fs_d vdd 0 micwake

* mixer input
rl out 0 5k
cl out 0 0.3p

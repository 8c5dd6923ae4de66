* NF of a 50 Ohm shunt resistor from a noiseless 50 Ohm source
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
rload in 0 50

* The test rewrites this line for each temperature
.temp 27

.control
noise v(in) vs lin 11 400e6 410e6 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.txt onoise_spectrum inoise_spectrum onoise_rload
.endc
.end

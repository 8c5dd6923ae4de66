* system clock and enable, 1 ns edges through 50 Ohm, the synthesised sequencer on the kit's cells
vclk clk_src 0 pulse(0 {vddd} 10n 1n 1n {0.5 / 24meg - 1n} {1 / 24meg})
rclk clk_src clk 50
* Enable falls at t_disable. A bench that sets it does so below this include, because the last
* .param of a name wins.
.param t_disable = {t_enable + 1}
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vddd} {t_disable} {vddd} {t_disable + 1n} 0)
ren en_src enable 50
rrst vddd rst_n 1k

* sequencer, its outputs straight into the switch drivers
.include ../build/logic/micwake_seq_cells.spice
xseq clk rst_n enable en_d fs_d ready vddd 0 micwake_seq

* estimated wires at the sequencer's pins
* Without them a 50 Ohm source sees only a gate, and ngspice can stop on a too small timestep.
xwclk clk 0 cparasitic c=20f
xwen enable 0 cparasitic c=20f
xwbias en_d 0 cparasitic c=20f
xwfs fs_d 0 cparasitic c=20f

* reference, turned on by bias_en as the system does
bref vdd iref i = {10u} * 0.5 * (1 + tanh(40 * (v(en_d) - {vddd / 2}) / {vddd}))

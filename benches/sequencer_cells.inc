* system clock, enable and reset, the synthesised sequencer on the kit's cells, and the bench reference
.include system_inputs.inc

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

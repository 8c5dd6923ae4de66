* micwake top level, wiring only
.include lna_core.spice
.include bias_gen.spice
.include out_buffer.spice
.include ctrl_buf.spice

.subckt micwake in out iref en_d fs_d vdd vss
xctrl en_d fs_d en enb fs fsb vdd vss ctrl_buf
xbias iref en enb fs fsb vbn vbp vbf vbb vbs vdd vss bias_gen
xcore in stack vbn vbp vbf fs fsb en enb vdd vss lna_core
xbuf stack out vbb vbs fs fsb vdd vss out_buffer
.ends micwake

* System inputs of the sequencer: the clock and enable with 1 ns edges through 50 Ohm, and reset
* held high. Enable falls at t_disable, a second after it rises unless the bench says otherwise. Such
* a bench sets t_disable below its include, because the last .param of a name wins.
vclk clk_src 0 pulse(0 {vddd} 10n 1n 1n {0.5 / 24meg - 1n} {1 / 24meg})
rclk clk_src clk 50
.param t_disable = {t_enable + 1}
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vddd} {t_disable} {vddd} {t_disable + 1n} 0)
ren en_src enable 50
rrst vddd rst_n 1k

* micwake_rx rx_wake with fs held low: the receiver's wake-up on the bias resistors alone
.param vdd=1.2 vddd=1.2 duty=0.5 t_enable=0.15u fs_allow=0
.include rx_wake_body.inc
.end

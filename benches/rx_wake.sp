* micwake_rx rx_wake: IF envelope from enable to within 1 dB of the same receiver enabled from its operating point
.param vdd=1.2 vddd=1.2 duty=0.5 t_enable=0.15u fs_allow=1
.include rx_wake_body.inc
.end

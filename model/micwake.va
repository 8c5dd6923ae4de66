// micwake LNA macro, behavioural model fitted to the transistors at one corner
`include "constants.vams"
`include "disciplines.vams"

module micwake(in, out, en, vss);
    inout in, out, en, vss;
    electrical in, out, en, vss;
    electrical flux, noise, awake, core, high;

    // bench facts, not fitted
    parameter real vddd = 1.2 from (0:inf);
    parameter real en_slope = 40 from (0:inf);

    // input admittance
    parameter real g_in = 0.02 from [0:inf);
    parameter real c_in = 0 from [0:inf);
    parameter real l_in = 0 from [0:inf);

    // gain into the load
    parameter real gain = 10 from (0:inf);
    parameter real f_low = 0 from [0:inf);
    parameter real f_pole = 1e9 from (0:inf);
    parameter real r_out = 100 from (0:inf);

    // compression
    parameter real b_comp = 0 from [0:inf);
    parameter real k_comp = 0.5 from (0:0.5];

    // input-referred noise voltage, V^2/Hz
    parameter real vn2 = 0 from [0:inf);

    // wake-up envelope
    parameter real tau_wake = 100n from (0:inf);

    real on, x, y;

    analog begin
        // Shunt conductance, capacitance and inductance at the input. The inductor is a gyrator
        // onto a capacitor at node flux (scaled by g_in so that its voltage is near V(in)), with a
        // leak at 1 MHz that fixes its DC level and leaves the band lossless.
        I(in, vss) <+ g_in * V(in, vss) + c_in * ddt(V(in, vss));
        if (l_in > 0) begin
            I(in, vss) <+ g_in * V(flux, vss);
            I(flux, vss) <+ -g_in * V(in, vss) + l_in * g_in * g_in * ddt(V(flux, vss))
                            + l_in * g_in * g_in * `M_TWO_PI * 1e6 * V(flux, vss);
        end else begin
            I(flux, vss) <+ V(flux, vss);
        end

        // input-referred noise
        I(noise, vss) <+ V(noise, vss) + white_noise(vn2, "input");

        // envelope: tau_wake d(awake)/dt = on(en) - awake
        on = 0.5 * (1 + tanh(en_slope * (V(en, vss) - vddd / 2) / vddd));
        I(awake, vss) <+ V(awake, vss) - on + tau_wake * ddt(V(awake, vss));

        // saturating odd function
        x = V(in, vss) + V(noise, vss);
        y = x * pow(1 + b_comp * x * x, -k_comp);

        // band-pass gain (s/wl) / (1 + s/wl + s^2/(wl wp)), or one pole when f_low is 0
        I(core, vss) <+ V(core, vss) + V(high, vss) - gain * V(awake, vss) * y
                        + ddt(V(core, vss)) / (`M_TWO_PI * f_pole);
        if (f_low > 0)
            I(high, vss) <+ ddt(V(high, vss)) / (`M_TWO_PI * f_low) - V(core, vss);
        else
            I(high, vss) <+ V(high, vss);

        // Thevenin output
        I(out, vss) <+ (V(out, vss) - V(core, vss)) / r_out;
    end
endmodule

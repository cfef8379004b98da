// Okeref behavioural model, pin for pin with the macro
`include "constants.vams"
`include "disciplines.vams"

module okeref(avdd, avss, trim0, trim1, trim2, trim3, trim4, trim5, stby, vout);
    inout avdd, avss, vout;
    input trim0, trim1, trim2, trim3, trim4, trim5, stby;
    electrical avdd, avss, trim0, trim1, trim2, trim3, trim4, trim5, stby, vout;
    electrical level, inner, flux, hiss, awake;

    // level and offset
    parameter real vn_0 = 1.0 from (0:inf);         // V
    parameter real vn_1 = 0.0;                      // V/K
    parameter real vn_2 = 0.0;                      // V/K^2
    parameter real vn_3 = 0.0;                      // V/K^3
    parameter real n_0 = 652 from (0:inf);          // R_main in ladder segments
    parameter real s_dd = 0.0;                      // 1/V
    parameter real voff_0 = 0.0;                    // V
    parameter real voff_1 = 0.0;                    // V/K
    parameter real voff_2 = 0.0;                    // V/K^2

    // output impedance and noise
    parameter real r_out = 1.0 from (0:inf);        // Ohm
    parameter real l_out = 1e-4 from [0:inf);       // H
    parameter real r_high = 1e3 from (0:inf);       // Ohm across l_out
    parameter real noise_white = 1e-7 from [0:inf);   // V/sqrt(Hz)
    parameter real noise_flicker = 1e-6 from [0:inf); // V/sqrt(Hz) at 1 Hz
    parameter real noise_pole = 32e3 from (0:inf);  // Hz

    // supply
    parameter real idd = 200e-6 from [0:inf);       // A
    parameter real vdd_on = 2.4 from (0:inf);       // V

    // standby
    parameter real i_standby = 1e-6 from [0:inf);   // A at 3.3 V
    parameter real s_standby = 0.0;                 // 1/V
    parameter real tau_fall = 1e-6 from (0:inf);    // s
    parameter real tau_rise = 10e-6 from (0:inf);   // s

    // mismatch draws, one per instance
    (*type="instance"*) parameter real gain_shift = 0.0;
    (*type="instance"*) parameter real slope_shift = 0.0;   // 1/K
    (*type="instance"*) parameter real offset_shift = 0.0;  // V

    // trim and stby pins
    parameter real bit_width = 0.02 from (0:inf);   // V

    // The collapse is 50 mV wide, so at 0.6 V above vdd_on it is within 4e-11 of full level.
    localparam real vdd_width = 0.05;

    real t, vdd, threshold, code, vn, voff, on, vlevel, target, rate, state, standby;

    // A bit rounds to exactly 0 or 1 once its pin is 20 bit widths from the threshold.
    analog function real bit;
        input pin, threshold, width;
        real pin, threshold, width;
        bit = 0.5 * (1 + tanh((pin - threshold) / width));
    endfunction

    analog begin
        t = $temperature - `P_CELSIUS0 - 27.0;
        vdd = V(avdd, avss);

        // trim code
        threshold = vdd / 2;
        code = bit(V(trim0, avss), threshold, bit_width)
             + 2 * bit(V(trim1, avss), threshold, bit_width)
             + 4 * bit(V(trim2, avss), threshold, bit_width)
             + 8 * bit(V(trim3, avss), threshold, bit_width)
             + 16 * bit(V(trim4, avss), threshold, bit_width)
             + 32 * bit(V(trim5, avss), threshold, bit_width);

        // level
        vn = vn_0 + vn_1 * t + vn_2 * t * t + vn_3 * t * t * t;
        voff = voff_0 + voff_1 * t + voff_2 * t * t;
        vlevel = vn * (1 + gain_shift + slope_shift * t) * (n_0 + code) / (n_0 + 32)
               * (1 + s_dd * (vdd - 3.3)) + voff + offset_shift;
        on = 0.5 * (1 + tanh((vdd - vdd_on) / vdd_width));

        // standby state
        // V(awake) approaches its target, 1 running and 0 in standby, as tau dV/dt = target - V. The state
        // lies between 0 and 1, so the target's side gives the sign of target minus state and picks tau.
        target = 1 - bit(V(stby, avss), threshold, bit_width);
        rate = target / tau_rise + (1 - target) / tau_fall;
        I(awake, avss) <+ ddt(V(awake, avss));
        I(awake, avss) <+ rate * (V(awake, avss) - target);
        state = V(awake, avss);
        standby = i_standby * (1 + s_standby * (vdd - 3.3));

        // The noise current flows into 1 S beside 1 / (2 pi noise_pole) F, so V(hiss) is the
        // noise voltage through one pole, and the node carries no signal in DC, AC or transient.
        I(hiss, avss) <+ V(hiss, avss);
        I(hiss, avss) <+ ddt(V(hiss, avss)) / (`M_TWO_PI * noise_pole);
        I(hiss, avss) <+ white_noise(noise_white * noise_white, "white");
        I(hiss, avss) <+ flicker_noise(noise_flicker * noise_flicker, 1.0, "flicker");

        // output
        V(level, avss) <+ state * on * vlevel + V(hiss, avss);
        I(level, inner) <+ V(level, inner) / r_out;

        // V(flux) is the current in l_out, so l_out d/dt V(flux) = V(inner, vout). r_high across l_out
        // is the output stage's own resistance above the loop's bandwidth, which damps a load capacitor.
        I(inner, vout) <+ V(flux, avss);
        I(flux, avss) <+ ddt(l_out * V(flux, avss)) - V(inner, vout);
        I(inner, vout) <+ V(inner, vout) / r_high;

        // The current fades to zero with the supply over about 50 mV, so avdd at 0 V draws nothing.
        I(avdd, avss) <+ (idd * state + standby * (1 - state)) * tanh(vdd / vdd_width);
    end
endmodule

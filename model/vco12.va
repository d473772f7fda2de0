// ------------------------------------------------------------------------------
// vco12.va  behavioural model of the vco12 oscillator
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module vco12(OUTP, OUTN, VTUNE, ADCW0, ADCW1, ADCW2, VDD, VSS);
    inout OUTP, OUTN;
    input VTUNE, ADCW0, ADCW1, ADCW2, VDD, VSS;
    electrical OUTP, OUTN, VTUNE, ADCW0, ADCW1, ADCW2, VDD, VSS;
    electrical x, y;

    // ------------------------------------------------------------------ tank
    // Capacitances are per side, against the inductance of one half of the
    // line. c0 holds everything that no pin moves, the varactor's lower
    // end included unless cv_mid is set apart from cv_span / 2. Defaults
    // are the model bench's fit at the typical corner.
    parameter real l_h        = 0.2244e-9 from (0:inf);
    parameter real c0_f       = 678.4e-15 from (0:inf);
    parameter real cs_f       = 28.00e-15 from [0:inf);
    parameter real cv_mid_f   = 25.13e-15 from [0:inf);
    parameter real cv_span_f  = 50.26e-15 from [0:inf);
    parameter real v_mid_v    = 0.2615;
    parameter real v_width_v  = 0.1405    from (0:inf);

    // ------------------------------------------------------------------ output
    // amp_vpp is the differential peak-to-peak swing into cload_f per side,
    // and rout_ohm is about the buffer's rppd load.
    parameter real amp_vpp    = 0.852     from [0:inf);
    parameter real out_cm_v   = 0.885;
    parameter real rout_ohm   = 250       from (0:inf);
    parameter real cload_f    = 40e-15    from [0:inf);

    // ------------------------------------------------------------------ oscillator state
    // The state grows at mu times the angular frequency and settles on the
    // unit circle. The seed is a tiny constant drive, because the origin is
    // an exact operating point and nothing else would leave it.
    parameter real mu         = 0.5       from (0:inf);
    parameter real seed       = 1e-6;
    parameter real c_state_f  = 1e-12     from (0:inf);

    // ------------------------------------------------------------------ Leeson terms
    // Defaults are the pn bench's terms at the typical corner.
    parameter real q_tank       = 10.37   from (0:inf);
    parameter real p_signal_w   = 1.262e-3 from (0:inf);
    parameter real noise_factor = 5.62    from [1:inf);
    parameter real f_flicker_hz = 1.61e6  from [0:inf);
    parameter real offset_hz    = 1e6     from (0:inf);

    (* desc = "oscillation frequency", units = "Hz" *)
    real freq_hz;
    (* desc = "groups on", units = "" *)
    real groups_on;
    (* desc = "varactor capacitance per side", units = "F" *)
    real cv_f;
    (* desc = "tank capacitance per side", units = "F" *)
    real c_total_f;
    (* desc = "Leeson phase noise at offset_hz", units = "dBc/Hz" *)
    real pn_dbc;

    real threshold, bit0, bit1, bit2;
    real omega, radius2, drive, gain;

    analog begin
        // band select, one a bit above half the supply
        threshold = 0.5 * (V(VDD) + V(VSS));
        bit0 = 0.5 * (1 + tanh((V(ADCW0) - threshold) / 0.01));
        bit1 = 0.5 * (1 + tanh((V(ADCW1) - threshold) / 0.01));
        bit2 = 0.5 * (1 + tanh((V(ADCW2) - threshold) / 0.01));
        groups_on = bit0 + 2 * bit1 + 4 * bit2;

        // capacitance and frequency
        cv_f = cv_mid_f + 0.5 * cv_span_f * tanh((V(VTUNE) - v_mid_v) / v_width_v);
        c_total_f = c0_f + groups_on * cs_f + cv_f;
        freq_hz = 1 / (2 * `M_PI * sqrt(l_h * c_total_f));
        omega = 2 * `M_PI * freq_hz;

        // quadrature states
        radius2 = V(x) * V(x) + V(y) * V(y);
        I(x) <+ c_state_f * (ddt(V(x)) + omega * V(y) - mu * omega * (1 - radius2) * V(x) - omega * seed);
        I(y) <+ c_state_f * (ddt(V(y)) - omega * V(x) - mu * omega * (1 - radius2) * V(y));

        // outputs through rout_ohm, scaled so that cload_f sees amp_vpp
        gain = 0.25 * amp_vpp * sqrt(1 + pow(omega * rout_ohm * cload_f, 2));
        drive = gain * V(x);
        I(OUTP, VSS) <+ (V(OUTP, VSS) - out_cm_v - drive) / rout_ohm;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - out_cm_v + drive) / rout_ohm;

        // Leeson
        pn_dbc = 10 * log(2 * noise_factor * `P_K * $temperature / p_signal_w
               * (1 + pow(freq_hz / (2 * q_tank * offset_hz), 2))
               * (1 + f_flicker_hz / offset_hz));
    end
endmodule

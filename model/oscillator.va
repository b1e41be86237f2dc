// Behavioural LC oscillator with its band and tail codes, divider to fb and swing.

`include "disciplines.vams"
`include "constants.vams"

module oscillator_model(vctrl, b0, b1, b2, b3, t0, t1, t2, t3, t4, push, fb, swing, phase, frequency);
    input vctrl, b0, b1, b2, b3, t0, t1, t2, t3, t4, push;
    output fb, swing, phase, frequency;   // phase in rad, frequency in GHz
    electrical vctrl, b0, b1, b2, b3, t0, t1, t2, t3, t4, push, fb, swing, phase, frequency;

    // TUNING CURVE
    parameter real f_centre_0 = 4.45e9;
    parameter real f_centre_1 = 4.39e9;
    parameter real f_centre_2 = 4.33e9;
    parameter real f_centre_3 = 4.27e9;
    parameter real f_centre_4 = 4.21e9;
    parameter real f_centre_5 = 4.15e9;
    parameter real f_centre_6 = 4.09e9;
    parameter real f_centre_7 = 4.03e9;
    parameter real f_centre_8 = 3.97e9;
    parameter real f_centre_9 = 3.92e9;
    parameter real f_centre_10 = 3.86e9;
    parameter real f_centre_11 = 3.81e9;
    parameter real f_centre_12 = 3.75e9;
    parameter real f_centre_13 = 3.70e9;
    parameter real f_centre_14 = 3.65e9;
    parameter real f_centre_15 = 3.60e9;
    parameter real f_span_0 = 90e6;
    parameter real f_span_1 = 88e6;
    parameter real f_span_2 = 86e6;
    parameter real f_span_3 = 84e6;
    parameter real f_span_4 = 82e6;
    parameter real f_span_5 = 80e6;
    parameter real f_span_6 = 78e6;
    parameter real f_span_7 = 76e6;
    parameter real f_span_8 = 74e6;
    parameter real f_span_9 = 72e6;
    parameter real f_span_10 = 70e6;
    parameter real f_span_11 = 68e6;
    parameter real f_span_12 = 66e6;
    parameter real f_span_13 = 64e6;
    parameter real f_span_14 = 62e6;
    parameter real f_span_15 = 60e6;

    // CODE DEPENDENCE
    // Each band's centre and span move linearly with the tail code away from tail_reference.
    parameter real tail_reference = 15;
    parameter real f_centre_code_0 = 0;
    parameter real f_centre_code_1 = 0;
    parameter real f_centre_code_2 = 0;
    parameter real f_centre_code_3 = 0;
    parameter real f_centre_code_4 = 0;
    parameter real f_centre_code_5 = 0;
    parameter real f_centre_code_6 = 0;
    parameter real f_centre_code_7 = 0;
    parameter real f_centre_code_8 = 0;
    parameter real f_centre_code_9 = 0;
    parameter real f_centre_code_10 = 0;
    parameter real f_centre_code_11 = 0;
    parameter real f_centre_code_12 = 0;
    parameter real f_centre_code_13 = 0;
    parameter real f_centre_code_14 = 0;
    parameter real f_centre_code_15 = 0;
    parameter real f_span_code_0 = 0;
    parameter real f_span_code_1 = 0;
    parameter real f_span_code_2 = 0;
    parameter real f_span_code_3 = 0;
    parameter real f_span_code_4 = 0;
    parameter real f_span_code_5 = 0;
    parameter real f_span_code_6 = 0;
    parameter real f_span_code_7 = 0;
    parameter real f_span_code_8 = 0;
    parameter real f_span_code_9 = 0;
    parameter real f_span_code_10 = 0;
    parameter real f_span_code_11 = 0;
    parameter real f_span_code_12 = 0;
    parameter real f_span_code_13 = 0;
    parameter real f_span_code_14 = 0;
    parameter real f_span_code_15 = 0;

    parameter real v_centre = 0.9;
    parameter real v_width = 0.5 from (0:inf);
    parameter real v_shift = 0.0;
    parameter real f_push = 0.0;                       // added while push is high
    parameter real v_push = 0.0;                       // curve shift while push is high

    // SWING
    parameter real tail_start = 4;                     // lowest code that starts the oscillator
    parameter real swing_offset = 0;                   // code at which the current-limited line starts
    parameter real swing_slope = 0.08;                 // V per tail code, current-limited
    parameter real swing_ceiling = 1.2 from (0:inf);   // V, voltage-limited
    parameter real swing_knee = 4.0 from (0:inf);      // sharpness of the corner between the two
    parameter real swing_time = 13e-9 from (0:inf);

    // DIVIDER
    parameter real f_reference = 4.0e9;
    parameter real divider_ratio = 32 from (0:inf);
    parameter real divider_delay = 0.5e-9;
    parameter real divider_start = 2.83;               // rad of fb, keeps fb low for its first 3.6 ns
    parameter real edge_sharpness = 50 from (0:inf);
    parameter real supply = 1.8;

    real threshold, pushed, band_code, tail_code, f_centre, f_span, centre_code, span_code, f, drive, linear, goal, theta;

    analog begin
        threshold = supply / 2;
        pushed = V(push) / supply;

        // CODES
        band_code = (V(b0) > threshold) + 2 * (V(b1) > threshold) + 4 * (V(b2) > threshold)
            + 8 * (V(b3) > threshold);
        tail_code = (V(t0) > threshold) + 2 * (V(t1) > threshold) + 4 * (V(t2) > threshold)
            + 8 * (V(t3) > threshold) + 16 * (V(t4) > threshold);

        // BAND SELECT
        case (band_code)
            0: begin f_centre = f_centre_0; f_span = f_span_0; centre_code = f_centre_code_0; span_code = f_span_code_0; end
            1: begin f_centre = f_centre_1; f_span = f_span_1; centre_code = f_centre_code_1; span_code = f_span_code_1; end
            2: begin f_centre = f_centre_2; f_span = f_span_2; centre_code = f_centre_code_2; span_code = f_span_code_2; end
            3: begin f_centre = f_centre_3; f_span = f_span_3; centre_code = f_centre_code_3; span_code = f_span_code_3; end
            4: begin f_centre = f_centre_4; f_span = f_span_4; centre_code = f_centre_code_4; span_code = f_span_code_4; end
            5: begin f_centre = f_centre_5; f_span = f_span_5; centre_code = f_centre_code_5; span_code = f_span_code_5; end
            6: begin f_centre = f_centre_6; f_span = f_span_6; centre_code = f_centre_code_6; span_code = f_span_code_6; end
            7: begin f_centre = f_centre_7; f_span = f_span_7; centre_code = f_centre_code_7; span_code = f_span_code_7; end
            8: begin f_centre = f_centre_8; f_span = f_span_8; centre_code = f_centre_code_8; span_code = f_span_code_8; end
            9: begin f_centre = f_centre_9; f_span = f_span_9; centre_code = f_centre_code_9; span_code = f_span_code_9; end
            10: begin f_centre = f_centre_10; f_span = f_span_10; centre_code = f_centre_code_10; span_code = f_span_code_10; end
            11: begin f_centre = f_centre_11; f_span = f_span_11; centre_code = f_centre_code_11; span_code = f_span_code_11; end
            12: begin f_centre = f_centre_12; f_span = f_span_12; centre_code = f_centre_code_12; span_code = f_span_code_12; end
            13: begin f_centre = f_centre_13; f_span = f_span_13; centre_code = f_centre_code_13; span_code = f_span_code_13; end
            14: begin f_centre = f_centre_14; f_span = f_span_14; centre_code = f_centre_code_14; span_code = f_span_code_14; end
            default: begin f_centre = f_centre_15; f_span = f_span_15; centre_code = f_centre_code_15; span_code = f_span_code_15; end
        endcase
        f_centre = f_centre + centre_code * (tail_code - tail_reference);
        f_span = f_span + span_code * (tail_code - tail_reference);

        // FREQUENCY
        // A higher vctrl adds varactor capacitance, so the gain is negative.
        f = f_centre - f_span * tanh((V(vctrl) - v_shift - v_push * pushed - v_centre) / v_width) + f_push * pushed;
        V(frequency) <+ f * 1e-9;

        // PHASE DEVIATION FROM 2*pi*f_reference*t
        // The drive is held at zero in the operating point, so the deviation starts at zero.
        // The leak takes 1 s to act and only gives the node a DC path.
        drive = ($abstime > 0) ? `M_TWO_PI * (f - f_reference) : 0;
        I(phase) <+ 1e-9 * (ddt(V(phase)) - drive) + 1e-9 * V(phase);

        // SWING
        linear = swing_slope * (tail_code - swing_offset);
        if (tail_code < tail_start || linear <= 0)
            goal = 0;
        else
            goal = swing_ceiling * linear / pow(pow(linear, swing_knee) + pow(swing_ceiling, swing_knee), 1 / swing_knee);
        I(swing) <+ 1e-3 * (V(swing) - goal) + 1e-3 * swing_time * ddt(V(swing));

        // DIVIDED CLOCK
        // The chain's delay is taken back off the present phase at the present frequency.
        theta = (`M_TWO_PI * f_reference * $abstime + V(phase) - `M_TWO_PI * f * divider_delay) / divider_ratio;
        V(fb) <+ threshold * (1 + tanh(edge_sharpness * sin(theta - divider_start)));
    end
endmodule

`include "constants.vams"
`include "disciplines.vams"

// state equations run in time scaled by 2 pi 1 GHz, so states and coefficients are of order one
`define OMEGA (2 * `M_PI * 1e9)

// second-order section in controllable canonical form, w and dw being the state and its derivative
`define SECTION(w, dw, x, y, b2, b1, b0, a1, a0) \
    I(w) <+ ddt(V(w)) / `OMEGA - V(dw); \
    I(dw) <+ ddt(V(dw)) / `OMEGA - ((x) - (a1) * V(dw) - (a0) * V(w)); \
    y = (b2) * ((x) - (a1) * V(dw) - (a0) * V(w)) + (b1) * V(dw) + (b0) * V(w);

module biora_model(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical u_in, stage2_in;
    electrical input_s1_w, input_s1_dw, input_s2_w, input_s2_dw, input_s3_w, input_s3_dw, input_s4_w, input_s4_dw;
    electrical stage2_s1_w, stage2_s1_dw, stage2_s2_w, stage2_s2_dw, stage2_s3_w, stage2_s3_dw, stage2_s4_w, stage2_s4_dw;
    electrical buffer_s1_w, buffer_s1_dw, buffer_s2_w, buffer_s2_dw, buffer_s3_w, buffer_s3_dw, buffer_s4_w, buffer_s4_dw;

    parameter real input_resistance = 50 from (0:inf);
    parameter real output_resistance = 50 from (0:inf);
    parameter real input_noise_density = 0 from [0:inf);
    parameter real stage2_noise_density = 0 from [0:inf);

    // every section defaults to (s^2 + s + 1) / (s^2 + s + 1), a unity pass
    parameter real input_gain = 1;
    parameter real input_saturation = 1e3 from (0:inf);
    parameter real input_s1_b2 = 1, input_s1_b1 = 1, input_s1_b0 = 1, input_s1_a1 = 1 from (0:inf), input_s1_a0 = 1 from (0:inf);
    parameter real input_s2_b2 = 1, input_s2_b1 = 1, input_s2_b0 = 1, input_s2_a1 = 1 from (0:inf), input_s2_a0 = 1 from (0:inf);
    parameter real input_s3_b2 = 1, input_s3_b1 = 1, input_s3_b0 = 1, input_s3_a1 = 1 from (0:inf), input_s3_a0 = 1 from (0:inf);
    parameter real input_s4_b2 = 1, input_s4_b1 = 1, input_s4_b0 = 1, input_s4_a1 = 1 from (0:inf), input_s4_a0 = 1 from (0:inf);

    parameter real stage2_gain = 1;
    parameter real stage2_saturation = 1e3 from (0:inf);
    parameter real stage2_s1_b2 = 1, stage2_s1_b1 = 1, stage2_s1_b0 = 1, stage2_s1_a1 = 1 from (0:inf), stage2_s1_a0 = 1 from (0:inf);
    parameter real stage2_s2_b2 = 1, stage2_s2_b1 = 1, stage2_s2_b0 = 1, stage2_s2_a1 = 1 from (0:inf), stage2_s2_a0 = 1 from (0:inf);
    parameter real stage2_s3_b2 = 1, stage2_s3_b1 = 1, stage2_s3_b0 = 1, stage2_s3_a1 = 1 from (0:inf), stage2_s3_a0 = 1 from (0:inf);
    parameter real stage2_s4_b2 = 1, stage2_s4_b1 = 1, stage2_s4_b0 = 1, stage2_s4_a1 = 1 from (0:inf), stage2_s4_a0 = 1 from (0:inf);

    parameter real buffer_gain = 1;
    parameter real buffer_saturation = 1e3 from (0:inf);
    parameter real buffer_s1_b2 = 1, buffer_s1_b1 = 1, buffer_s1_b0 = 1, buffer_s1_a1 = 1 from (0:inf), buffer_s1_a0 = 1 from (0:inf);
    parameter real buffer_s2_b2 = 1, buffer_s2_b1 = 1, buffer_s2_b0 = 1, buffer_s2_a1 = 1 from (0:inf), buffer_s2_a0 = 1 from (0:inf);
    parameter real buffer_s3_b2 = 1, buffer_s3_b1 = 1, buffer_s3_b0 = 1, buffer_s3_a1 = 1 from (0:inf), buffer_s3_a0 = 1 from (0:inf);
    parameter real buffer_s4_b2 = 1, buffer_s4_b1 = 1, buffer_s4_b0 = 1, buffer_s4_a1 = 1 from (0:inf), buffer_s4_a0 = 1 from (0:inf);

    real x1, x2, x3, filtered, input_out, stage2_out, u_out;

    analog begin
        // ports
        I(rfin) <+ V(rfin) / input_resistance;

        // u_in follows rfin through 1 S, so the noise current's density appears on it in V^2/Hz
        I(u_in) <+ V(u_in) - V(rfin);
        I(u_in) <+ white_noise(input_noise_density, "input");

        // input block
        `SECTION(input_s1_w, input_s1_dw, input_gain * V(u_in), x1, input_s1_b2, input_s1_b1, input_s1_b0, input_s1_a1, input_s1_a0)
        `SECTION(input_s2_w, input_s2_dw, x1, x2, input_s2_b2, input_s2_b1, input_s2_b0, input_s2_a1, input_s2_a0)
        `SECTION(input_s3_w, input_s3_dw, x2, x3, input_s3_b2, input_s3_b1, input_s3_b0, input_s3_a1, input_s3_a0)
        `SECTION(input_s4_w, input_s4_dw, x3, filtered, input_s4_b2, input_s4_b1, input_s4_b0, input_s4_a1, input_s4_a0)
        input_out = input_saturation * tanh(filtered / input_saturation);

        // stage2 input and its noise, held the same way
        I(stage2_in) <+ V(stage2_in) - input_out;
        I(stage2_in) <+ white_noise(stage2_noise_density, "stage2");

        // stage2 block
        `SECTION(stage2_s1_w, stage2_s1_dw, stage2_gain * V(stage2_in), x1, stage2_s1_b2, stage2_s1_b1, stage2_s1_b0, stage2_s1_a1, stage2_s1_a0)
        `SECTION(stage2_s2_w, stage2_s2_dw, x1, x2, stage2_s2_b2, stage2_s2_b1, stage2_s2_b0, stage2_s2_a1, stage2_s2_a0)
        `SECTION(stage2_s3_w, stage2_s3_dw, x2, x3, stage2_s3_b2, stage2_s3_b1, stage2_s3_b0, stage2_s3_a1, stage2_s3_a0)
        `SECTION(stage2_s4_w, stage2_s4_dw, x3, filtered, stage2_s4_b2, stage2_s4_b1, stage2_s4_b0, stage2_s4_a1, stage2_s4_a0)
        stage2_out = stage2_saturation * tanh(filtered / stage2_saturation);

        // buffer block
        `SECTION(buffer_s1_w, buffer_s1_dw, buffer_gain * stage2_out, x1, buffer_s1_b2, buffer_s1_b1, buffer_s1_b0, buffer_s1_a1, buffer_s1_a0)
        `SECTION(buffer_s2_w, buffer_s2_dw, x1, x2, buffer_s2_b2, buffer_s2_b1, buffer_s2_b0, buffer_s2_a1, buffer_s2_a0)
        `SECTION(buffer_s3_w, buffer_s3_dw, x2, x3, buffer_s3_b2, buffer_s3_b1, buffer_s3_b0, buffer_s3_a1, buffer_s3_a0)
        `SECTION(buffer_s4_w, buffer_s4_dw, x3, filtered, buffer_s4_b2, buffer_s4_b1, buffer_s4_b0, buffer_s4_a1, buffer_s4_a0)
        u_out = buffer_saturation * tanh(filtered / buffer_saturation);

        // thevenin output, u_out into a matched load
        I(rfout) <+ (V(rfout) - 2 * u_out) / output_resistance;
    end
endmodule

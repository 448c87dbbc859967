// Ring oscillator and feedback divider as a continuous phase integrator
`include "disciplines.vams"
`include "constants.vams"

module vco_phase(vdd, vctrl, band3, band2, band1, band0, nsel1, nsel0, pd, fscale, ck, fb);
    inout vdd, vctrl, band3, band2, band1, band0, nsel1, nsel0, pd, fscale, ck, fb;
    electrical vdd, vctrl, band3, band2, band1, band0, nsel1, nsel0, pd, fscale, ck, fb;
    electrical phase, fbphase;

    // band map, frequency in Hz at six control voltages
    parameter real v0 = 0.2, v1 = 0.25, v2 = 0.3, v3 = 0.35, v4 = 0.4, v5 = 0.45;
    parameter real f0_0 = 1.0e9, f0_1 = 1.1e9, f0_2 = 1.2e9, f0_3 = 1.3e9, f0_4 = 1.4e9, f0_5 = 1.5e9;
    parameter real f1_0 = 1.0e9, f1_1 = 1.1e9, f1_2 = 1.2e9, f1_3 = 1.3e9, f1_4 = 1.4e9, f1_5 = 1.5e9;
    parameter real f2_0 = 1.0e9, f2_1 = 1.1e9, f2_2 = 1.2e9, f2_3 = 1.3e9, f2_4 = 1.4e9, f2_5 = 1.5e9;
    parameter real f3_0 = 1.0e9, f3_1 = 1.1e9, f3_2 = 1.2e9, f3_3 = 1.3e9, f3_4 = 1.4e9, f3_5 = 1.5e9;
    parameter real f4_0 = 1.0e9, f4_1 = 1.1e9, f4_2 = 1.2e9, f4_3 = 1.3e9, f4_4 = 1.4e9, f4_5 = 1.5e9;
    parameter real f5_0 = 1.0e9, f5_1 = 1.1e9, f5_2 = 1.2e9, f5_3 = 1.3e9, f5_4 = 1.4e9, f5_5 = 1.5e9;
    parameter real f6_0 = 1.0e9, f6_1 = 1.1e9, f6_2 = 1.2e9, f6_3 = 1.3e9, f6_4 = 1.4e9, f6_5 = 1.5e9;
    parameter real f7_0 = 1.0e9, f7_1 = 1.1e9, f7_2 = 1.2e9, f7_3 = 1.3e9, f7_4 = 1.4e9, f7_5 = 1.5e9;
    parameter real f8_0 = 1.0e9, f8_1 = 1.1e9, f8_2 = 1.2e9, f8_3 = 1.3e9, f8_4 = 1.4e9, f8_5 = 1.5e9;
    parameter real f9_0 = 1.0e9, f9_1 = 1.1e9, f9_2 = 1.2e9, f9_3 = 1.3e9, f9_4 = 1.4e9, f9_5 = 1.5e9;
    parameter real f10_0 = 1.0e9, f10_1 = 1.1e9, f10_2 = 1.2e9, f10_3 = 1.3e9, f10_4 = 1.4e9, f10_5 = 1.5e9;
    parameter real f11_0 = 1.0e9, f11_1 = 1.1e9, f11_2 = 1.2e9, f11_3 = 1.3e9, f11_4 = 1.4e9, f11_5 = 1.5e9;
    parameter real f12_0 = 1.0e9, f12_1 = 1.1e9, f12_2 = 1.2e9, f12_3 = 1.3e9, f12_4 = 1.4e9, f12_5 = 1.5e9;
    parameter real f13_0 = 1.0e9, f13_1 = 1.1e9, f13_2 = 1.2e9, f13_3 = 1.3e9, f13_4 = 1.4e9, f13_5 = 1.5e9;
    parameter real f14_0 = 1.0e9, f14_1 = 1.1e9, f14_2 = 1.2e9, f14_3 = 1.3e9, f14_4 = 1.4e9, f14_5 = 1.5e9;
    parameter real f15_0 = 1.0e9, f15_1 = 1.1e9, f15_2 = 1.2e9, f15_3 = 1.3e9, f15_4 = 1.4e9, f15_5 = 1.5e9;

    // feedback divider delay after the ring's rising edge, in s
    parameter real delay = 0.0;

    // fb is followed in steps of at most edge_step near each of its edges
    parameter real edge_step = 0.5e-12 from (0:inf);
    parameter real sharpness = 5.0 from (0:inf);

    // Both phase nodes count cycles. scale only sets the size of their currents.
    parameter real scale = 1e-9 from (0:inf);

    real half, x, y0, y1, y2, y3, y4, y5, freq, n, fbcycles, ahead;
    integer band;

    analog begin
        half = 0.5 * V(vdd);
        band = (V(band3) > half) * 8 + (V(band2) > half) * 4 + (V(band1) > half) * 2 + (V(band0) > half);

        case (band)
            0: begin y0 = f0_0; y1 = f0_1; y2 = f0_2; y3 = f0_3; y4 = f0_4; y5 = f0_5; end
            1: begin y0 = f1_0; y1 = f1_1; y2 = f1_2; y3 = f1_3; y4 = f1_4; y5 = f1_5; end
            2: begin y0 = f2_0; y1 = f2_1; y2 = f2_2; y3 = f2_3; y4 = f2_4; y5 = f2_5; end
            3: begin y0 = f3_0; y1 = f3_1; y2 = f3_2; y3 = f3_3; y4 = f3_4; y5 = f3_5; end
            4: begin y0 = f4_0; y1 = f4_1; y2 = f4_2; y3 = f4_3; y4 = f4_4; y5 = f4_5; end
            5: begin y0 = f5_0; y1 = f5_1; y2 = f5_2; y3 = f5_3; y4 = f5_4; y5 = f5_5; end
            6: begin y0 = f6_0; y1 = f6_1; y2 = f6_2; y3 = f6_3; y4 = f6_4; y5 = f6_5; end
            7: begin y0 = f7_0; y1 = f7_1; y2 = f7_2; y3 = f7_3; y4 = f7_4; y5 = f7_5; end
            8: begin y0 = f8_0; y1 = f8_1; y2 = f8_2; y3 = f8_3; y4 = f8_4; y5 = f8_5; end
            9: begin y0 = f9_0; y1 = f9_1; y2 = f9_2; y3 = f9_3; y4 = f9_4; y5 = f9_5; end
            10: begin y0 = f10_0; y1 = f10_1; y2 = f10_2; y3 = f10_3; y4 = f10_4; y5 = f10_5; end
            11: begin y0 = f11_0; y1 = f11_1; y2 = f11_2; y3 = f11_3; y4 = f11_4; y5 = f11_5; end
            12: begin y0 = f12_0; y1 = f12_1; y2 = f12_2; y3 = f12_3; y4 = f12_4; y5 = f12_5; end
            13: begin y0 = f13_0; y1 = f13_1; y2 = f13_2; y3 = f13_3; y4 = f13_4; y5 = f13_5; end
            14: begin y0 = f14_0; y1 = f14_1; y2 = f14_2; y3 = f14_3; y4 = f14_4; y5 = f14_5; end
            15: begin y0 = f15_0; y1 = f15_1; y2 = f15_2; y3 = f15_3; y4 = f15_4; y5 = f15_5; end
        endcase

        // piecewise linear in vctrl, held at the ends of the measured range
        x = min(max(V(vctrl), v0), v5);
        if (x < v1)
            freq = y0 + (y1 - y0) * (x - v0) / (v1 - v0);
        else if (x < v2)
            freq = y1 + (y2 - y1) * (x - v1) / (v2 - v1);
        else if (x < v3)
            freq = y2 + (y3 - y2) * (x - v2) / (v3 - v2);
        else if (x < v4)
            freq = y3 + (y4 - y3) * (x - v3) / (v4 - v3);
        else
            freq = y4 + (y5 - y4) * (x - v4) / (v5 - v4);
        freq = freq * V(fscale);
        if (V(pd) > half)
            freq = 0.0;

        // N from nsel (nsel1 alone selects 24)
        if (V(nsel1) > half)
            n = 24.0;
        else if (V(nsel0) > half)
            n = 20.0;
        else
            n = 16.0;

        // Ring and divided phase. The divided phase has its own integrator, so that
        // a change of N makes no phase jump. Both start a quarter cycle before a rising edge.
        I(phase) <+ scale * ddt(V(phase)) - scale * freq;
        I(fbphase) <+ scale * ddt(V(fbphase)) - scale * freq / n;
        if ($abstime == 0) begin
            I(phase) <+ scale * (V(phase) + 0.25 + freq);
            I(fbphase) <+ scale * (V(fbphase) + 0.25 + freq / n);
        end

        // the divider delay as a phase lag of the divided phase
        fbcycles = V(fbphase) - freq * delay / n;
        // time to fb's next edge, rising at a whole cycle or falling at a half
        if (freq > 0.0) begin
            ahead = 0.5 * (floor(2.0 * fbcycles) + 1.0 - 2.0 * fbcycles) * n / freq;
            $bound_step(max(edge_step, 0.3 * ahead));
        end

        V(ck) <+ half * (1.0 + tanh(sharpness * sin(`M_TWO_PI * V(phase))));
        V(fb) <+ half * (1.0 + tanh(sharpness * sin(`M_TWO_PI * fbcycles)));
    end
endmodule

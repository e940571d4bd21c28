`include "constants.vams"
`include "disciplines.vams"

module swavelo_vco(vctrl, band3, band2, band1, band0, pd, div_rst, sel1, sel0, out_en, ref_clk,
                   clk_out, tap32, tap64, count, tank, vdd, vss);
inout vctrl, band3, band2, band1, band0, pd, div_rst, sel1, sel0, out_en, ref_clk;
inout clk_out, tap32, tap64, count, tank, vdd, vss;
electrical vctrl, band3, band2, band1, band0, pd, div_rst, sel1, sel0, out_en, ref_clk;
electrical clk_out, tap32, tap64, count, tank, vdd, vss;

// TUNING CURVE
// Each band is a polynomial in z = tanh(warp x) / tanh(warp), with
// x = (vctrl - v_mid) / v_half, fitted over the measured points, and continues
// along its end slope outside them. The warp flattens the ends, where the
// varactor saturates, so that a polynomial through the points keeps rising.
parameter real v_mid = 0.9;
parameter real v_half = 0.6 from (0:inf);
parameter real warp = 1 from (0:inf);
parameter real f0_0 = 4e9, f0_1 = 0, f0_2 = 0, f0_3 = 0, f0_4 = 0;
parameter real f1_0 = 4e9, f1_1 = 0, f1_2 = 0, f1_3 = 0, f1_4 = 0;
parameter real f2_0 = 4e9, f2_1 = 0, f2_2 = 0, f2_3 = 0, f2_4 = 0;
parameter real f3_0 = 4e9, f3_1 = 0, f3_2 = 0, f3_3 = 0, f3_4 = 0;
parameter real f4_0 = 4e9, f4_1 = 0, f4_2 = 0, f4_3 = 0, f4_4 = 0;
parameter real f5_0 = 4e9, f5_1 = 0, f5_2 = 0, f5_3 = 0, f5_4 = 0;
parameter real f6_0 = 4e9, f6_1 = 0, f6_2 = 0, f6_3 = 0, f6_4 = 0;
parameter real f7_0 = 4e9, f7_1 = 0, f7_2 = 0, f7_3 = 0, f7_4 = 0;
parameter real f8_0 = 4e9, f8_1 = 0, f8_2 = 0, f8_3 = 0, f8_4 = 0;
parameter real f9_0 = 4e9, f9_1 = 0, f9_2 = 0, f9_3 = 0, f9_4 = 0;
parameter real f10_0 = 4e9, f10_1 = 0, f10_2 = 0, f10_3 = 0, f10_4 = 0;
parameter real f11_0 = 4e9, f11_1 = 0, f11_2 = 0, f11_3 = 0, f11_4 = 0;
parameter real f12_0 = 4e9, f12_1 = 0, f12_2 = 0, f12_3 = 0, f12_4 = 0;
parameter real f13_0 = 4e9, f13_1 = 0, f13_2 = 0, f13_3 = 0, f13_4 = 0;
parameter real f14_0 = 4e9, f14_1 = 0, f14_2 = 0, f14_3 = 0, f14_4 = 0;
parameter real f15_0 = 4e9, f15_1 = 0, f15_2 = 0, f15_3 = 0, f15_4 = 0;

// DIVIDER
parameter real tap32_delay = 0.9e-9 from [0:4e-9);   // chain delay after the 32nd tank cycle
parameter real tap64_delay = 1.1e-9 from [0:4e-9);
parameter real prescaler_phase = 0 from [0:1];       // first edge late by this part of a prescaler period
parameter real tap_edge = 30e-12 from (0:inf);       // 10% to 90%
parameter real landing = 0.2e-12 from (0:inf);       // time point placed this far past each tap32 edge
parameter real reset_time = 1e-12 from (0:inf);

// OUTPUT
parameter integer clk_mode = 0 from [0:1];           // 1 gives clk_out at the tap frequency
parameter real clk_edge = 20e-12 from (0:inf);
parameter real clk_points = 25 from [4:inf);
parameter real max_step = 1 from (0:inf);
parameter real window = 1.2e-9 from (0:inf); // longer than the simulator's largest step
parameter real r_out = 100 from (0:inf);

real vsupply, threshold, width, x, xc, z, beyond;
real s3, s2, s1, s0, p, r, bypass, enable;
real f, rate, leak, u, u64, g32, g64, k32, k64, du, bound;
real level32, level64, level_clk, phase, k_clk, tap_clk;

analog function real tune;
    input z, beyond, c0, c1, c2, c3, c4;
    real z, beyond, c0, c1, c2, c3, c4;
    tune = c0 + z * (c1 + z * (c2 + z * (c3 + z * c4)))
           + (c1 + z * (2 * c2 + z * (3 * c3 + z * 4 * c4))) * beyond;
endfunction

analog function real level;
    input v, threshold, width;
    real v, threshold, width;
    level = 0.5 * (1 + tanh((v - threshold) / width));
endfunction

analog begin
    vsupply = max(V(vdd, vss), 0.1);
    threshold = 0.5 * vsupply;
    width = 0.01 * vsupply;

    // CONTROLS
    s3 = level(V(band3, vss), threshold, width);
    s2 = level(V(band2, vss), threshold, width);
    s1 = level(V(band1, vss), threshold, width);
    s0 = level(V(band0, vss), threshold, width);
    p = level(V(pd, vss), threshold, width);
    r = level(V(div_rst, vss), threshold, width);

    // FREQUENCY
    x = (V(vctrl, vss) - v_mid) / v_half;
    xc = min(max(x, -1), 1);
    z = tanh(warp * xc) / tanh(warp);
    beyond = warp * (1 - tanh(warp * xc) * tanh(warp * xc)) / tanh(warp) * (x - xc);
    f = (1 - s3) * ((1 - s2) * ((1 - s1) * ((1 - s0) * tune(z, beyond, f0_0, f0_1, f0_2, f0_3, f0_4)
                                            + s0 * tune(z, beyond, f1_0, f1_1, f1_2, f1_3, f1_4))
                                + s1 * ((1 - s0) * tune(z, beyond, f2_0, f2_1, f2_2, f2_3, f2_4)
                                        + s0 * tune(z, beyond, f3_0, f3_1, f3_2, f3_3, f3_4)))
                    + s2 * ((1 - s1) * ((1 - s0) * tune(z, beyond, f4_0, f4_1, f4_2, f4_3, f4_4)
                                        + s0 * tune(z, beyond, f5_0, f5_1, f5_2, f5_3, f5_4))
                            + s1 * ((1 - s0) * tune(z, beyond, f6_0, f6_1, f6_2, f6_3, f6_4)
                                    + s0 * tune(z, beyond, f7_0, f7_1, f7_2, f7_3, f7_4))))
        + s3 * ((1 - s2) * ((1 - s1) * ((1 - s0) * tune(z, beyond, f8_0, f8_1, f8_2, f8_3, f8_4)
                                        + s0 * tune(z, beyond, f9_0, f9_1, f9_2, f9_3, f9_4))
                            + s1 * ((1 - s0) * tune(z, beyond, f10_0, f10_1, f10_2, f10_3, f10_4)
                                    + s0 * tune(z, beyond, f11_0, f11_1, f11_2, f11_3, f11_4)))
                + s2 * ((1 - s1) * ((1 - s0) * tune(z, beyond, f12_0, f12_1, f12_2, f12_3, f12_4)
                                    + s0 * tune(z, beyond, f13_0, f13_1, f13_2, f13_3, f13_4))
                        + s1 * ((1 - s0) * tune(z, beyond, f14_0, f14_1, f14_2, f14_3, f14_4)
                                + s0 * tune(z, beyond, f15_0, f15_1, f15_2, f15_3, f15_4))));
    f = max(f, 1e8);

    // PHASE INTEGRATORS
    // The count runs in tank cycles from the fall of div_rst and is held at zero
    // while div_rst is high. Both sources are off in the operating point, where
    // a leak of 1 per second defines the nodes, so an .ic on count or tank gives
    // the starting phase. The leak is 1e-6 per second in the transient.
    rate = ($abstime > 0) ? f * (1 - p) : 0;
    leak = ($abstime > 0) ? 1e-6 : 1;
    I(count, vss) <+ 1e-12 * (ddt(V(count, vss)) - rate * (1 - r) + r * V(count, vss) / reset_time
                              + leak * V(count, vss));
    I(tank, vss) <+ 1e-12 * (ddt(V(tank, vss)) - clk_mode * rate + leak * V(tank, vss));

    // DIVIDER TAPS
    // Every stage output is high in reset. tap32 then falls at count 16 and
    // rises at 32, and tap64 falls at 32 and rises at 64, each a chain delay
    // later. A tap stays at its reset level until a quarter period in, where
    // the sine peaks, so the two join smoothly.
    u = V(count, vss) - f * tap32_delay;
    u64 = V(count, vss) - f * tap64_delay;
    // The prescaler runs through div_rst, so the first stage toggles on its
    // next edge, up to one 2 GHz period (two tank cycles) after the release.
    u = u - 2 * prescaler_phase;
    u64 = u64 - 2 * prescaler_phase;
    g32 = (u < 8) ? 1 : sin(`M_TWO_PI * u / 32);
    g64 = (u64 < 16) ? 1 : sin(`M_TWO_PI * u64 / 64);
    k32 = 2.197 * 32 / (`M_TWO_PI * f * tap_edge);
    k64 = 2.197 * 64 / (`M_TWO_PI * f * tap_edge);
    // div_rst also forces both taps high, because the count sweeps back through
    // every cycle to zero as the reset takes it.
    level32 = r + (1 - r) * 0.5 * (1 + tanh(k32 * g32));
    level64 = r + (1 - r) * 0.5 * (1 + tanh(k64 * g64));
    I(tap32, vss) <+ (V(tap32, vss) - vsupply * level32) / r_out;
    I(tap64, vss) <+ (V(tap64, vss) - vsupply * level64) / r_out;

    // OUTPUT
    s1 = level(V(sel1, vss), threshold, width);
    s0 = level(V(sel0, vss), threshold, width);
    enable = level(V(out_en, vss), threshold, width) * (1 - p);
    bypass = s1 * s0;
    phase = V(tank, vss);
    k_clk = 2.197 / (`M_TWO_PI * f * clk_edge);
    tap_clk = (1 - s1) * (1 - s0) * 0.5 * (1 + tanh(k_clk * sin(`M_TWO_PI * phase)))
              + (1 - s1) * s0 * 0.5 * (1 + tanh(2 * k_clk * sin(`M_PI * phase)))
              + s1 * (1 - s0) * 0.5 * (1 + tanh(4 * k_clk * sin(`M_PI * phase / 2)));
    level_clk = enable * (bypass * min(max(V(ref_clk, vss) / vsupply, 0), 1) + (1 - bypass) * clk_mode * tap_clk);
    I(clk_out, vss) <+ (V(clk_out, vss) - vsupply * level_clk) / r_out;

    // TIME STEP
    // adc_bridge sees a crossing only at the next time point, so the step is cut
    // to land just past each tap32 edge at the predicted time. $bound_step is
    // called only near an edge, because each call costs ngspice about as much
    // as the rest of the model.
    bound = max_step;
    if (rate * (1 - r) > 1e6) begin
        du = (u < 16) ? 16 - u : 16 - (u - 16 * floor(u / 16));
        bound = min(bound, du / rate + landing);
    end
    if (clk_mode > 0 && rate > 1e6)
        bound = min(bound, 1 / (rate * clk_points));
    if (bound < window)
        $bound_step(bound);
end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module swavelo_filter(up, dn, hold, pd, trim2, trim1, trim0, main, aux, out, vctrl, vdd, vss);
inout up, dn, hold, pd, trim2, trim1, trim0, main, aux, out, vctrl, vdd, vss;
electrical up, dn, hold, pd, trim2, trim1, trim0, main, aux, out, vctrl, vdd, vss;
electrical amp;   // op-amp output before its output resistance
electrical source, sink;   // switch states of UP and DN

// PUMPS
// Slice currents at each trim code, and the offsets from VCM over which a
// slice stays within 1% of its current.
parameter real main0 = 16e-6, main1 = 17.7e-6, main2 = 19.5e-6, main3 = 21.7e-6;
parameter real main4 = 24e-6, main5 = 26.5e-6, main6 = 29.3e-6, main7 = 32.3e-6;
parameter real aux0 = 80e-6, aux1 = 88.5e-6, aux2 = 97.5e-6, aux3 = 108.5e-6;
parameter real aux4 = 120e-6, aux5 = 132.5e-6, aux6 = 146.5e-6, aux7 = 161.5e-6;
parameter real compliance_low = 0.35 from (0:inf);
parameter real compliance_high = 0.35 from (0:inf);
parameter real compliance_width = 0.05 from (0:inf);
parameter real switch_time = 20e-12 from (0:inf);

// OP-AMP
parameter real a0 = 10000 from (1:inf);
parameter real gbw = 100e6 from (0:inf);
parameter real out_low = 0.3, out_high = 1.5;
parameter real in_low = 0.15, in_high = 1.65;
parameter real rail_width = 0.02 from (0:inf);
parameter real r_amp = 50 from (0:inf);

// PASSIVES AND NODES
parameter real r1 = 22.3e3 from (0:inf);
parameter real c1 = 0.45e-12 from (0:inf);
parameter real c2 = 4.2e-12 from (0:inf);
parameter real r4 = 5e3 from (0:inf);
parameter real c4 = 1e-12 from (0:inf);
parameter real c_main = 20e-15 from [0:inf);
parameter real c_aux = 100e-15 from [0:inf);
parameter real c_vctrl = 300e-15 from [0:inf);
parameter real r_hold = 3e3 from (0:inf);
parameter real r_off = 1e12 from (0:inf);     // hold switch off
parameter real vcm_fraction = 0.5 from (0:1);   // VCM over vdd

real vsupply, vcm, threshold, width, t2, t1, t0, p, h, su, sd;
real i_main, i_aux, gain, drive, tau, vm, va;

analog function real level;
    input v, threshold, width;
    real v, threshold, width;
    level = 0.5 * (1 + tanh((v - threshold) / width));
endfunction

// 0.99 at the edge of the range, 0.5 at 2.3 widths beyond it
analog function real within;
    input margin, width;
    real margin, width;
    within = 0.5 * (1 + tanh(margin / width + 2.298));
endfunction

// zero below x = 0, a parabola up to x = width, then a line of unit slope
analog function real beyond;
    input x, width;
    real x, width;
    beyond = (x <= 0) ? 0 : ((x < width) ? x * x / (2 * width) : x - width / 2);
endfunction

analog begin
    vsupply = max(V(vdd, vss), 0.1);
    vcm = vcm_fraction * vsupply;
    threshold = 0.5 * vsupply;
    width = 0.01 * vsupply;
    vm = V(main, vss);
    va = V(aux, vss);

    // CONTROLS
    t2 = level(V(trim2, vss), threshold, width);
    t1 = level(V(trim1, vss), threshold, width);
    t0 = level(V(trim0, vss), threshold, width);
    p = level(V(pd, vss), threshold, width);
    h = level(V(hold, vss), threshold, width);

    // SWITCH STATES
    // UP and DN pass through a 20 ps lag. Its truncation error makes the
    // simulator resolve each edge, where the bridges' ramps alone are often
    // stepped over and the pumped charge then depends on the time points. The
    // lag keeps the area of each pulse.
    I(source, vss) <+ V(source, vss) + switch_time * ddt(V(source, vss)) - min(max(V(up, vss) / vsupply, 0), 1);
    I(sink, vss) <+ V(sink, vss) + switch_time * ddt(V(sink, vss)) - min(max(V(dn, vss) / vsupply, 0), 1);
    su = V(source, vss) * (1 - p);
    sd = V(sink, vss) * (1 - p);

    // PUMP CURRENTS
    i_main = (1 - t2) * ((1 - t1) * ((1 - t0) * main0 + t0 * main1) + t1 * ((1 - t0) * main2 + t0 * main3))
             + t2 * ((1 - t1) * ((1 - t0) * main4 + t0 * main5) + t1 * ((1 - t0) * main6 + t0 * main7));
    i_aux = (1 - t2) * ((1 - t1) * ((1 - t0) * aux0 + t0 * aux1) + t1 * ((1 - t0) * aux2 + t0 * aux3))
            + t2 * ((1 - t1) * ((1 - t0) * aux4 + t0 * aux5) + t1 * ((1 - t0) * aux6 + t0 * aux7));

    // UP sinks from main and sources into aux, DN does the opposite.
    I(main, vss) <+ i_main * (su * within(vm - (vcm - compliance_low), compliance_width)
                              - sd * within(vcm + compliance_high - vm, compliance_width));
    I(aux, vss) <+ i_aux * (sd * within(va - (vcm - compliance_low), compliance_width)
                            - su * within(vcm + compliance_high - va, compliance_width));

    // OP-AMP
    // One pole at gbw / a0. The state is clamped softly at the output rails
    // so that it does not wind up beyond them.
    gain = a0 * within(va - in_low, rail_width) * within(in_high - va, rail_width) * (1 - p);
    tau = a0 / (`M_TWO_PI * gbw);
    drive = gain * (va - vm);
    I(amp, vss) <+ tau * ddt(V(amp, vss)) + V(amp, vss) - vcm * (1 - p) - drive;
    I(amp, vss) <+ 1e6 * (beyond(V(amp, vss) - out_high, rail_width)
                          - beyond(out_low * (1 - p) - V(amp, vss), rail_width));
    I(amp, out) <+ V(amp, out) / r_amp;

    // FILTER
    I(aux, vss) <+ (va - vcm) / r1 + ddt((c1 + c_aux) * va);
    I(out, main) <+ ddt(c2 * V(out, main)) + (h / r_hold + 1 / r_off) * V(out, main);
    I(main, vss) <+ ddt(c_main * vm);
    I(out, vctrl) <+ V(out, vctrl) / r4;
    I(vctrl, vss) <+ ddt((c4 + c_vctrl) * V(vctrl, vss));
end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module phase_divider(inp, inn, rst, pd, tap32, tap64, vdd, vss);
inout inp, inn, rst, pd, tap32, tap64, vdd, vss;
electrical inp, inn, rst, pd, tap32, tap64, vdd, vss;

parameter real f0 = 4e9 from (0:inf);
parameter real count0 = 0;
parameter real gain = 16 from (0:inf);               // tanh gain of tap32 against sin(2 pi count)
parameter real rate_margin = 0.05 from (0:1);        // largest excess of the count rate over f0 / 32
parameter real rise_points = 6 from [1:inf);         // time points across 20 to 80% of a tap32 rise
parameter real fall_points = 2 from [1:inf);         // and of a fall, which the detector ignores
parameter real zone = 2.5 from (0:inf);              // guarded reach of an edge, in tanh argument
parameter real window = 1e-9 from (0:inf);           // at least the simulator's largest step
parameter real r_out = 1 from (0:inf);

real vsupply, hold, count, level32, level64;
real half_counts, fraction, reach, ahead, rate_high, edge_time, step_next, step_last, bound;
integer rising;

analog function real clip;
    input v;
    real v;
    clip = min(max(v, 0), 1);
endfunction

analog begin
    vsupply = max(V(vdd, vss), 0.1);

    // HOLD
    hold = max(clip(V(rst, vss) / vsupply), clip(V(pd, vss) / vsupply));

    // TAPS FROM THE PHASE
    // tap32 rises where the count is whole and falls half way. rst holds both
    // taps high, as it sets the TSPC stages, and they stay high up to count
    // 0.25 (tap64 to 0.5), so the first rise after release is count 1.
    count = count0 + f0 * $abstime / 32 + V(inp, inn) / 32;
    level32 = hold + (1 - hold) * 0.5 * (1 + tanh(gain * sin(`M_TWO_PI * max(count, 0.25))));
    level64 = hold + (1 - hold) * 0.5 * (1 + tanh(2 * gain * sin(`M_PI * max(count, 0.5))));
    I(tap32, vss) <+ (V(tap32, vss) - vsupply * level32) / r_out;
    I(tap64, vss) <+ (V(tap64, vss) - vsupply * level64) / r_out;

    // EDGE GUARD
    // Every tap edge lies at a half count. Away from an edge the step is cut to
    // reach the start of its zone at the fastest rate the count can have, and
    // inside the zone to a fraction of the edge, so the detector sees each edge
    // resolved while the solver runs long between them. tap64 edges fall on
    // whole counts, inside the tap32 zones.
    bound = window;
    if (hold < 0.5 && count > 0.25 - 0.5 * zone / (`M_TWO_PI * gain)) begin
        rate_high = f0 * (1 + rate_margin) / 32;
        edge_time = 2 * ln(2) / (`M_TWO_PI * gain) / (f0 / 32);
        reach = zone / (`M_TWO_PI * gain);
        half_counts = 2 * count;
        fraction = half_counts - floor(half_counts);
        ahead = 0.5 * (1 - fraction);

        // whole counts rise, half counts fall
        rising = (floor(half_counts) - 2 * floor(0.5 * half_counts) > 0.5);
        step_next = rising ? edge_time / rise_points : edge_time / fall_points;
        step_last = rising ? edge_time / fall_points : edge_time / rise_points;
        if (ahead < reach)
            bound = step_next;
        else if (0.5 * fraction < reach)
            bound = step_last;
        else
            bound = (ahead - reach) / rate_high + step_next;
    end
    if (bound < window)
        $bound_step(bound);
end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module phase_divider(inp, inn, rst, pd, div16, vdd, vss);
inout inp, inn, rst, pd, div16, vdd, vss;
electrical inp, inn, rst, pd, div16, vdd, vss;

parameter real f0 = 4e9 from (0:inf);
parameter real count0 = 0;
parameter real gain = 16 from (0:inf);               // tanh gain of div16 against sin(4 pi count)
parameter real rate_margin = 0.05 from (0:1);        // largest excess of the count rate over f0 / 32
parameter real before = 100e-12 from (0:inf);        // guarded time ahead of each div16 mid-edge
parameter real after = 300e-12 from (0:inf);         // and after it, through the stage and driver to tap32
parameter real fine = 10e-12 from (0:inf);           // step around the div16 rises that make tap32 rise
parameter real coarse = 40e-12 from (0:inf);         // and around the other div16 edges
parameter real window = 1e-9 from (0:inf);           // at least the simulator's largest step
parameter real r_out = 1 from (0:inf);

real vsupply, hold, count, level16;
real quarters, since, lead, lag, rate_high, bound;
integer last, rising32;

analog function real clip;
    input v;
    real v;
    clip = min(max(v, 0), 1);
endfunction

analog begin
    vsupply = max(V(vdd, vss), 0.1);

    // HOLD
    hold = max(clip(V(rst, vss) / vsupply), clip(V(pd, vss) / vsupply));

    // DIV16 FROM THE PHASE
    // div16 rises at every half count and falls half way, so the TSPC stage that
    // it clocks rises at whole counts. rst holds div16 high, as it sets the
    // transistor stages, and it stays high up to count 0.125, so its first rise
    // after release is count 0.5 and the first tap32 rise follows count 1.
    count = count0 + f0 * $abstime / 32 + V(inp, inn) / 32;
    level16 = hold + (1 - hold) * 0.5 * (1 + tanh(gain * sin(2 * `M_TWO_PI * max(count, 0.125))));
    I(div16, vss) <+ (V(div16, vss) - vsupply * level16) / r_out;

    // EDGE GUARD
    // Every div16 edge lies at a quarter count. Each is guarded from before its
    // mid-edge to after it, which reaches past the tap32 edge that the transistor
    // stage and driver make from it. The div16 rises at whole counts, which make
    // tap32 rise, take the fine step and the other edges the coarse one. Between
    // the zones the step is cut to reach the next zone at the fastest rate the
    // count can have.
    bound = window;
    if (hold < 0.5 && count > 0.25 - before * f0 / 32) begin
        rate_high = f0 * (1 + rate_margin) / 8;
        lead = before * f0 / 8;
        lag = after * f0 / 8;
        quarters = 4 * count;
        last = floor(quarters + lead);
        since = quarters - last;
        if (since <= lag) begin
            rising32 = (last - 4 * floor(last / 4.0) == 0);
            bound = rising32 ? fine : coarse;
        end else begin
            rising32 = (last + 1 - 4 * floor((last + 1) / 4.0) == 0);
            bound = (last + 1 - lead - quarters) / rate_high + (rising32 ? fine : coarse);
        end
    end
    if (bound < window)
        $bound_step(bound);
end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module phase_reference_guard(vss);
inout vss;
electrical vss;

parameter real first = 0 from [0:inf);               // first rising mid-edge of the reference source
parameter real period = 8e-9 from (0:inf);
parameter real delay = 0 from [0:inf);               // reference buffer, source to detector input
parameter real before = 60e-12 from (0:inf);
parameter real after = 60e-12 from (0:inf);
parameter real step = 4e-12 from (0:inf);
parameter real window = 1e-9 from (0:inf);           // at least the simulator's largest step

real centre, cycles, offset, bound;

analog begin
    // The buffered reference edge comes a buffer delay after each source edge,
    // where the source gives no breakpoint, so the step is cut around it to
    // place the detector's reference edge as finely as the feedback edge.
    I(vss, vss) <+ 0;
    centre = first + delay;
    bound = window;
    if ($abstime > centre - period) begin
        cycles = floor(($abstime - centre + before) / period);
        offset = $abstime - (centre + cycles * period);
        if (offset < after)
            bound = step;
        else
            bound = period - before - offset + step;
    end
    if (bound < window)
        $bound_step(bound);
end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module swavelo_reference(out, vss);
inout out, vss;
electrical out, vss;

parameter real level = 1.8;
parameter real freq = 125e6 from (0:inf);
parameter real first_edge = 2e-9 from (0:inf);       // mid-edge time of the first rising edge
parameter real edge_time = 80e-12 from (0:inf);      // 10% to 90%
parameter real step = 0;                             // later by this from step_time on
parameter real step_time = 1;
parameter real freq_step = 0;                        // added to freq from freq_step_time on
parameter real freq_step_time = 1;
parameter real modulation = 0;                       // phase modulation amplitude in s
parameter real modulation_freq = 1e6 from (0:inf);
parameter real stop = 1;                             // no rising edge after this
parameter real landing = 0.2e-12 from (0:inf);
parameter real max_step = 1 from (0:inf);
parameter real window = 1.2e-9 from (0:inf); // longer than the simulator's largest step
parameter real r_out = 1 from (0:inf);

real shift, rate, phase, last, g, k, target, halves, remaining, bound;

analog begin
    // PHASE IN CYCLES
    shift = (($abstime >= step_time) ? step : 0) + modulation * sin(`M_TWO_PI * modulation_freq * $abstime);
    rate = ($abstime >= freq_step_time) ? freq + freq_step : freq;
    phase = freq * ($abstime - first_edge - shift)
            + (($abstime >= freq_step_time) ? freq_step * ($abstime - freq_step_time) : 0);
    last = 0.5 + floor(freq * (stop - first_edge - ((stop >= step_time) ? step : 0))
                       + ((stop >= freq_step_time) ? freq_step * (stop - freq_step_time) : 0));

    // WAVEFORM
    // Low before the first edge and after the last, joined where the sine is lowest.
    g = (phase < -0.25 || phase >= last + 0.25) ? -1 : sin(`M_TWO_PI * phase);
    k = 2.197 / (`M_TWO_PI * rate * edge_time);
    target = level * 0.5 * (1 + tanh(k * g));
    I(out, vss) <+ (V(out, vss) - target) / r_out;

    // TIME STEP
    // A time point is placed just past each mid-edge crossing, where the
    // detector's adc_bridge reads it. $bound_step is called only near an edge,
    // because each call costs ngspice about as much as the rest of the model.
    bound = max_step;
    if (phase > -0.5 && phase < last) begin
        halves = 2 * phase;
        remaining = 0.5 * (floor(halves) + 1 - halves) / rate;
        bound = min(bound, remaining + landing);
    end
    if (bound < window)
        $bound_step(bound);
end
endmodule

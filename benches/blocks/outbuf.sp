outbuf block bench
* Schematic outbuf driving 100 fF. The tank is a 4.1 GHz sine of 0.8 V peak
* differential through 150 ohm each side, and the taps and the reference are
* full-swing pulses through 100 ohm. One transient steps the select through the
* four sources, and the 4 GHz tap runs again at the top band with the largest
* tank swing. en is then toggled on each tap in turn at a period a fraction of
* a tap period longer than a whole number of periods, so that its edges step
* through one period of the tap, and pulses cut short are counted.

.param tank_freq=4.1e9
.param tank_amplitude=0.4
.param steps=1
.param enable=1
.param powerdown=0
.param pick1=0
.param pick0=0
.param sweep=0
.param en_start=1 $ beyond every run but the sweep, since a breakpoint at 12 ns moved an edge across the 4 GHz window at ff_cold and 125 C
.param en_high={4 / 4.1e9}
.param en_period={(12 + 1/25) / 4.1e9}

vsupply vdd_block 0 {vdd}

* CONTROLS AND BIAS
ven en 0 pulse({(1-sweep)*enable*vdd} {enable*vdd} {en_start} 20p 20p {en_high} {en_period})
vpd pd 0 {powerdown*vdd}
* Select codes 0, 1, 2 and 3 from 0, 19.9, 28.9 and 37.9 ns while steps is 1
vsel1 sel1 0 pwl(0 {pick1*vdd} 28.9n {pick1*vdd} 28.93n {(steps+pick1)*vdd})
vsel0 sel0 0 pwl(0 {pick0*vdd} 19.9n {pick0*vdd} 19.93n {(steps+pick0)*vdd} 28.9n {(steps+pick0)*vdd} 28.93n {pick0*vdd} 37.9n {pick0*vdd} 37.93n {(steps+pick0)*vdd})
ibias 0 ibias 20u

* TANK
vtankp tank_p 0 dc {vdd/2} ac 1 sin({vdd/2} {tank_amplitude} {tank_freq})
vtankn tank_n 0 dc {vdd/2} ac 1 180 sin({vdd/2} {-tank_amplitude} {tank_freq})
rtankp tank_p vcop_source 150
rtankn tank_n vcon 150
vprobe vcop_source vcop 0

* TAPS AND REFERENCE
vclk2 clk2_source 0 pulse(0 {vdd} 0.1n 30p 30p {0.5/2.05e9-30p} {1/2.05e9})
vclk1 clk1_source 0 pulse(0 {vdd} 0.1n 30p 30p {0.5/1.025e9-30p} {1/1.025e9})
vref ref_source 0 pulse(0 {vdd} 0.1n 30p 30p {4e-9-30p} 8e-9)
rclk2 clk2_source clk2g 100
rclk1 clk1_source clk1g 100
rref ref_source ref 100

* DEVICE UNDER TEST
xbuffer vcop vcon clk2g clk1g ref sel1 sel0 en out ibias pd vdd_block 0 outbuf
cout out 0 100f $ off-macro load

.options method=trap

.control
let tstep = 2p
let settle = 12n

* COUNTING WINDOWS
* Entries 0 to 3 share the stepped run and entry 4 is the top band run. Each window
* spans a whole number of cycles and opens 1.1 ns after its select change.
let rates = vector(5)
let rates[0] = 4.1e9
let rates[1] = 2.05e9
let rates[2] = 1.025e9
let rates[3] = 125e6
let rates[4] = 4.5e9
let counts = vector(5)
let counts[0] = 32
let counts[1] = 16
let counts[2] = 8
let counts[3] = 1
let counts[4] = 36
let starts = vector(5)
let starts[0] = settle
let starts[1] = 21n
let starts[2] = 30n
let starts[3] = 39n
let starts[4] = settle

let code = 0
while code < 5
  if code = 0
    tran $&tstep 47.2n 0 $&tstep
  end
  if code > 0
    if code < 4
      setplot tran1
    end
  end
  * Top band, 4.5 GHz with 1.5 V peak differential
  if code = 4
    alterparam steps=0
    alterparam tank_freq=4.5e9
    alterparam tank_amplitude=0.75
    reset
    tran $&tstep 20.2n 0 $&tstep
  end

  let supply = v(vdd_block)[0]
  let low = 0.2 * supply
  let mid = 0.5 * supply
  let high = 0.8 * supply
  let rate = rates[code]
  let cycles = counts[code]
  let tstart = starts[code]
  let tstop = tstart + cycles / rate

  * CYCLES THAT CROSS BOTH LEVELS
  let window = (time ge tstart) and (time lt tstop)
  let points = length(time)
  let above_high = v(out) gt high
  let below_low = v(out) lt low
  let window_steps = window[1,points-1]
  let rises = ((above_high[1,points-1] - above_high[0,points-2]) gt 0.5) * window_steps
  let falls = ((below_low[1,points-1] - below_low[0,points-2]) gt 0.5) * window_steps
  let rise_count = mean(rises) * (points - 1)
  let fall_count = mean(falls) * (points - 1)
  let counted = floor(rise_count + 0.5)
  if fall_count < rise_count
    let counted = floor(fall_count + 0.5)
  end
  let missed = abs(cycles - counted)

  * DUTY CYCLE
  let above_mid = v(out) gt mid
  meas tran high_time integ above_mid from=$&tstart to=$&tstop
  let duty = 100 * high_time / (tstop - tstart)

  if code = 0
    let power = 0 - i(vsupply) * supply
    meas tran supply_power avg power from=$&tstart to=$&tstop
    let power_mw = 1e3 * supply_power
    echo "missed_4g = $&missed"
    echo "duty_4g_pct = $&duty"
    echo "power_mw = $&power_mw"
    * Edges are timed only on a switching output, because a failed measure voids the whole run.
    if missed = 0
      meas tran rise_start when v(out)=$&low rise=1 td=$&tstart
      meas tran rise_end when v(out)=$&high rise=1 td=$&rise_start
      meas tran fall_start when v(out)=$&high fall=1 td=$&tstart
      meas tran fall_end when v(out)=$&low fall=1 td=$&fall_start
      let edge_ps = 1e12 * max(rise_end - rise_start, fall_end - fall_start)
      echo "edge_ps = $&edge_ps"
    end
  end
  if code = 1
    echo "missed_2g = $&missed"
    echo "duty_2g_pct = $&duty"
  end
  if code = 2
    echo "missed_1g = $&missed"
    echo "duty_1g_pct = $&duty"
  end
  if code = 3
    echo "missed_ref = $&missed"
    echo "duty_ref_pct = $&duty"
  end
  if code = 4
    echo "missed_top = $&missed"
    echo "duty_top_pct = $&duty"
  end
  setplot const
  let code = code + 1
end

* RUNTS UNDER A SWEPT ENABLE
* en starts low and is high for a few tap periods in each cycle of its own, which
* is a fraction of a tap period longer than a whole number of periods, so its
* edges step through one period of the tap. On the 4 GHz tap en is high for 4
* periods and low for 8, so that the retiming settles between edges as it does
* for the logic, which holds en low for at least 40 ns: 25 steps of 9.8 ps on the 4 GHz tap
* after the 12 ns settle, and 10, 8 and 4 steps on the others, which run with
* the tank stopped to save CPU time. A runt is a high or low pulse under 40% of
* the tap period at half supply, or a crossing of half supply that does not go
* on to 80% (or 20%) of it.
let sweep_rates = vector(4)
let sweep_rates[0] = 4.1e9
let sweep_rates[1] = 2.05e9
let sweep_rates[2] = 1.025e9
let sweep_rates[3] = 125e6
let sweep_steps = vector(4)
let sweep_steps[0] = 25
let sweep_steps[1] = 10
let sweep_steps[2] = 8
let sweep_steps[3] = 4
let sweep_highs = vector(4)
let sweep_highs[0] = 4
let sweep_highs[1] = 3
let sweep_highs[2] = 3
let sweep_highs[3] = 3
let sweep_lows = vector(4)
let sweep_lows[0] = 8
let sweep_lows[1] = 3
let sweep_lows[2] = 3
let sweep_lows[3] = 3
let sweep_grid = vector(4)
let sweep_grid[0] = 5p
let sweep_grid[1] = 5p
let sweep_grid[2] = 10p
let sweep_grid[3] = 50p

alterparam tank_freq=4.1e9
alterparam tank_amplitude=0.4
let runts_total = 0
let tap = 0
while tap < 4
  let rate = sweep_rates[tap]
  let grid = sweep_grid[tap]
  let high_periods = sweep_highs[tap]
  let cycle = (high_periods + sweep_lows[tap] + 1 / sweep_steps[tap]) / rate
  let en_high = high_periods / rate
  let en_start = 1n
  if tap = 0
    let en_start = settle
  end
  let tstart = en_start - 0.5n
  let sweep_stop = en_start + sweep_steps[tap] * cycle + sweep_lows[tap] / rate
  alterparam sweep=1
  alterparam steps=0
  alterparam en_start=$&en_start
  alterparam en_high=$&en_high
  alterparam en_period=$&cycle
  if tap > 0
    alterparam tank_amplitude=0
  end
  if tap = 1
    alterparam pick0=1
  end
  if tap = 2
    alterparam pick1=1
    alterparam pick0=0
  end
  if tap = 3
    alterparam pick0=1
  end
  reset
  tran $&grid $&sweep_stop 0 $&grid
  linearize out vdd_block

  let supply = v(vdd_block)[0]
  let low = 0.2 * supply
  let mid = 0.5 * supply
  let high = 0.8 * supply
  let points = length(time)
  let width = floor(0.4 / rate / grid)
  let last = points - 1 - width
  let window = time ge tstart
  let above = v(out) gt mid

  * SHORT PULSES
  let stays_high = above[0, last]
  let stays_low = 1 - above[0, last]
  let offset = 1
  while offset <= width
    let stays_high = stays_high * above[offset, last + offset]
    let stays_low = stays_low * (1 - above[offset, last + offset])
    let offset = offset + 1
  end
  let counted = window[1, last]
  let rise = above[1, last] * (1 - above[0, last - 1]) * counted
  let fall = (1 - above[1, last]) * above[0, last - 1] * counted
  let short_high = mean(rise * (1 - stays_high[1, last])) * last
  let short_low = mean(fall * (1 - stays_low[1, last])) * last

  * INCOMPLETE SWINGS
  let window_steps = window[1, points - 1]
  let above_high = v(out) gt high
  let above_low = v(out) gt low
  let mid_rises = mean(((above[1, points - 1] - above[0, points - 2]) gt 0.5) * window_steps) * (points - 1)
  let mid_falls = mean(((above[0, points - 2] - above[1, points - 1]) gt 0.5) * window_steps) * (points - 1)
  let high_rises = mean(((above_high[1, points - 1] - above_high[0, points - 2]) gt 0.5) * window_steps) * (points - 1)
  let low_falls = mean(((above_low[0, points - 2] - above_low[1, points - 1]) gt 0.5) * window_steps) * (points - 1)
  let incomplete = abs(mid_rises - high_rises)
  if abs(mid_falls - low_falls) > incomplete
    let incomplete = abs(mid_falls - low_falls)
  end
  let runts = floor(short_high + short_low + incomplete + 0.5)
  let pulses = floor(mid_rises + 0.5)
  let runts_total = runts_total + runts

  if tap = 0
    echo "runts_4g = $&runts"
    echo "sweep_pulses_4g = $&pulses"
  end
  if tap = 1
    echo "runts_2g = $&runts"
    echo "sweep_pulses_2g = $&pulses"
  end
  if tap = 2
    echo "runts_1g = $&runts"
    echo "sweep_pulses_1g = $&pulses"
  end
  if tap = 3
    echo "runts_ref = $&runts"
    echo "sweep_pulses_ref = $&pulses"
  end
  setplot const
  let tap = tap + 1
end
echo "runts = $&runts_total"
alterparam sweep=0
alterparam tank_amplitude=0.4
alterparam pick1=0
alterparam pick0=0

* DISABLED AND POWERED DOWN
alterparam tank_freq=4.1e9
alterparam tank_amplitude=0.4
alterparam enable=0
reset
tran $&tstep 6n 0 $&tstep
meas tran disabled_peak max v(out) from=2n to=6n
let disabled_out_mv = 1e3 * disabled_peak
echo "disabled_out_mv = $&disabled_out_mv"
alterparam enable=1
alterparam powerdown=1
reset
tran $&tstep 6n 0 $&tstep
meas tran powerdown_peak max v(out) from=2n to=6n
meas tran powerdown_supply avg i(vsupply) from=2n to=6n
let powerdown_out_mv = 1e3 * powerdown_peak
let powerdown_ua = 1e6 * abs(powerdown_supply)
echo "powerdown_out_mv = $&powerdown_out_mv"
echo "powerdown_ua = $&powerdown_ua"

* INPUT CAPACITANCE
ac lin 1 4.1e9 4.1e9
let admittance = i(vprobe) / v(vcop)
let input_ff = 1e15 * imag(admittance) / (2 * pi * real(frequency))
echo "input_ff = $&input_ff"
.endc
.end

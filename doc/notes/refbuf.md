# Reference buffer (refbuf)

## Design

The reference buffer squares up ref_in and drives two branches from one input inverter. The PFD branch is a NOR with pd, then two inverters, so pd = 1 holds out low. The clock branch has the same NOR with its second input tied to vss, then two larger inverters, so ref_clk keeps running in power-down. The logic needs that clock to take the register write that ends power-down.

Both branches have the same gate count and gate types, so their delays track over the corners. The clock branch is sized up in proportion to its load. We sized the blocks for these loads:

| Output | Load assumed | Final inverter (n / p, um) |
|---|---|---|
| out | PFD ref input and 20 fF of wire | 2 / 4 |
| ref_clk | logic clock buffer input (n 2 um, p 4 um) and 40 fF of wire | 4 / 8 |

The input inverter is small (0.84 / 1.68 um) to keep the load on the pad low. The input edge from off-chip is about 200 ps, and the chain restores it to well under 100 ps at out.

The block has 18 transistors and no static current.

## Ports

| Port | Direction | Function |
|---|---|---|
| in | input | ref_in, CMOS levels, 121.9 to 128.1 MHz |
| out | output | buffered reference to the PFD, low while pd = 1 |
| ref_clk | output | buffered reference for the logic clock and cfg_clk, never stopped |
| pd | input | power-down, active high |
| vdd, vss | supply | |

## Results

Testbench benches/blocks/refbuf.sp on the schematic, run through `signoff sim` at each corner. ref_in comes from a pulse source with 200 ps edges through 100 ohm, out drives the real pfd, and pd is high from 35 ns to 67 ns. Delays are from ref_in to the output at 50%, on the rising edge with the falling edge in parentheses.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| edge_ps (20% to 80% at out, worse edge) | 56.2 | 66.2 | 47.5 |
| delay_ps | 227.1 (244.1) | 285.5 (301.1) | 180.7 (203.8) |
| ref_clk_delay_ps | 229.5 (247.5) | 287.1 (302.5) | 182.0 (204.4) |
| pd_out_toggles | 0 | 0 | 0 |
| pd_ref_clk_toggles (pd_in_edges) | 6 (6) | 6 (6) | 6 (6) |

The two branches stay within 3.5 ps of each other at every corner.

## Design failures

- **Power-down edge count.** The first count of edges while pd was high gave 10 edges on ref_clk for 8 input edges. The count window opened and closed while ref_in was high, so the mask itself added two steps. The window now opens and closes while ref_in is low.

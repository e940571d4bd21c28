#!/usr/bin/env python3
import argparse
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from benches import ngspice  # noqa: E402

LEAVES = ("bias", "refbuf", "pfd", "cp_bias", "cp", "opamp", "coil", "vco_core", "varactor", "cap_bank",
          "scl_div2", "tspc_div2", "outbuf")
PARENTS = ("loop_filter", "oscillator", "divider_output", "divider", "swavelo_analog", "swavelo")
REGISTER_INPUTS = ["reg_addr2", "reg_addr1", "reg_addr0"] + [f"reg_wdata{k}" for k in range(7, -1, -1)] + ["reg_we"]
INTERNAL = ("pd", "hold", "div_rst", "out_en", "ref_clk")
OUTPUTS = ("cfg_clk", "lock", "cal_fail", "clk_out")
PRINTED = INTERNAL + OUTPUTS

DECK = """Swavelo macro operating point in reset
.lib {models} tt
.include {cells}
.include {logic}
{blocks}
.param vdd=1.8 coil_l_scale=1.0
.options klu

* SUPPLY AND INPUTS
* rst_n is held low, so every flip-flop of the logic has a defined state.
vsupply vdd 0 1.8
vref ref_in 0 0
vreset rst_n 0 0
{inputs}

xmacro vdd 0 ref_in rst_n clk_out cfg_clk reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 reg_we
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0 lock cal_fail swavelo
cload clk_out 0 100f

.control
op
let supply_ma = -1e3 * i(vsupply)
echo "supply_ma = $&supply_ma"
{prints}
.endc
.end
"""


def deck(logic, cells, models):
    blocks = "\n".join(f".include {ROOT}/blocks/{name}.spice" for name in LEAVES + PARENTS)
    inputs = "\n".join(f"v{name} {name} 0 0" for name in REGISTER_INPUTS)
    prints = "\n".join([f'echo "{name}_v = $&v(xmacro.{name})"' for name in INTERNAL]
                       + [f'echo "{name}_v = $&v({name})"' for name in OUTPUTS])
    return DECK.format(models=models, cells=cells, logic=os.path.abspath(logic), blocks=blocks, inputs=inputs,
                       prints=prints)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point of the whole macro in reset")
    parser.add_argument("logic", help="SPICE subckt of the logic from flow/netlist_spice.py")
    parser.add_argument("--cells", required=True, help="SPICE file of the standard cells")
    parser.add_argument("--models", required=True, help="the kit's ngspice library")
    parser.add_argument("--out", default="build/macro")
    args = parser.parse_args(argv)

    start = time.time()
    try:
        log = ngspice.simulate("macro_op", deck(args.logic, args.cells, args.models), args.out,
                               refuse_transient_op=True)
    except RuntimeError as error:
        print(f"macro_check: {error}", file=sys.stderr)
        return 1
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, flags=re.M))
    expected = ["supply_ma"] + [f"{name}_v" for name in PRINTED]
    missing = [name for name in expected if name not in figures]
    if missing:
        print(f"macro_check: the operating point printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in expected:
        print(f"{name} = {float(figures[name]):.4g}")
    seconds = sum(ngspice.CPU_SECONDS.values())
    print(f"ngspice_cpu_s = {seconds:.1f}")
    print(f"wall_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

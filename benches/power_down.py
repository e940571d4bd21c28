import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from ngspice import HEADER, NETLIST, ROOT, VDD, metered_top, prepare, simulate  # noqa: E402

PARENTS = ("loop_filter", "oscillator", "divider_output", "divider")

DECK = """power-down supply current of the analog top
.include {header}
.include {netlist}
{parents}
{top}

* SUPPLIES
* Each block has its own ammeter, and every control input its own source.
vsupply vdd 0 {vdd}
{ammeters}
vpd pd 0 {vdd}

* STATIC INPUTS
* The codes are those the logic holds in power-down: hold high, the divide chain
* in reset, the output disabled, and a mid band and trim.
vref ref_in 0 0
vhold hold 0 {vdd}
vdivrst div_rst 0 {vdd}
vband3 band3 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
vouten out_en 0 0

xtop ref_in hold div_rst pd band3 band2 band1 band0 trim2 trim1 trim0 sel1 sel0 out_en
+ clk_out ref_clk tap32 tap64 lockwin vdd 0 {supplies} swavelo_analog_metered
cload clk_out 0 100f

.control
op
let supply = -1e6 * i(vsupply)
echo "current supply = $&supply"
{prints}
.endc
.end
"""


def operating_point(name):
    top, blocks = metered_top()
    text = DECK.format(header=HEADER, netlist=NETLIST, top=top, vdd=VDD,
                       parents="\n".join(f".include {ROOT}/blocks/{parent}.spice" for parent in PARENTS),
                       ammeters="\n".join(f"vmeter_{b} vdd supply_{b} 0" for b in blocks),
                       supplies=" ".join(f"supply_{b}" for b in blocks),
                       prints="\n".join(f'let block_{b} = 1e6 * i(vmeter_{b})\necho "current {b} = $&block_{b}"'
                                        for b in blocks))
    # A transient operating point gave a negative supply current in power-down.
    log = simulate(name, text, refuse_transient_op=True)
    currents = {}
    for match in re.finditer(r"^current (\w+) = (\S+)$", log, re.M):
        currents[match.group(1)] = float(match.group(2))
    missing = [b for b in ["supply"] + blocks if b not in currents]
    if missing:
        raise RuntimeError(f"{name} printed no current for {', '.join(missing)}")
    blocks_sum = sum(currents[b] for b in blocks)
    if abs(blocks_sum - currents["supply"]) > 1e-3 * abs(currents["supply"]) + 1e-4:
        raise RuntimeError(f"{name}: the blocks draw {blocks_sum} uA against {currents['supply']} uA from the supply")
    return currents, blocks


def main():
    prepare()
    down, blocks = operating_point("power_down")
    print(f"supply_ua = {down['supply']:.4g}")
    for block in blocks:
        print(f"{block}_ua = {down[block]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"power-down bench failed: {error}", file=sys.stderr)
        sys.exit(1)

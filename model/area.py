import math
import os
import re

# cap_mim_m3_1 at the typical corner of the kit: area and edge capacitance, and the drawn-to-real shift of each side
AREA_F_PER_UM2 = 2.00e-15
EDGE_F_PER_UM = 0.19e-15
SIDE_SHIFT_UM = -0.025

FILTER_FILE = os.path.join("blocks", "loop_filter.spice")
OPAMP_FILE = os.path.join("blocks", "opamp.spice")
MIM = "sky130_fd_pr__cap_mim_m3_1"


# NETLIST

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def mim_devices(path):
    """Every cap_mim_m3_1 instance in PATH as (name, node_a, node_b, width_um, length_um, count)."""
    with open(path) as handle:
        text = handle.read()
    devices = []
    for line in _logical_lines(text):
        tokens = line.split()
        if MIM not in tokens:
            continue
        where = tokens.index(MIM)
        if where != 3:
            raise ValueError(f"{path}: cannot read the nodes of {tokens[0]}")
        values = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", line[line.index(MIM):]))
        if "w" not in values or "l" not in values:
            raise ValueError(f"{path}: {tokens[0]} has no w or l")
        width, length = float(values["w"]), float(values["l"])
        count = float(values.get("mf", 1)) * float(values.get("m", 1))
        if width <= 0 or length <= 0 or count < 1:
            raise ValueError(f"{path}: {tokens[0]} has a bad size")
        devices.append((tokens[0].lower(), tokens[1].lower(), tokens[2].lower(), width, length, count))
    return devices


def mim_capacitance(width, length):
    width, length = width + SIDE_SHIFT_UM, length + SIDE_SHIFT_UM
    return AREA_F_PER_UM2 * width * length + 2 * EDGE_F_PER_UM * (width + length)


def square_area(capacitance):
    """Drawn area in um^2 of one square cap_mim_m3_1 holding CAPACITANCE."""
    if capacitance <= 0:
        raise ValueError("a passive capacitor must be positive")
    edge = 4 * EDGE_F_PER_UM
    side = (-edge + math.sqrt(edge ** 2 + 4 * AREA_F_PER_UM2 * capacitance)) / (2 * AREA_F_PER_UM2)
    return (side - SIDE_SHIFT_UM) ** 2


# ACTIVE FILTER

def filter_capacitors(root="."):
    """Capacitance and drawn area of C1, C2, C4 and the op-amp's compensation, from the block netlists."""
    roles = {"c1": [], "c2": [], "c4": [], "compensation": []}
    for name, a, b, width, length, count in mim_devices(os.path.join(root, FILTER_FILE)):
        nodes = {a, b}
        if nodes == {"main", "out"}:
            role = "c2"
        elif nodes == {"aux", "vss"}:
            role = "c1"
        elif nodes == {"vctrl", "vss"}:
            role = "c4"
        else:
            raise ValueError(f"loop filter capacitor {name} between {a} and {b} has no known role")
        roles[role].append((width, length, count))
    for _, _, _, width, length, count in mim_devices(os.path.join(root, OPAMP_FILE)):
        roles["compensation"].append((width, length, count))

    result = {}
    for role, parts in roles.items():
        if not parts:
            raise ValueError(f"no {role} capacitor found in the filter netlists")
        result[role] = {
            "capacitance_f": sum(count * mim_capacitance(width, length) for width, length, count in parts),
            "area_um2": sum(count * width * length for width, length, count in parts),
        }
    return result


# PASSIVE FILTERS OF THE SAME LOOP

def passive_same_resistor(c1, c2, b):
    """Zero and pole capacitors of a passive filter with R1 itself and the same loop, C1 and C2 of the dual path.

    The dual path gives K (1 + s R1 (C1 + B C2)) / (s^2 C2 (1 + s R1 C1)) per main-pump ampere.  With the
    same R1, matching the zero and the pole fixes both capacitors, and the pump current then comes out
    (1 + C1 / (B C2))^2 times the auxiliary current."""
    zero = c1 + b * c2
    pole = c1 * zero / (b * c2)
    return zero, pole


def passive_same_current(c1, c2, b):
    """Zero and pole capacitors of a passive filter driven by the main pump current, same loop."""
    pole = c2 * c1 / (c1 + b * c2)
    return c2 - pole, pole


def area_ratios(b, root="."):
    parts = filter_capacitors(root)
    c1 = parts["c1"]["capacitance_f"]
    c2 = parts["c2"]["capacitance_f"]
    c4 = parts["c4"]["capacitance_f"]
    active = sum(part["area_um2"] for part in parts.values())

    # Both passive filters keep the same R4 C4 output pole, so their phase margin matches too.
    same_resistor = passive_same_resistor(c1, c2, b)
    same_current = passive_same_current(c1, c2, b)
    passive_resistor_area = sum(square_area(c) for c in same_resistor) + parts["c4"]["area_um2"]
    passive_current_area = sum(square_area(c) for c in same_current) + parts["c4"]["area_um2"]
    return {
        "filter_area_ratio": active / passive_resistor_area,
        "filter_area_ratio_same_current": active / passive_current_area,
        "active_area_um2": active,
        "passive_same_resistor_area_um2": passive_resistor_area,
        "passive_same_current_area_um2": passive_current_area,
        "passive_same_resistor_f": same_resistor,
        "passive_same_current_f": same_current,
        "c4_f": c4,
        "parts": parts,
    }

import atexit
import os
import resource
import subprocess
import sys

ROOT = os.getcwd()
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

# The runner lives with the model, which runs its own decks. Scripts that put benches/ first on the path
# would find benches/model.py under the name model, so it is imported from its folder.
MODEL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model")
if MODEL not in sys.path:
    sys.path.append(MODEL)
import simulator  # noqa: E402
from simulator import CPU_SECONDS, SPICEINIT  # noqa: E402,F401

# Run settings from signoff, read when first asked for, so that scripts
# can import this module outside a signoff run.
ENVIRONMENT = {"RUN_DIR": "SIGNOFF_DIR", "HEADER": "SIGNOFF_HEADER", "NETLIST": "SIGNOFF_NETLIST",
               "VDD": "SIGNOFF_VDD"}


def __getattr__(name):
    if name not in ENVIRONMENT:
        raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
    variable = ENVIRONMENT[name]
    if variable not in os.environ:
        raise RuntimeError(f"{variable} is not set, so {name} is unknown; run the bench through signoff")
    value = os.environ[variable]
    return float(value) if name == "VDD" else value


def cpu_minutes():
    """User and system time of this bench and every simulation it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def prepare():
    """Run folder with one ngspice thread a run."""
    run_dir = __getattr__("RUN_DIR")
    os.makedirs(run_dir, exist_ok=True)
    atexit.register(lambda: print(f"bench_cpu_min = {cpu_minutes():.2f}"))
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def simulate(name, text, run_dir=None, refuse_transient_op=False):
    """Run NAME.sp in run_dir (the bench's run folder by default) and return its log."""
    return simulator.simulate(name, text, run_dir or __getattr__("RUN_DIR"), refuse_transient_op)


def compile_verilog_a(source, target):
    """Compile a Verilog-A source with OpenVAF into target and return target."""
    result = subprocess.run(["openvaf", source, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(target):
        raise RuntimeError(f"openvaf failed on {source}: {result.stdout}{result.stderr}")
    return target


def cpu_seconds(name, run_dir=None):
    """CPU time of the last run of NAME.sp in run_dir."""
    return simulator.cpu_seconds(name, run_dir or __getattr__("RUN_DIR"))


# ANALOG TOP WITH A SUPPLY FOR EACH BLOCK

def metered_top(path=None):
    """swavelo_analog with the supply of each block brought out to a port of its own, and the block names."""
    with open(path or os.path.join(ROOT, "blocks", "swavelo_analog.spice")) as handle:
        lines = handle.read().splitlines()
    blocks, body = [], []
    for line in lines:
        tokens = line.split("$", 1)[0].split()
        if not tokens or tokens[0].startswith("*") or tokens[0] in (".subckt", ".ends"):
            body.append(line)
            continue
        if tokens[0].lower().startswith("x") and tokens[-3:-1] == ["vdd", "vss"] and tokens.count("vdd") == 1:
            block = tokens[0][1:].lower()
            blocks.append(block)
            tokens[-3] = f"supply_{block}"
            body.append(" ".join(tokens))
        elif "vdd" in tokens:
            raise RuntimeError(f"cannot meter the supply of {tokens[0]} in the analog top")
        else:
            body.append(line)
    if not blocks:
        raise RuntimeError("no block of the analog top was metered")
    header = next(index for index, line in enumerate(body) if line.startswith(".subckt swavelo_analog "))
    body[header] = body[header].replace(".subckt swavelo_analog ", ".subckt swavelo_analog_metered ", 1) \
        + " " + " ".join(f"supply_{b}" for b in blocks)
    return "\n".join(body), blocks

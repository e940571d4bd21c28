import atexit
import os
import resource
import subprocess
import sys

ROOT = os.getcwd()
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

# Run settings from signoff, read when first asked for, so that model scripts
# can import this module outside a signoff run.
ENVIRONMENT = {"RUN_DIR": "SIGNOFF_DIR", "HEADER": "SIGNOFF_HEADER", "NETLIST": "SIGNOFF_NETLIST",
               "VDD": "SIGNOFF_VDD"}
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset norefvalue\n"

CPU_SECONDS = {}   # user and system time of each deck run, by deck path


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


def spiceinit(folder):
    """Give folder a .spiceinit with one ngspice thread, unless it has one already."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, ".spiceinit")
    if not os.path.exists(path):
        with open(path, "w") as handle:
            handle.write(SPICEINIT)


def prepare():
    """Run folder with one ngspice thread a run."""
    run_dir = __getattr__("RUN_DIR")
    os.makedirs(run_dir, exist_ok=True)
    atexit.register(lambda: print(f"bench_cpu_min = {cpu_minutes():.2f}"))
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def simulate(name, text, run_dir=None):
    """Write NAME.sp into run_dir (the bench's run folder by default), run it, and return its log.

    ngspice's notes on stderr go to NAME.err, so they cannot split a printed
    line of the log. The run's CPU time is kept in CPU_SECONDS and added to
    cpu.txt in run_dir. A non-zero exit, or Error or aborted in either
    stream, raises RuntimeError.
    """
    run_dir = os.path.abspath(run_dir or __getattr__("RUN_DIR"))
    spiceinit(run_dir)
    path = os.path.join(run_dir, name + ".sp")
    log = os.path.join(run_dir, name + ".log")
    errors = os.path.join(run_dir, name + ".err")
    with open(path, "w") as handle:
        handle.write(text)

    with open(log, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=run_dir, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    CPU_SECONDS[path] = seconds
    with open(os.path.join(run_dir, "cpu.txt"), "a") as handle:
        handle.write(f"{name} {seconds:.2f}\n")

    with open(log, errors="replace") as handle:
        report = handle.read()
    with open(errors, errors="replace") as handle:
        notes = handle.read()
    if os.waitstatus_to_exitcode(status) != 0 or any("Error" in t or "aborted" in t for t in (report, notes)):
        raise RuntimeError(f"ngspice failed on {path}, see {log}")
    return report


def cpu_seconds(name, run_dir=None):
    """CPU time of the last run of NAME.sp in run_dir."""
    run_dir = os.path.abspath(run_dir or __getattr__("RUN_DIR"))
    return CPU_SECONDS[os.path.join(run_dir, name + ".sp")]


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

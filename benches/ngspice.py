import atexit
import os
import resource
import subprocess
import sys

ROOT = os.getcwd()
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

RUN_DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])


def cpu_minutes():
    """User and system time of this bench and every simulation it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def prepare():
    """Run folder with one ngspice thread a run."""
    os.makedirs(RUN_DIR, exist_ok=True)
    atexit.register(lambda: print(f"bench_cpu_min = {cpu_minutes():.2f}"))
    with open(os.path.join(RUN_DIR, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset norefvalue\n")


def simulate(name, text):
    """Write NAME.sp into the run folder, run it, and return its log; any error fails."""
    path = os.path.join(RUN_DIR, name + ".sp")
    log = os.path.join(RUN_DIR, name + ".log")
    with open(path, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=RUN_DIR, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        report = handle.read()
    if result.returncode != 0 or "Error" in report or "aborted" in report:
        raise RuntimeError(f"ngspice failed on {path}, see {log}")
    return report

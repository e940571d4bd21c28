import os
import subprocess

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset norefvalue\n"

CPU_SECONDS = {}   # user and system time of each deck run, by deck path


def spiceinit(folder):
    """Give folder a .spiceinit with one ngspice thread, unless it has one already."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, ".spiceinit")
    if not os.path.exists(path):
        with open(path, "w") as handle:
            handle.write(SPICEINIT)


def transient_op(notes):
    """True where ngspice's notes say that an operating point was only reached by a transient."""
    return "Transient op" in notes


def simulate(name, text, run_dir, refuse_transient_op=False):
    """Write NAME.sp into run_dir, run it, and return its log.

    ngspice's notes on stderr go to NAME.err, so they cannot split a printed
    line of the log. The run's CPU time is kept in CPU_SECONDS and added to
    cpu.txt in run_dir. A non-zero exit, or Error or aborted in either
    stream, raises RuntimeError, and so does an operating point reached only
    by a transient where refuse_transient_op is set.
    """
    run_dir = os.path.abspath(run_dir)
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
    # A transient operating point is no DC solution, since its capacitor currents still flow.
    if refuse_transient_op and transient_op(report + notes):
        raise RuntimeError(f"the operating point of {path} did not converge and ngspice fell back to a transient op")
    return report


def cpu_seconds(name, run_dir):
    """CPU time of the last run of NAME.sp in run_dir."""
    return CPU_SECONDS[os.path.join(os.path.abspath(run_dir), name + ".sp")]

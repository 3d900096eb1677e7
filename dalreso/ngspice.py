# ----------------------------------------------------------------------------
# ngspice.py  --  run a deck and read its measures
# ----------------------------------------------------------------------------
import concurrent.futures
import contextlib
import fcntl
import os
import pathlib
import re
import resource
import signal
import subprocess
import time

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I)

# A run that spins is stopped by its own CPU time, which a loaded machine
# does not stretch. A run that hangs is left to signoff's bench minutes.
CPU_LIMIT_S = 1800

# Every bench of this checkout takes its runs from one set of slots, one a
# core, so that benches side by side never start more ngspice than cores.
SLOTS = pathlib.Path(__file__).resolve().parent.parent / "build" / "ngspice_slots"


class SimulationError(RuntimeError):
    """A run that failed, with its log text and the CPU seconds it took."""

    def __init__(self, message, log_text="", cpu=0.0):
        super().__init__(message)
        self.log_text = log_text
        self.cpu = cpu


def cores():
    """The cores that this process may use.

    This is nproc's count without OMP_NUM_THREADS, which signoff sets to 1
    for every tool that it starts, command benches included.
    """
    return len(os.sched_getaffinity(0))


@contextlib.contextmanager
def slot(count=None):
    """Hold one of count slots (default: the cores) until the block ends.

    The slots are locked files, so that threads and processes share them,
    and a process that dies releases its own.
    """
    count = count or cores()
    SLOTS.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(SLOTS / ("slot%d" % index), "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                handle.close()
            return
        time.sleep(0.2)


def write_spiceinit(folder):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        path = kit / name
        if not path.is_file():
            raise SimulationError("missing %s" % path)
        lines.append("osdi %s" % path)
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name, cpu_limit_s=CPU_LIMIT_S):
    """Run one deck in folder; return its measures and CPU seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / (name + ".sp")
    log = folder / (name + ".log")
    deck.write_text(deck_text)
    with slot(), open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # The limit is set from outside because a preexec_fn is unsafe
        # beside the threads of run_side_by_side. A run that has already
        # ended has nothing left to limit.
        with contextlib.suppress(ProcessLookupError):
            resource.prlimit(process.pid, resource.RLIMIT_CPU, (cpu_limit_s, cpu_limit_s + 10))
        # wait4 gives this child's own CPU time, also when several decks
        # run side by side from threads
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    # each run's own CPU time beside its log, for the CPU table of the README
    (folder / (name + ".cpu")).write_text("%.1f\n" % cpu)
    text = log.read_text(errors="replace")
    if (-process.returncode == signal.SIGXCPU
            or -process.returncode == signal.SIGKILL and cpu >= cpu_limit_s):
        raise SimulationError("%s: stopped after %d s of CPU, see %s" % (name, cpu_limit_s, log),
                              text, cpu)
    if process.returncode != 0:
        raise SimulationError("%s: ngspice exited with %d, see %s" % (name, process.returncode, log),
                              text, cpu)
    for bad in ("Error:", "error:", "Timestep too small", "simulation aborted",
                "simulation(s) aborted", "doAnalyses: TRAN", "measure error",
                "Transient op started"):
        if bad in text:
            raise SimulationError("%s: '%s' in %s" % (name, bad.strip(), log), text, cpu)
    return parse(text), cpu


def run_side_by_side(jobs, cpu_limit_s=CPU_LIMIT_S, rerun=None):
    """Run (deck text, folder, name) jobs, at most one a core at a time.

    A job that stops with too small a timestep is run once more from the
    deck that rerun(text) gives, in a folder 'rerun' of its own, when rerun
    is given and gives one. Returns the measures of each job in order, the
    CPU seconds of all runs, and how many jobs were run again.
    """
    def one(text, folder, name):
        try:
            measures, cpu = run(text, folder, name, cpu_limit_s)
            return measures, cpu, 0
        except SimulationError as error:
            again = rerun(text) if rerun and "Timestep too small" in error.log_text else None
            if again is None:
                raise
            measures, cpu = run(again, pathlib.Path(folder) / "rerun", name, cpu_limit_s)
            return measures, cpu + error.cpu, 1

    # More jobs than cores wait for a thread here, and each run waits for a
    # slot that no bench beside this one holds.
    with concurrent.futures.ThreadPoolExecutor(max(1, min(len(jobs), cores()))) as pool:
        futures = [pool.submit(one, text, folder, name) for text, folder, name in jobs]
        done = [future.result() for future in futures]
    return ([measures for measures, _, _ in done], sum(cpu for _, cpu, _ in done),
            sum(again for _, _, again in done))


def parse(text):
    measures = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    return measures


def require(measures, names, source):
    missing = [n for n in names if n not in measures]
    if missing:
        raise SimulationError("%s did not measure %s" % (source, ", ".join(missing[:6])))
    return [measures[n] for n in names]

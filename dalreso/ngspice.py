# ----------------------------------------------------------------------------
# ngspice.py  --  run a deck and read its measures
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import resource
import subprocess

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I)


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        path = kit / name
        if not path.is_file():
            raise SimulationError("missing %s" % path)
        lines.append("osdi %s" % path)
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name, timeout_s=3600):
    """Run one deck in folder; return its measures and CPU seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / (name + ".sp")
    log = folder / (name + ".log")
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise SimulationError("%s ran past %d s" % (name, timeout_s)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError("%s: ngspice exited with %d, see %s" % (name, done.returncode, log))
    for bad in ("Error:", "error:", "Timestep too small", "simulation aborted",
                "doAnalyses: TRAN", "measure error"):
        if bad in text:
            raise SimulationError("%s: '%s' in %s" % (name, bad.strip(), log))
    return parse(text), cpu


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

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  --  sar_ctrl benches in Verilator and Icarus
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROL = ROOT / "rtl/sar_ctrl.sv"
MODEL = ROOT / "model/dalreso_adc.sv"
BENCH = ROOT / "rtl/tb/sar_ctrl_tb.sv"
RESET = ROOT / "rtl/tb/reset_tb.sv"
SEED = 1

# Guards against a hung tool only; the runs end after set counts of conversions
BUILD_S = 300
RUN_S = 300


class BenchError(Exception):
    pass


def tool(command, log, limit):
    """Runs one tool with its output in log, and returns that output."""
    with open(log, "w") as out:
        try:
            process = subprocess.Popen([str(part) for part in command], stdout=out,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except FileNotFoundError:
            raise BenchError("%s is not installed" % command[0])
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            # Verilator leaves make and the compiler running in its group
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError("%s timed out after %d s (%s)" % (command[0], limit, log))
    if code != 0:
        raise BenchError("%s exited with %d (%s)" % (command[0], code, log))
    return pathlib.Path(log).read_text(errors="replace")


def figure(text, name, source):
    values = re.findall(r"^%s = (\d+)$" % name, text, re.M)
    if len(values) != 1:
        raise BenchError("%s printed %d lines of %s, expected one" % (source, len(values), name))
    return int(values[0])


def show_failures(text, source):
    lines = [line for line in text.splitlines() if "FAIL" in line or "UNKNOWN" in line]
    for line in lines[:20]:
        print("%s: %s" % (source, line.strip()), file=sys.stderr)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in (CONTROL, MODEL, BENCH, RESET):
        if not source.is_file():
            raise BenchError("%s is missing" % source)

    # ---- Verilator, one thread, two build jobs
    objects = folder / "verilator"
    shutil.rmtree(objects, ignore_errors=True)
    tool(["verilator", "--binary", "--timing", "--threads", "1", "-j", "2",
          "--top-module", "sar_ctrl_tb", "-Mdir", objects, "-o", "sar_ctrl_tb",
          CONTROL, MODEL, BENCH], folder / "verilator_build.log", BUILD_S)
    text = tool([objects / "sar_ctrl_tb", "+seed=%d" % SEED], folder / "verilator_run.log", RUN_S)
    failures_verilator = figure(text, "failures", "Verilator bench")
    show_failures(text, "verilator")

    # ---- Icarus
    image = folder / "sar_ctrl_tb.vvp"
    tool(["iverilog", "-g2012", "-s", "sar_ctrl_tb", "-o", image, CONTROL, MODEL, BENCH],
         folder / "icarus_build.log", BUILD_S)
    text = tool(["vvp", "-n", image, "+seed=%d" % SEED], folder / "icarus_run.log", RUN_S)
    failures_icarus = figure(text, "failures", "Icarus bench")
    show_failures(text, "icarus")

    # ---- reset test, Icarus only, because Verilator has no unknown values
    image = folder / "reset_tb.vvp"
    tool(["iverilog", "-g2012", "-s", "reset_tb", "-o", image, CONTROL, RESET],
         folder / "reset_build.log", BUILD_S)
    text = tool(["vvp", "-n", image], folder / "reset_run.log", RUN_S)
    unknown = figure(text, "unknown_outputs", "reset test")
    show_failures(text, "reset")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("failures = %d" % (failures_verilator + failures_icarus))
    print("failures_verilator = %d" % failures_verilator)
    print("failures_icarus = %d" % failures_icarus)
    print("unknown_outputs = %d" % unknown)
    print("cpu_s = %.0f" % (usage.ru_utime + usage.ru_stime))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print("logic: %s" % error, file=sys.stderr)
        sys.exit(1)

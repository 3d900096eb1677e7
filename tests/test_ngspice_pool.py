# ----------------------------------------------------------------------------
# test_ngspice_pool.py  --  runs side by side, at most one a core
# ----------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys
import threading
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dalreso import ngspice  # noqa: E402

# Stands in for ngspice -b DECK. The deck's first line says what to do:
# "* sleep SECONDS VALUE" notes its start and end and prints value = VALUE,
# "* spin" burns CPU until stopped, "* fail" exits with 1.
FAKE = """#!%s
import pathlib, sys, time
words = pathlib.Path(sys.argv[2]).read_text().split()
stamps = pathlib.Path(%r)
if words[1] == "sleep":
    mark = stamps / ("%%s_%%d" %% (pathlib.Path.cwd().name, time.monotonic_ns()))
    mark.write_text("%%r\\n" %% time.monotonic())
    time.sleep(float(words[2]))
    mark.write_text(mark.read_text() + "%%r\\n" %% time.monotonic())
    print("value = %%s" %% words[3])
elif words[1] == "spin":
    while True:
        pass
else:
    sys.exit(1)
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A fake ngspice on PATH, kit files for .spiceinit and own slots."""
    bin_folder, stamps, kit = tmp_path / "bin", tmp_path / "stamps", tmp_path / "pdk"
    for folder in (bin_folder, stamps):
        folder.mkdir()
    osdi = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in ngspice.OSDI:
        (osdi / name).write_text("")
    program = bin_folder / "ngspice"
    program.write_text(FAKE % (sys.executable, str(stamps)))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", "%s:%s" % (bin_folder, os.environ["PATH"]))
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(ngspice, "SLOTS", tmp_path / "slots")
    return stamps


def most_at_once(stamps):
    """The largest number of fake runs that were alive at the same time."""
    edges = []
    for mark in stamps.iterdir():
        start, end = map(float, mark.read_text().split())
        edges += [(start, 1), (end, -1)]
    alive = most = 0
    for _, step in sorted(edges):
        alive += step
        most = max(most, alive)
    return most


def sleeping(folder, count, seconds=0.4):
    return [("* sleep %g %d\n" % (seconds, n), folder / ("job%d" % n), "deck")
            for n in range(count)]


# ---- cores and slots
def test_cores_follow_the_affinity():
    assert ngspice.cores() == len(os.sched_getaffinity(0))


def test_slots_never_exceed_their_count(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOTS", tmp_path)
    lock = threading.Lock()
    alive, most = [0], [0]

    def hold():
        with ngspice.slot(2):
            with lock:
                alive[0] += 1
                most[0] = max(most[0], alive[0])
            time.sleep(0.2)
            with lock:
                alive[0] -= 1

    threads = [threading.Thread(target=hold) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2


def test_slots_are_shared_with_other_processes(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOTS", tmp_path)
    other = [sys.executable, "-c",
             "import pathlib, sys; sys.path.insert(0, %r); from dalreso import ngspice; "
             "ngspice.SLOTS = pathlib.Path(%r)\nwith ngspice.slot(1): print('held')"
             % (str(ROOT), str(tmp_path))]
    with ngspice.slot(1):
        with pytest.raises(subprocess.TimeoutExpired):
            subprocess.run(other, capture_output=True, timeout=1.5)
    done = subprocess.run(other, capture_output=True, text=True, timeout=10)
    assert done.stdout.strip() == "held"


# ---- runs side by side
def test_jobs_beyond_the_cores_queue(fake, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "cores", lambda: 2)
    measures, cpu, again = ngspice.run_side_by_side(sleeping(tmp_path, 5))
    assert [m["value"] for m in measures] == [0, 1, 2, 3, 4]
    assert again == 0 and cpu >= 0
    assert most_at_once(fake) == 2


def test_benches_side_by_side_share_the_cores(fake, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "cores", lambda: 2)
    benches = [threading.Thread(target=ngspice.run_side_by_side,
                                args=(sleeping(tmp_path / name, 3),))
               for name in ("a", "b")]
    for bench in benches:
        bench.start()
    for bench in benches:
        bench.join()
    assert len(list(fake.iterdir())) == 6
    assert most_at_once(fake) == 2


def test_a_run_that_spins_stops_on_its_cpu_time(fake, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="of CPU"):
        ngspice.run("* spin\n", tmp_path / "spin", "deck", cpu_limit_s=1)


def test_a_failed_run_still_fails(fake, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        ngspice.run_side_by_side([("* fail\n", tmp_path / "fail", "deck")])

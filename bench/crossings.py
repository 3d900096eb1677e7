#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  --  block benches at the crossings of the ranges
# ----------------------------------------------------------------------------
"""Run block benches once at the corners that the specification's ranges
allow beside the signed-off ones, and print every figure they give.

The configuration is signoff/blocks.toml with its corners replaced, written
to build/crossings/, so that nothing of it is signed off or run in CI.
"""

import argparse
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

CROSSINGS = '''
[[corner]]
name    = "ff_low_hot"
process = "ff"
vdd     = 1.08
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
params  = { vref = 1.0, vcm = 0.5 }

[[corner]]
name    = "ff_wcs"
process = "ff"
vdd     = 1.32
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = { vref = 1.0, vcm = 0.5 }

[[corner]]
name    = "ss_bcs"
process = "ss"
vdd     = 1.08
temp    = -40
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
params  = { vref = 1.0, vcm = 0.5 }
'''

CORNER = re.compile(r"^\[\[corner\]\].*?(?=^\[|\Z)", re.M | re.S)


def configuration(source, folder):
    text = (ROOT / source).read_text()
    corners = list(CORNER.finditer(text))
    if not corners:
        raise SystemExit("%s has no corners" % source)
    text = text[:corners[0].start()] + CROSSINGS.lstrip() + "\n" + text[corners[-1].end():]
    # the rows' own corner lists name signed-off corners only
    text = re.sub(r"^corners\s*=.*$", 'corners = ["ff_low_hot", "ff_wcs", "ss_bcs"]', text,
                  flags=re.M)
    path = folder / pathlib.Path(source).name
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="signoff/blocks.toml")
    parser.add_argument("-j", dest="cores", default="2", help="cores for each signoff sim")
    args = parser.parse_args(argv)
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration(args.config, folder)
    failed = 0
    for bench in args.benches:
        for corner in ("ff_low_hot", "ff_wcs", "ss_bcs"):
            start = time.monotonic()
            done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench,
                                   "--corner", corner, "-j", args.cores,
                                   "--out", str(folder / "runs" / corner)], cwd=ROOT, capture_output=True, text=True)
            print("==== %s at %s, %.0f s" % (bench, corner, time.monotonic() - start))
            print(done.stdout.strip())
            if done.returncode:
                print(done.stderr.strip())
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

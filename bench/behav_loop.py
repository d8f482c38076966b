#!/usr/bin/env python3
"""Runs bench/behav_loop.sp at a corner and a reference frequency.

    bench/behav_loop.py CORNER [FREF_HZ [F0_HZ]]

The deck's own defaults are 250 MHz and f0 = 4 GHz; this script copies the
deck with its fref and f0 overridden (a later .param wins in ngspice), runs it
through bench/blocks/run.sh with the corner's header, and prints the deck's
figures as `name = number`. Exits non-zero when the deck does.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    corner = sys.argv[1]
    fref = float(sys.argv[2]) if len(sys.argv) > 2 else 250e6
    f0 = float(sys.argv[3]) if len(sys.argv) > 3 else 16 * fref
    name = "behav_loop_%s_%dm" % (corner, round(fref / 1e6))
    work = os.path.join("/tmp/bosring-blocks", name + "-deck")
    os.makedirs(work, exist_ok=True)
    deck = open(os.path.join(ROOT, "bench", "behav_loop.sp")).read()
    over = ".param fref=%g f0=%g\n.end\n" % (fref, f0)
    deck = re.sub(r"^\.end\s*\Z", over, deck, flags=re.M)
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    env = dict(os.environ, OUT="/tmp/bosring-blocks/%s-%s" % (name, corner))
    # run.sh takes the deck relative to the project root
    rel = os.path.relpath(path, ROOT)
    res = subprocess.run([os.path.join(ROOT, "bench", "blocks", "run.sh"), rel, corner],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    print("fref_set_mhz = %g" % (fref / 1e6))
    print("f0_ghz = %g" % (f0 / 1e9))
    for line in res.stdout.splitlines():
        if re.match(r"^[a-z_]+ = [-+0-9.eE]+$", line.strip()) or line.startswith("ERROR"):
            print(line.strip())
    sys.exit(res.returncode)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Runs bench/behav_loop.sp at a corner and a reference frequency.

    bench/behav_loop.py CORNER [FREF_HZ [F0_HZ]] [--swap BLOCK,...]

--swap replaces behavioural blocks by their transistor leaves, in a copy of the deck:
div (div16), pfd, cp (cp with the ota on vdum, each fed an ideal 10 uA), vmid. With any of them
the time step is held to 2 ps, as the kit's devices need. The ring's swap is the loop bench
itself (bench/loop.sp: bias, vtoi, ring and buffers around the same blocks).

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


SWAPS = {
    "div": [("Xdiv clk rst fb vdd vss div16_b", "Xdiv clk rst fb q4 vdd vss div16")],   # q4: the flop's clock (none here)
    "pfd": [("Xpfd ref fb rst up upb dn dnb vdd vss pfd_b", "Xpfd ref fb rst up upb dn dnb vdd vss pfd")],
    "cp": [("Xcp up upb dn dnb cp_en vss vctrl vdum vdd vss cp_b",
            "Xcp up upb dn dnb cp_en ib_cp vctrl vdum vdd vss cp\nIibcp vdd ib_cp 10u"),
           ("Edum vdum 0 vctrl 0 1", "Xota vctrl vdum vdum vdd ib_ota vdd vss ota\nIibota vdd ib_ota 10u\n*")],
    "vmid": [("Sfm vctrl vmid force_mid 0 sw_force", "Xvmid force_mid vctrl vdd vss vmid")],
}


def swap(deck, blocks):
    for b in blocks:
        for old, new in SWAPS[b]:
            if old not in deck:
                sys.exit(f"behav_loop.py: cannot swap {b}: '{old}' not in the deck")
            deck = deck.replace(old, new)
    if blocks:
        deck = deck.replace(".tran 1p {tstop} 0 5p", ".tran 1p {tstop} 0 2p")
    return deck


def main():
    args = sys.argv[1:]
    blocks = []
    if "--swap" in args:
        i = args.index("--swap")
        blocks = args[i + 1].split(",")
        del args[i:i + 2]
    sys.argv[1:] = args
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    corner = sys.argv[1]
    fref = float(sys.argv[2]) if len(sys.argv) > 2 else 250e6
    f0 = float(sys.argv[3]) if len(sys.argv) > 3 else 16 * fref
    name = "behav_loop_%s_%dm" % (corner, round(fref / 1e6)) + "".join("_" + b for b in blocks)
    work = os.path.join("/tmp/bosring-blocks", name + "-deck")
    os.makedirs(work, exist_ok=True)
    deck = open(os.path.join(ROOT, "bench", "behav_loop.sp")).read()
    over = ".param fref=%g f0=%g\n.end\n" % (fref, f0)
    deck = re.sub(r"^\.end\s*\Z", over, deck, flags=re.M)
    deck = swap(deck, blocks)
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

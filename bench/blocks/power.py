#!/usr/bin/env python3
"""The core's supply power by block at 4.000 GHz, every buffer loaded, the loop closed near lock:
the driver of bench/blocks/power.sp (its header says what the deck does and measures).

    python3 bench/blocks/power.py CORNER [--band B] [--vctrl V] [--serial]

CORNER is tt, ss or ff (bench/blocks/run.sh's supply, temperature and R/C scales). Every run of
the deck goes through bench/blocks/run.sh into build/blocks/power-CORNER/. The start, as the
loop bench's (bench/pll.py, open_loop and the closed start of the loop deck bench/loop.sp):
1. Band: unless given, the logic's search on the deck itself in open loop (the pump off, C1 and
   C2 held at vdd/2 by .ic): a binary search over band[4:0] ending on the bracketing pair and
   keeping the nearer band (design review DR-2), each run 9 ns (ph0 over 8 periods from 3 ns).
2. The locked vctrl: two open-loop runs side by side (one after the other with --serial) at v0 and v0 + 20 mV (13 ns, ph0 over 24
   periods from 5 ns) give the core's own frequency, its local gain and the delay D from the
   ring's start to the first rising fb edge; v_lock = v0 + (N fref - f) / Kvco. v0 is --vctrl,
   or from the search's frequency at vdd/2 with Kvco/f = 0.43 per volt (the ring bench's,
   architecture) as a first guess that step 2 corrects.
3. The closed loop: C1 and C2 at v_lock, ring and divider started at tring so that the first fb
   edge meets the reference edge after the release, detector and pump released 40 ps after a
   reference edge (trel); the run ends at 100.51 ns, a reference edge, and every supply's current
   is averaged over its last 16 reference periods (36.51 to 100.51 ns). Checks: the transient
   reached its stop, every measure was made, ph0's frequency over 240 periods inside the window
   is within 0.2% of N fref (exits 1 otherwise), and fb's over 14 periods (the window's first and
   last fb edges lie within picoseconds of its ends, on either side). Prints the deck's figures, the detector's phase
   error over the window (from the deck's data), the table by block with each block's share, and
   the runs' wall and CPU seconds.
A run whose operating point fails is run again from the deck's next operating-point start
(opstart: the sparse solver in place of KLU, and bench/spice.py's starts), its log kept as
power_opK.log.
"""
import argparse, os, re, resource, subprocess, sys, time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = "bench/blocks/power.sp"
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}   # bench/blocks/run.sh's corners
FREF = 250e6
N = 16
TSTEP = 1.97e-12       # as the loop bench: under 2 ps and no divisor of the sources' 10 ps grid
T_REF0 = 0.51e-9       # the reference's first rising edge at vdd/2 (0.5 ns start, 20 ps ramp)
DV = 0.02              # the gain step of step 2
KVCO_F = 0.43          # Kvco/f per volt, the first guess of step 2 (ring bench: 0.38 to 0.49)
N_AVG = 16             # reference periods averaged
N_SETTLE = 8           # reference periods from the release to the window: the start has passed
PH0_TOL = 2e-3         # ph0 within 0.2% of N fref over the window

# the blocks of the table: (row, the deck's supplies in it, the plan's budget in mW)
ROWS = [
    ("ring", ["ring"], ">= 1.2"),
    ("lane buffers (5) with their 20 fF loads", ["lane"], None),
    ("aux buffers (5)", ["aux"], None),
    ("divider", ["div"], None),
    ("divider loads (4 divload)", ["dl"], None),
    ("V-to-I", ["vtoi"], "<= 1"),
    ("bias (its mirrors; ibias apart)", ["bias"], None),
    ("detector (pfd)", ["pfd"], None),
    ("window flop (pdwide)", ["pdw"], None),
    ("lost-reference flop (reflost)", ["rl"], None),
    ("pump (cp)", ["cp"], None),
    ("OTA", ["ota"], None),
    ("vmid (off)", ["vmid"], None),
]
# the plan's budget lines (architecture, Budgets), each against the rows it covers
BUDGET = [
    ("ring", ["ring"], ">= 1.2"),
    ("buffers (lane and aux)", ["lane", "aux"], "0.6"),
    ("divider (with its four loads)", ["div", "dl"], "0.3"),
    ("pump, OTA and bias (with vmid, the detector and its two flops)",
     ["cp", "ota", "vmid", "bias", "pfd", "pdw", "rl"], "0.3"),
    ("V-to-I", ["vtoi"], "<= 1"),
]
SUPPLIES = ["ring", "lane", "aux", "div", "dl", "vtoi", "bias", "pfd", "pdw", "rl", "cp", "ota", "vmid"]
FIG = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", re.M)
CPU = [0.0]


def fail(msg):
    print(f"power.py: {msg}", file=sys.stderr)
    sys.exit(1)


def bits(band):
    return [f"b{i}={(band >> i) & 1}" for i in range(5)]


def start(corner, tag, params):
    """Start one run of the deck through bench/blocks/run.sh; returns (process, folder, t0)."""
    out = os.path.join(ROOT, "build", "blocks", f"power-{corner}", tag)
    os.makedirs(out, exist_ok=True)
    log = open(os.path.join(out, "power.log"), "w")
    args = [os.path.join(ROOT, "bench", "blocks", "run.sh"), DECK, corner, *params]
    with open(os.path.join(out, "command"), "w") as f:
        f.write(" ".join(["bench/blocks/run.sh", DECK, corner, *params]) + "\n")
    p = subprocess.Popen(args, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                         env=dict(os.environ, OUT=out))
    return p, out, time.time()


def finish(job, what):
    """Wait for a run; its figures (name -> value) and wall seconds. A failed run fails."""
    p, out, t0 = job
    rc = p.wait()
    wall = time.time() - t0
    log = open(os.path.join(out, "power.log")).read()
    figs = {k: float(v) for k, v in FIG.findall(log)}
    if rc != 0 or figs.get("meas_failed", 1) != 0 or "t_end" not in figs:
        fail(f"{what}: the deck failed (exit {rc}; {out}/power.log)")
    return figs, wall


OP_FAILED = re.compile(r"Transient op failed|operating point could not be simulated")
OP_STARTS = [0, 4, 1, 5, 2, 6, 3, 7]   # the deck's opstart: KLU, then the sparse solver, at each
                                       # of bench/spice.py's starts


def run(corner, tag, params, what):
    """One run, retried from the operating point's other starts (the deck's opstart) if its
    operating point fails; the transient's settings are the same in every start."""
    for k in OP_STARTS:
        job = start(corner, tag, [*params, f"opstart={k}"])
        job[0].wait()
        log = open(os.path.join(job[1], "power.log")).read()
        if not OP_FAILED.search(log):
            figs, wall = finish(job, what)
            figs["op_start"] = k
            return figs, wall
        os.replace(os.path.join(job[1], "power.log"), os.path.join(job[1], f"power_op{k}.log"))
        print(f"# {what}: no operating point from start {k}; the next start")
    fail(f"{what}: no operating point in {len(OP_STARTS)} starts ({job[1]})")


def open_params(band, vc, tstop, tavg, nph):
    """Open loop: the ring and divider start at 1 ns; the detector and pump stay off."""
    return [*bits(band), f"vc0={vc:.6f}", f"fref={FREF:g}", "tring=1e-9", "trel=1",
            f"tavg={tavg:g}", f"tstop={tstop:g}", f"nph={nph}", "nfb=0", f"tstep={TSTEP:g}"]


def search(corner, vdd, target):
    """Step 1: the logic's binary search at vctrl = vdd/2, the nearer of the bracketing pair."""
    f = {}

    def freq(b):
        figs, wall = run(corner, f"search_b{b:02d}", open_params(b, vdd / 2, 9e-9, 3e-9, 8),
                         f"open loop at band {b}")
        print(f"# band {b} at vdd/2: {figs['f_ph0_ghz']:.5f} GHz ({wall:.0f} s)")
        return figs["f_ph0_ghz"] * 1e9
    lo, hi = 0, 31
    while hi - lo > 1:
        mid = (lo + hi) // 2
        f[mid] = freq(mid)
        if f[mid] < target:
            lo = mid
        else:
            hi = mid
    for b in (lo, hi):
        if b not in f:
            f[b] = freq(b)
    band = min((lo, hi), key=lambda b: abs(f[b] - target))
    return band, f[band]


def rising(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("corner", choices=sorted(VDD))
    ap.add_argument("--band", type=int, help="skip the search: this band")
    ap.add_argument("--vctrl", type=float, help="the open loop's first control voltage")
    ap.add_argument("--serial", action="store_true",
                    help="one ngspice run at a time (step 2's two runs one after the other)")
    a = ap.parse_args()
    corner, vdd, target = a.corner, VDD[a.corner], N * FREF
    t_all = time.time()
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                         text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "bench/blocks"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    print(f"# power by block, {corner}, commit {rev}{' (ip or bench/blocks modified)' if dirty else ''}")

    # 1. band
    if a.band is None:
        band, f_mid = search(corner, vdd, target)
        print(f"band = {band}")
        print(f"band_error_pct = {100 * (f_mid / target - 1):.3f}")
        v0 = a.vctrl if a.vctrl is not None else vdd / 2 + (target - f_mid) / (KVCO_F * target)
    else:
        band = a.band
        print(f"band = {band}  (given)")
        v0 = a.vctrl if a.vctrl is not None else vdd / 2

    # 2. the locked vctrl and the start-to-fb delay: v0 and v0 + DV side by side
    if a.serial:
        o1, w1 = run(corner, "open", open_params(band, v0, 13e-9, 5e-9, 24), "open loop")
        o2, w2 = run(corner, "open_gain", open_params(band, v0 + DV, 13e-9, 5e-9, 24),
                     "open loop, gain")
    else:
        with ThreadPoolExecutor(2) as ex:
            r1 = ex.submit(run, corner, "open", open_params(band, v0, 13e-9, 5e-9, 24), "open loop")
            r2 = ex.submit(run, corner, "open_gain", open_params(band, v0 + DV, 13e-9, 5e-9, 24),
                           "open loop, gain")
            (o1, w1), (o2, w2) = r1.result(), r2.result()
    f1, f2 = o1["f_ph0_ghz"] * 1e9, o2["f_ph0_ghz"] * 1e9
    kvco = (f2 - f1) / DV
    if kvco <= 0:
        fail(f"band {band}: gain {kvco:g} Hz/V is not positive")
    v_lock = v0 + (target - f1) / kvco
    d_open = o1["start_to_fb_ns"] * 1e-9
    d_lock = d_open - N / f1 + N / target        # the same delay with the ring at N fref
    print(f"open_vctrl_v = {v0:.5f}")
    print(f"f_open_ghz = {f1 / 1e9:.5f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"start_to_fb_ns = {d_open * 1e9:.4f}")
    print(f"vctrl_lock_v = {v_lock:.5f}")
    print(f"open_wall_s = {w1:.0f} {w2:.0f}")
    if not 0.20 <= v_lock <= vdd - 0.20:
        fail(f"the locked vctrl {v_lock:.4f} V is outside the control window")

    # 3. the closed loop
    tref1 = T_REF0 + 1 / FREF                    # the second reference edge: the release's
    trel = tref1 + 40e-12
    tring = tref1 + 1 / FREF - d_lock            # the first fb edge on the next reference edge
    # the ring may start a few ps after the release (ff): the divider holds fb high until then,
    # and the detector, released, sees no fb edge before the one aimed at tref1 + 1 / FREF
    if not (0.2e-9 < tring and abs(tring - trel) < 0.5 / FREF):
        fail(f"the ring's start {tring:g} s is not within half a period of the release {trel:g} s")
    tavg = tref1 + (1 + N_SETTLE) / FREF
    tstop = tavg + N_AVG / FREF
    params = [*bits(band), f"vc0={v_lock:.6f}", f"fref={FREF:g}", f"tring={tring:.6e}",
              f"trel={trel:.6e}", f"tavg={tavg:.6e}", f"tstop={tstop:.6e}",
              f"nph={N * (N_AVG - 1)}", f"nfb={N_AVG - 2}", f"tstep={TSTEP:g}"]
    figs, wall = run(corner, "closed", params, "closed loop")
    print("# closed loop: bench/blocks/run.sh " + " ".join([DECK, corner, *params]) +
          f" opstart={figs['op_start']}")
    for k in ["start_to_fb_ns", "f_ph0_ghz", "ph0_error_ppm", "f_fb_mhz", "fb_error_ppm",
              "vctrl_window_start_v", "vctrl_window_drift_mv"]:
        print(f"{k} = {figs[k]:g}")
    d = np.loadtxt(os.path.join(ROOT, "build", "blocks", f"power-{corner}", "closed", "power.dat"),
                   skiprows=1).T
    t, vref, vfb = d[0], d[1], d[2]
    tr, tf = rising(t, vref, vdd / 2), rising(t, vfb, vdd / 2)
    tr = tr[(tr > trel) & (tr < t[-1] - 1e-9)]
    e = np.array([tf[np.argmin(np.abs(tf - x))] - x for x in tr]) * 1e12
    win = tr >= tavg - 1e-12
    print(f"first_phase_error_ps = {e[0]:.2f}")
    print(f"peak_phase_error_ps = {np.max(np.abs(e)):.2f}")
    print(f"window_phase_error_ps = {np.min(e[win]):.2f} to {np.max(e[win]):.2f}, "
          f"mean {np.mean(e[win]):.2f}")
    print(f"closed_wall_s = {wall:.0f}")
    ok = abs(figs["ph0_error_ppm"]) <= PH0_TOL * 1e6
    print(f"ph0_at_4ghz = {int(ok)}")

    p = {s: figs[f"p_{s}_mw"] for s in SUPPLIES}
    whole = figs["p_whole_mw"]
    print(f"\n# power by block, {corner} (vdd {vdd} V), mW over {N_AVG} reference periods "
          f"({tavg * 1e9:.2f} to {tstop * 1e9:.2f} ns), share of the whole")
    for name, ss, _ in ROWS:
        v = sum(p[s] for s in ss)
        print(f"{name:<44} {v:9.4f} mW {100 * v / whole:6.2f} %")
    print(f"{'sum of the blocks':<44} {figs['p_blocks_mw']:9.4f} mW {100 * figs['p_blocks_mw'] / whole:6.2f} %")
    print(f"{'ideal ibias (10 uA from vdd, the reference)':<44} {figs['p_ibias_mw']:9.4f} mW "
          f"{100 * figs['p_ibias_mw'] / whole:6.2f} %")
    print(f"{'whole core':<44} {whole:9.4f} mW")
    print(f"\n# against the plan's budget lines (architecture, Budgets), mW")
    for name, ss, b in BUDGET:
        v = sum(p[s] for s in ss)
        print(f"{name:<66} {v:9.4f}   plan {b}")
    print(f"{'logic (not in this deck)':<66} {'-':>9}   plan 0.2")
    for s in SUPPLIES:
        print(f"p_{s}_mw = {p[s]:.5f}")
    print(f"p_blocks_mw = {figs['p_blocks_mw']:.5f}")
    print(f"p_ibias_mw = {figs['p_ibias_mw']:.5f}")
    print(f"p_whole_mw = {whole:.5f}")
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_s = {time.time() - t_all:.0f}")
    print(f"cpu_s = {ch.ru_utime + ch.ru_stime:.0f}")
    if not ok:
        fail(f"ph0 is {figs['ph0_error_ppm']:.0f} ppm off N fref over the window, past 0.2%")


if __name__ == "__main__":
    main()

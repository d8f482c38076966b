#!/usr/bin/env python3
"""Phases bench: the five lane phases' spacing and duty at 4.000 GHz over 20 mismatch seeds.

Run by signoff (command bench) at each corner. The circuit is bench/phases.sp: bias, V-to-I,
ring, the five lane buffers with their 20 fF loads, the aux buffers, the running divider and the
divloads, as ip/bosring_core.sp connects them, vctrl from an ideal source. Every device draws
its own 15 mV threshold offset: `.param mm=1` after the header, and one fixed seed a part
(`.option seed=K` before the header: ngspice keeps the first seed option it reads).

Each run is one transient through a list of points (band, vctrl), one segment a point, as the
ring bench steps them (bench/ring.py): the sources step in 20 ps, each segment's measures start
SETTLE after the step, or SETTLE_CARRY (the ring bench's) after a band step that flips four or five
bits. A frequency point measures N_F periods of ph0; a phase point measures the first N_PH + 1
rising and falling crossings of ph0..ph4 at vdd/2, which hold N_PH whole periods of every phase.
A segment ends when its last measure must have come if the ring runs at its floor. Each run's
operating point starts at gmin stepping, and a run whose operating point fails there is run again
with the starts of bench/spice.py.

For each seed:
1. band, as the logic's search picks it at mid-rail (architecture, "Logic"): the search ends on
   the bracketing pair (c, c+1) around the target at vdd/2 and keeps the nearer. The bench finds
   the pair from the nominal part's table (mm = 0, every band at vdd/2, one run a corner) scaled
   by the seed's own frequency at the nominal part's nearest band, then measures the candidates
   at vdd/2 (the predicted band and its two neighbours) until the pair is bracketed.
2. vctrl: secant steps on ln f from vdd/2 until |f / 4.000 GHz - 1| <= TOL, each step a phase
   point, kept inside the control window (0.20 V to vdd - 0.20 V). The first slope is a line over
   band through the seeds already set, or KVF0 per volt (the ring bench's Kvco/f) until two bands
   are known. If the kept band cannot reach 4.000 GHz inside the window, the other band of the
   pair is tried (with monotonic bands no other band can); a seed that neither can set is
   counted in untuned_seeds, not failed.
3. at the set point, from the last phase point: each adjacent spacing (ph0->ph1, ..., ph3->ph4,
   ph4->next ph0, rising edges, each ideally 50 ps) as its mean over N_PH periods, and each
   phase's duty cycle (high time / period, crossings at vdd/2), mean over N_PH periods.

Prints spacing_error_ps (worst |spacing - 50 ps| over every tuned seed), duty_min_pct,
duty_max_pct, untuned_seeds, a comment line a seed, cpu_s (this script's and its ngspice runs'
CPU) and wall_s. Exits 1 when a simulation fails, a measure fails, or a seed's
frequency cannot be set within MAX_STEPS secant steps (a figure that cannot be made). A seed
whose run finds no operating point in any start (bench/spice.py) is reported and the other
seeds still run, so that their figures are printed; the bench then exits 1 all the same.

Design aids, not for sign-off: PHASES_SEEDS=1,2,3 (a subset of seeds; figures are printed with a
comment saying so), PHASES_JOBS=3 (seeds run side by side, so a seed's first step knows fewer
slopes; signoff runs the corners side by side, one core each, so the default is 1).
"""
import os, sys, time, math, resource, subprocess, concurrent.futures as cf

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from ring import SETTLE_CARRY, f_floor  # noqa: E402

SEEDS = list(range(1, 21))     # the 20 fixed seeds (ngspice's .option seed)
if os.environ.get("PHASES_SEEDS"):
    SEEDS = [int(s) for s in os.environ["PHASES_SEEDS"].split(",")]
F_TARGET = 4.000e9
TOL = 5e-4          # |f / F_TARGET - 1| at the set point: 0.05%, 2 MHz, 0.025 ps of a 50 ps spacing
MAX_STEPS = 6       # secant steps on vctrl before the bench gives up (exit 1)
KVF0 = 0.45         # first slope d ln f / d vctrl, per volt (ring bench: 0.38 to 0.49 at every corner)
SPACING = 50e-12    # the ideal adjacent spacing at 4 GHz, T / 5
N_F = 1             # periods of a frequency point (for the band only; the set point is a phase point)
N_PH = 3            # periods of a phase point
RAMP = 20e-12       # sources step in 20 ps
SETTLE = 200e-12    # measures start 200 ps after a step's ramp (bench/ring_sweep.sp)
EN_UP = 120e-12     # the ring starts as en rises (bench/phases.sp)
# Kvco/f at 4 GHz spreads from about 0.45 to 0.75 per volt over the seeds and rises with band, so
# the first step takes its slope from the seeds already set, not from KVF0 alone.
SLOPES = []         # (band, d ln f / d vctrl) of every seed set so far
# Plain Newton (itl1 = 1000) failed every operating point of the bench and spent about 1000 of
# its 1600 iterations before gmin stepping found the point, so runs start at gmin stepping.
OP_FIRST = ".options noopiter"
WINDOW_EDGE = 0.20  # control window: 0.20 V to vdd - 0.20 V
PHASES = ["ph0", "ph1", "ph2", "ph3", "ph4"]

VDD = float(spice.env("SIGNOFF_VDD"))
OUT = os.path.join(spice.env("SIGNOFF_DIR"), "runs")


class NoOperatingPoint(Exception):
    """Every operating-point start of a run failed (Design failures, "The phases bench at ff")."""


def fail(msg):
    print(f"phases.py: {msg}", file=sys.stderr)
    sys.exit(1)


def pwl(name, node, pts):
    body = [f"+ {t * 1e12:.3f}p {v}" for t, v in pts]
    return "\n".join([f"{name} {node} 0 pwl("] + body + ["+ )"])


def run(folder, title, seed, points, n_f=N_F):
    """One transient through points [(kind, band, vc, f_floor), ...]; kind 'f' or 'ph'.

    f_floor: the slowest the ring may run there (Hz); it sets the segment's length. Returns one
    result a point: {'f': Hz} for 'f'; {'f': Hz, 'rise': [[t]*5], 'fall': [[t]*5]} for 'ph';
    None for a point whose measures ran past its segment (the ring slower than f_floor).
    """
    vc_pts, bit_pts, meas, segs = [], [[] for _ in range(5)], [], []
    bit = lambda b, i: "{vdd}" if (b >> i) & 1 else "0"
    t = 0.0
    for k, (kind, b, vc, floor) in enumerate(points):
        wait = SETTLE
        if k == 0:
            start = EN_UP
            vc_pts.append((0, f"{vc:.6f}"))
            for i in range(5):
                bit_pts[i].append((0, bit(b, i)))
        else:
            start = t + RAMP
            _, pb, pvc, _ = points[k - 1]
            # wait as the ring bench does after a carry: the V-to-I's bias nodes settle slowly
            if bin(pb ^ b).count("1") >= 4:
                wait = SETTLE_CARRY
            vc_pts += [(t, f"{pvc:.6f}"), (start, f"{vc:.6f}")]
            for i in range(5):
                bit_pts[i] += [(t, bit(pb, i)), (start, bit(b, i))]
        td = f"td={(start + wait) * 1e12:.3f}p"
        if kind == "f":
            at = f"v(ph0) val={{vdd/2}} {td}"
            meas.append(f".meas tran tp{k:03d} trig {at} rise=1 targ {at} rise={1 + n_f}")
            meas.append(f".meas tran te{k:03d} when v(ph0)={{vdd/2}} rise={1 + n_f} {td}")
            t = start + wait + (n_f + 1) / floor
        else:
            for p in range(5):
                for j in range(1, N_PH + 2):
                    meas.append(f".meas tran r{k:03d}_{p}_{j} when v(ph{p})={{vdd/2}} rise={j} {td}")
                    meas.append(f".meas tran f{k:03d}_{p}_{j} when v(ph{p})={{vdd/2}} fall={j} {td}")
            t = start + wait + (N_PH + 1) / floor
        segs.append(t)
    lines = ([pwl("Vctrl", "vctrl", vc_pts)] + [pwl(f"Vb{i}", f"b{i}", bit_pts[i]) for i in range(5)]
             + meas)
    pre = [f".option seed={seed}"] if seed else []
    params = f"tstop={t:.6e}" + (" mm=1" if seed else "")
    try:
        try:
            log, _ = spice.run(folder, title, params, ["bench/phases.sp"], t, timeout=3600,
                               lines=lines + [OP_FIRST], pre=pre)
        except spice.SimError as e:
            if "no operating point" not in str(e):
                raise
            log, _ = spice.run(os.path.join(folder, "newton"), title, params, ["bench/phases.sp"], t,
                               timeout=3600, lines=lines, pre=pre)
    except (spice.SimError, subprocess.TimeoutExpired) as e:
        if "no operating point" in str(e):
            raise NoOperatingPoint(str(e))
        fail(str(e) if title in str(e) else f"{title}: {e}")
    names = []
    for k, (kind, *_rest) in enumerate(points):
        if kind == "f":
            names += [f"tp{k:03d}", f"te{k:03d}"]
        else:
            names += [f"{x}{k:03d}_{p}_{j}" for p in range(5) for j in range(1, N_PH + 2) for x in "rf"]
    try:
        v = dict(zip(names, spice.measures(log, names)))
    except spice.SimError as e:
        fail(f"{title}: {e} (see {folder})")
    out = []
    for k, ((kind, b, vc, floor), end) in enumerate(zip(points, segs)):
        if kind == "f":
            span, te = v[f"tp{k:03d}"], v[f"te{k:03d}"]
            out.append({"f": n_f / span} if 0 < span and te < end else None)
            continue
        rise = [[v[f"r{k:03d}_{p}_{j}"] for j in range(1, N_PH + 2)] for p in range(5)]
        fall = [[v[f"f{k:03d}_{p}_{j}"] for j in range(1, N_PH + 2)] for p in range(5)]
        if max(max(r) for r in rise + fall) >= end:
            out.append(None)
            continue
        r0 = rise[0]
        out.append({"f": N_PH / (r0[N_PH] - r0[0]), "rise": rise, "fall": fall})
    return out


def phase_figures(res):
    """Adjacent spacings (s), ph0->ph1 ... ph4->ph0, and duty cycles (%), means over N_PH periods."""
    rise, fall = res["rise"], res["fall"]
    T = 1 / res["f"]
    sp = [[] for _ in range(5)]
    duty = [[] for _ in range(5)]
    for j in range(N_PH):
        t0 = rise[0][j]
        chain = [t0]
        for p in range(1, 5):
            nxt = [t for t in rise[p] if t > chain[-1]]
            if not nxt:
                return None
            chain.append(nxt[0])
        chain.append(rise[0][j + 1])
        if chain[-1] <= chain[-2]:
            return None
        for p in range(5):
            sp[p].append(chain[p + 1] - chain[p])
    for p in range(5):
        for j in range(N_PH):
            r = rise[p][j]
            f = [t for t in fall[p] if t > r]
            if not f:
                return None
            duty[p].append(100 * (f[0] - r) / T)
    mean = lambda x: sum(x) / len(x)
    return [mean(s) for s in sp], [mean(d) for d in duty]


def nominal_table():
    """The nominal part (mm = 0): f at vdd/2 in every band, one period each (it only guides the
    search: every seed's own band is chosen from its own measures)."""
    # bench/ring.py's floor (2.0 GHz in band 0 at 0.20 V, rising as the band's share): the
    # nominal part at vdd/2 runs above it at every corner and temperature
    pts = [("f", b, VDD / 2, f_floor(b)) for b in range(32)]
    res = run(os.path.join(OUT, "nominal"), "phases: nominal part, every band at vdd/2", 0, pts, n_f=1)
    if any(r is None for r in res):
        fail("nominal part: a band ran below its segment's floor")
    return [r["f"] for r in res]


def first_slope(band):
    """d ln f / d vctrl for a seed's first step: a line over band through the seeds already set."""
    if len({b for b, _ in SLOPES}) < 2:
        return KVF0
    n = len(SLOPES)
    mb = sum(b for b, _ in SLOPES) / n
    ms = sum(s for _, s in SLOPES) / n
    sbb = sum((b - mb) ** 2 for b, _ in SLOPES)
    sbs = sum((b - mb) * (s - ms) for b, s in SLOPES)
    return min(max(ms + sbs / sbb * (band - mb), 0.5 * KVF0), 2 * KVF0)


def tune(seed, fnom):
    """Set one seed to F_TARGET; returns (band, vctrl, result of its last phase point) or None."""
    folder = lambda n: os.path.join(OUT, f"seed{seed:02d}", f"run{n}")
    nrun = [0]

    def go(points, what, n_f=N_F):
        nrun[0] += 1
        return run(folder(nrun[0]), f"phases: seed {seed}, {what}", seed, points, n_f)

    mid = VDD / 2
    lo_v, hi_v = WINDOW_EDGE, VDD - WINDOW_EDGE
    b0 = min(range(32), key=lambda b: abs(fnom[b] - F_TARGET))
    # the seed's own speed against the nominal part's, at the nominal band nearest the target
    # seeds run 0.89 to 1.11 times the nominal part's speed at every corner
    r = go([("f", b0, mid, 0.7 * fnom[b0])], f"band {b0} at vdd/2")[0]
    if r is None:
        r = go([("f", b0, mid, 0.4 * fnom[b0])], f"band {b0} at vdd/2, long")[0]
    if r is None:
        fail(f"seed {seed}: slower than 0.4 of the nominal part in band {b0}")
    fmid = {b0: r["f"]}
    # the search's bracketing pair at vdd/2 (c, c+1), found by measuring the candidates between
    # the highest band measured below the target and the lowest above it (bands are monotonic)
    for _ in range(8):
        k = sum(fmid[b] / fnom[b] for b in fmid) / len(fmid)
        lo_b = max([b for b in fmid if fmid[b] <= F_TARGET], default=-1)
        hi_b = min([b for b in fmid if fmid[b] > F_TARGET], default=32)
        if hi_b == lo_b + 1 or (lo_b == 31) or (hi_b == 0):
            break
        inside = range(lo_b + 1, hi_b)
        pred = min(inside, key=lambda b: abs(k * fnom[b] - F_TARGET))
        # a seed's ratio to the nominal part holds within about 3% over its bands
        want = [b for b in range(pred - 1, pred + 2) if b in inside and b not in fmid]
        res = go([("f", b, mid, 0.85 * k * fnom[b]) for b in want], f"bands {want} at vdd/2")
        slow = [b for b, x in zip(want, res) if x is None]
        if slow:
            again = go([("f", b, mid, 0.6 * k * fnom[b]) for b in slow], f"bands {slow} at vdd/2, long")
            res = [again[slow.index(b)] if b in slow else x for b, x in zip(want, res)]
        for b, x in zip(want, res):
            if x is None:
                fail(f"seed {seed}: band {b} slower than 0.6 of its prediction")
            fmid[b] = x["f"]
    else:
        fail(f"seed {seed}: the search's bracketing pair not found in 8 runs")
    if lo_b < 0:
        pair = [0]           # every band above the target at vdd/2: the search keeps band 0
    elif hi_b > 31:
        pair = [31]          # every band below: the search keeps band 31
    else:
        pair = sorted([lo_b, hi_b], key=lambda b: abs(fmid[b] - F_TARGET))
    # vctrl by secant steps on ln f, inside the window; the kept band first, then the other
    for band in pair:
        pts = [(mid, fmid[band])]
        slope = first_slope(band)
        edge_hit = set()
        for step in range(MAX_STEPS):
            v, f = pts[-1]
            if len(pts) >= 2 and pts[-1][0] != pts[-2][0]:
                s = (math.log(pts[-1][1]) - math.log(pts[-2][1])) / (pts[-1][0] - pts[-2][0])
                if s > 0:
                    slope = s
            vn = v + math.log(F_TARGET / f) / slope
            if vn < lo_v or vn > hi_v:
                e = lo_v if vn < lo_v else hi_v
                if e in edge_hit:
                    break  # the window's end measured and still short: this band cannot
                edge_hit.add(e)
                vn = e
            x = go([("ph", band, vn, 0.95 * F_TARGET)], f"band {band} vctrl {vn:.5f}")[0]
            if x is None:  # slower than 3.8 GHz: measured again with a longer segment
                x = go([("ph", band, vn, 0.4 * F_TARGET)], f"band {band} vctrl {vn:.5f}, long")[0]
            if x is None:
                fail(f"seed {seed}: band {band} at {vn:.5f} V ran below 1.6 GHz")
            pts.append((vn, x["f"]))
            if abs(x["f"] / F_TARGET - 1) <= TOL:
                # keep the seed's slope; a span from the search's point must be wide, since that
                # point is one period after a step and reads up to about 0.03% off a phase point
                (va, fa), (vb, fb) = pts[-2:]
                if va != vb and abs(math.log(fb / fa)) > (1e-4 if len(pts) > 2 else 2e-3):
                    SLOPES.append((band, math.log(fb / fa) / (vb - va)))
                return band, vn, x, pair[0], nrun[0]
            if vn in edge_hit and ((vn == hi_v and x["f"] < F_TARGET) or (vn == lo_v and x["f"] > F_TARGET)):
                break
        else:
            fail(f"seed {seed}: band {band}: frequency not set within {MAX_STEPS} steps "
                 f"(last {pts[-1][1] / 1e9:.5f} GHz at {pts[-1][0]:.5f} V)")
    return None, None, None, pair[0], nrun[0]


def main():
    t_start = time.time()
    os.makedirs(OUT, exist_ok=True)
    fnom = nominal_table()
    b_nom = min(range(32), key=lambda b: abs(fnom[b] - F_TARGET))
    jobs = int(os.environ.get("PHASES_JOBS", "1"))
    def tune_or_op(s):
        try:
            return tune(s, fnom)
        except NoOperatingPoint as e:
            return ("no operating point", str(e))
    with cf.ThreadPoolExecutor(jobs) as ex:
        results = list(ex.map(tune_or_op, SEEDS))
    print(f"# phases bench at {os.environ.get('SIGNOFF_CORNER')} {os.environ.get('SIGNOFF_TEMP')} C, "
          f"{len(SEEDS)} seeds, mm = 1; nominal part at vdd/2: band {b_nom} {fnom[b_nom] / 1e9:.4f} GHz")
    print(f"# set to {F_TARGET / 1e9:.3f} GHz within {TOL * 100:.2f}%; spacings and duty: means over "
          f"{N_PH} periods, rising edges, crossings at vdd/2")
    print("# seed band(search) vctrl_v  f_ghz  spacings ph0>1 1>2 2>3 3>4 4>0 (ps)  worst_err_ps  duty ph0..ph4 (%)  runs")
    errs, duties, untuned, no_op = [], [], 0, 0
    for s, res in zip(SEEDS, results):
        if res[0] == "no operating point":
            no_op += 1
            print(f"# seed {s:2d}: not simulated: {res[1]}")
            continue
        band, vc, x, kept, nr = res
        if band is None:
            untuned += 1
            print(f"# seed {s:2d}: untuned (no band holds {F_TARGET / 1e9:.3f} GHz inside the window; "
                  f"search band {kept}), {nr} runs")
            continue
        fig = phase_figures(x)
        if fig is None:
            fail(f"seed {s}: phase edges out of order at band {band}, {vc:.5f} V")
        sp, du = fig
        err = max(abs(q - SPACING) for q in sp) * 1e12
        errs.append(err)
        duties += du
        note = "" if band == kept else f" (search kept {kept})"
        print(f"# seed {s:2d}: band {band:2d}{note} vctrl {vc:.4f} f {x['f'] / 1e9:.5f}  "
              + " ".join(f"{q * 1e12:6.2f}" for q in sp) + f"  {err:6.2f}  "
              + " ".join(f"{d:5.2f}" for d in du) + f"  {nr}")
    if SEEDS != list(range(1, 21)):
        print(f"# a subset of seeds (PHASES_SEEDS): not the bench's figures")
    if errs:
        print(f"spacing_error_ps = {max(errs):.3f}")
        print(f"duty_min_pct = {min(duties):.3f}")
        print(f"duty_max_pct = {max(duties):.3f}")
    print(f"untuned_seeds = {untuned}")
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.print_cost(cpu=False)
    print(f"cpu_s = {me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime:.0f}")
    print(f"wall_s = {time.time() - t_start:.0f}")
    if no_op:
        print(f"# {no_op} seed(s) found no operating point: the figures above are of the others")
        fail(f"{no_op} seed(s) found no operating point in any start")
    if not errs:
        fail("no seed could be set: no spacing or duty figure")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Ring bench: every band's frequency at vctrl = 0.20 V, vdd/2 and vdd - 0.20 V.

Run by signoff (command bench) at each corner and temperature of the range rows. One transient
(bench/ring_sweep.sp, in $SIGNOFF_DIR/runs/sweep) steps the band and vctrl through all 96
points: the wrapper deck includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the sweep deck, and
carries the PWL sources of b0..b4 and vctrl and one .meas pair a segment. Each segment measures
f = RING_PERIODS / span, the span of RING_PERIODS periods of one lane from the first edge of any
lane phase after the segment's wait, and the time that span ends, which must fall inside the
segment. The wait is SETTLE after the step's ramp, SETTLE_CARRY after the ring's start and after
a band step that flips four or five bits (7 to 8, 15 to 16, 23 to 24), as in the model bench
(bench/model/run.py). Bands go up one by one and vctrl sweeps up and down in turn, so that a band
change never comes with a vctrl change. The old bench's 96 runs of bench/ring.sp took 23 minutes
of one core a corner and temperature (design review, RV-9). This one: about 60 ns once, one
operating point.
Prints f_low_ghz, f_high_ghz, overlap_min_pct, and for each band its step to the next, its span
across the window and its Kvco/f (design review, DR-1).
Writes tuning_CORNER_TEMP.csv in $SIGNOFF_DIR; bench/plot_tuning.py plots it (make tuning).

Fails (exit 1) if the transient stops short, a measure fails, or a measure runs past its own
segment (the ring slower than its floor allows for: raise the segments, not the tolerance).

Design aids, not for sign-off: RING_BANDS=0,1,2 (a subset of bands; no figures printed),
RING_JOBS=3 (the bands split over 3 transients run side by side; signoff runs the corners side
by side, one core each, so the default is 1), RING_ORDER=shuffled (the points in a fixed-seed
random order: the figures must not depend on the order of the steps).

sweep()'s defaults (ph0's first rising edge SETTLE after every step, f_floor) serve the other
callers (bench/pump.py, bench/drift.py, model/jitter.py) and are not the ring bench's own.
"""
import os, sys, time, random, subprocess, concurrent.futures as cf

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BANDS = range(32)
if os.environ.get("RING_BANDS"):  # design aid only: a subset of bands
    BANDS = [int(b) for b in os.environ["RING_BANDS"].split(",")]

N_PERIODS = 2       # periods a measure for the other callers (bench/ring.sp takes 4)
RING_PERIODS = 1    # the ring bench's own, as the model bench's: a point within 0.1% of a settled
                    # measure, against the range rows' 12% and the overlap row's 6 points of margin
RAMP = 20e-12       # band bits and vctrl move in 20 ps
SETTLE = 200e-12    # the first measure after a ramp starts 200 ps on (bench/ring_sweep.sp)
SETTLE_CARRY = 500e-12  # after the ring's start and a band step flipping four or five bits
# The wait stays at SETTLE although a few points then read up to 0.15% slow against a settled
# measure (ff, 125 C; how much depends on where in the ring's cycle the step lands), because the
# range and overlap rows keep over 6 points of margin.
EN_UP = 120e-12     # the ring starts as en rises, 100 to 120 ps (bench/ring_sweep.sp)
ANY_PHASE_WAIT = 0.15  # periods allowed for the first edge of any lane phase (nominally 0.1 apart)
# The slowest the ring may run in band b: F_FLOOR_GHZ in band 0, rising as the square root of the
# band's share (K0 + b) / K0 of the V-to-I current (K0 = 20 units, the first V-to-I's; f rises
# about as I^0.65). An empirical floor: with the V-to-I of RV-6 (K0 = 30) every band still runs
# above it at every corner and temperature (the bench fails a segment the ring outruns).
# Band 0 at 0.20 V runs at 2.42 GHz at its slowest (ff, -40 C; design review, DR-1).
F_FLOOR_GHZ, K0 = 2.0, 20
# The ring bench's own floor rises as the V-to-I's 30 + b units, as the model bench's does.
# Band 31 at 0.20 V comes closest to it, 16% above at ss, 125 C.
UNITS_K0 = 30


def fail(msg):
    print(f"ring.py: {msg}", file=sys.stderr)
    sys.exit(1)


def cards(deck, drop=()):
    """The circuit cards of a deck (elements and .options), comments and spacing removed."""
    out, control = [], False
    for line in open(os.path.join(ROOT, deck)):
        line = " ".join(line.split("$")[0].split()).lower()
        control = (control or line.startswith(".control")) and not line.startswith(".endc")
        if control or not line or line[0] in "*+":
            continue
        if (line[0].isalpha() or line.startswith(".option")) and line.split()[0] not in drop:
            out.append(line)
    return sorted(out)


def check_decks():
    """The sweep must measure the ring that bench/pll.py's band search sees in bench/ring.sp."""
    if cards("bench/ring.sp", drop=("vctrl", "vb0", "vb1", "vb2", "vb3", "vb4")) != cards("bench/ring_sweep.sp"):
        fail("bench/ring_sweep.sp's circuit differs from bench/ring.sp's: make them alike")


def f_floor(band):
    return F_FLOOR_GHZ * 1e9 * ((K0 + band) / K0) ** 0.5


def f_floor_units(band):
    return F_FLOOR_GHZ * 1e9 * (UNITS_K0 + band) / UNITS_K0


def settle_after(previous, point):
    """The wait after a step's ramp: longer after the ring's start and after a carry."""
    if previous is None or bin(previous[0] ^ point[0]).count("1") >= 4:
        return SETTLE_CARRY
    return SETTLE


def settle_jump(previous, point):
    """As settle_after, and the longer wait after a step of more than one band (the model bench's
    far sweep and the drift bench step across the band range)."""
    if previous is not None and abs(point[0] - previous[0]) > 1:
        return SETTLE_CARRY
    return settle_after(previous, point)


def pwl(name, node, pts):
    body = [f"+ {t * 1e12:.3f}p {v}" for t, v in pts]
    return "\n".join([f"{name} {node} 0 pwl("] + body + ["+ )"])


def sweep(points, folder, title, lines=(), n_periods=N_PERIODS, settle=SETTLE, floor=None,
          extra_meas=(), any_phase=False):
    """One transient through points [(band, vc), ...]; returns ({point: f in GHz}, its stop time).

    lines: cards for the wrapper deck besides the sources and measures (bench/drift.py's .temp).
    n_periods, settle: periods a measure and the wait after a step's ramp (shorter for the model
    bench, bench/model/run.py); settle may be a function of the step, settle(previous point or
    None, point); floor: the slowest frequency (Hz) a band may run at, as a function of the band
    (default f_floor), which sets each segment's length.
    extra_meas: (name, card) pairs, more .meas cards for the wrapper deck; when given, sweep()
    returns their values as a third item, {name: value}, and fails as for its own if one fails.
    any_phase: measure from the first edge of any lane phase after the settle, not ph0's first
    rising edge (the model bench): the product of the five lanes, each as 2 v(ph)/vdd - 1, changes
    sign at each of their ten edges a period, so n_periods periods are 10 n_periods sign changes
    from its first (the same lane's same edge), and the wait for that first edge is about a tenth
    of a period, not up to a whole one (ANY_PHASE_WAIT periods at the band's slowest).
    """
    floor = floor or f_floor
    vc_pts, bit_pts, meas, segs = [], [[] for _ in range(5)], [], []
    if any_phase:
        lanes = "*".join(f"(2*v(ph{i})/vdd-1)" for i in range(5))
        lines = [*lines, f"Blanes lanes 0 v={lanes}"]
        wait, edges, first_edge, level = ANY_PHASE_WAIT, 10 * n_periods, "cross=1", "v(lanes) val=0"
    else:
        wait, edges, first_edge, level = 1.0, n_periods, "rise=1", "v(ph0) val={vdd/2}"
    last_edge = first_edge.split("=")[0] + f"={1 + edges}"
    bit = lambda b, i: "{vdd}" if (b >> i) & 1 else "0"
    t = 0.0
    for k, (b, vc) in enumerate(points):
        if k == 0:
            start = EN_UP
            vc_pts.append((0, f"{vc:.5f}"))
            for i in range(5):
                bit_pts[i].append((0, bit(b, i)))
        else:
            start = t + RAMP
            pb, pvc = points[k - 1]
            vc_pts += [(t, f"{pvc:.5f}"), (start, f"{vc:.5f}")]
            for i in range(5):
                bit_pts[i] += [(t, bit(pb, i)), (start, bit(b, i))]
        td = start + (settle(points[k - 1] if k else None, (b, vc)) if callable(settle) else settle)
        # the span as one trig/targ measure: .meas prints 6 digits, 1 ps at 100 ns but 1e-16 s here
        at = f"{level} td={td * 1e12:.3f}p"
        meas.append(f".meas tran tp{k:03d} trig {at} {first_edge} targ {at} {last_edge}")
        meas.append(f".meas tran te{k:03d} when {level.replace(' val', '')} {last_edge} td={td * 1e12:.3f}p")
        # the segment: the wait for the first edge, then n_periods, at the band's slowest
        t = td + (n_periods + wait) / floor(b)
        segs.append(t)
    lines = ([*lines, pwl("Vctrl", "vctrl", vc_pts)] + [pwl(f"Vb{i}", f"b{i}", bit_pts[i]) for i in range(5)]
             + meas + [card for _, card in extra_meas])
    try:
        log, _ = spice.run(folder, title, f"tstop={t:.6e}", ["bench/ring_sweep.sp"], t,
                           timeout=1800, lines=lines)
        names = [f"t{x}{k:03d}" for k in range(len(points)) for x in "pe"]
        v = dict(zip(names, spice.measures(log, names)))
        ex = dict(zip([n for n, _ in extra_meas], spice.measures(log, [n for n, _ in extra_meas])))
    except (spice.SimError, subprocess.TimeoutExpired) as e:
        fail(str(e) if title in str(e) else f"{title}: {e}")
    f = {}
    for k, (p, end) in enumerate(zip(points, segs)):
        span, te = v[f"tp{k:03d}"], v[f"te{k:03d}"]
        if not (0 < span and te < end):
            fail(f"{title}: band {p[0]} vctrl {p[1]:.4f}: its measure ends at {te:.4e} s, past its "
                 f"segment's end {end:.4e} s (ring slower than F_FLOOR_GHZ allows for)")
        f[p] = n_periods / span / 1e9
    if extra_meas:
        return f, t, ex
    return f, t


def main():
    t_start = time.time()
    vdd = float(spice.env("SIGNOFF_VDD"))
    out = os.path.join(spice.env("SIGNOFF_DIR"), "runs")
    check_decks()
    points = {"low": 0.20, "mid": vdd / 2, "high": vdd - 0.20}
    vcs = list(points.values())
    # bands up one by one, vctrl up in one band and down in the next
    order = [(b, vc) for n, b in enumerate(BANDS) for vc in (vcs if n % 2 == 0 else vcs[::-1])]
    if os.environ.get("RING_ORDER") == "shuffled":
        random.Random(1).shuffle(order)
    elif os.environ.get("RING_ORDER"):
        fail(f"RING_ORDER={os.environ['RING_ORDER']}: only 'shuffled' is known")
    jobs = int(os.environ.get("RING_JOBS", "1"))  # signoff runs the corners side by side
    chunks = [[p for p in order if list(BANDS).index(p[0]) % jobs == i] for i in range(jobs)]
    with cf.ThreadPoolExecutor(jobs) as ex:
        runs = list(ex.map(lambda i: sweep(chunks[i], os.path.join(out, f"sweep{i}" if jobs > 1 else "sweep"),
                                           f"ring sweep {i + 1} of {jobs}", n_periods=RING_PERIODS,
                                           settle=settle_after, floor=f_floor_units, any_phase=True),
                               range(jobs)))
    fv = {k: x for r, _ in runs for k, x in r.items()}
    f = {(b, t): fv[(b, v)] for b in BANDS for t, v in points.items()}
    window = points["high"] - points["low"]
    print(f"# ring bench at {os.environ.get('SIGNOFF_CORNER')} {os.environ.get('SIGNOFF_TEMP')} C, "
          f"window {points['low']:.3f}..{points['high']:.3f} V")
    print(f"# {len(order)} points in {jobs} transient(s) of {', '.join(f'{t * 1e9:.1f}' for _, t in runs)} ns, "
          f"{RING_PERIODS} period a point from the first edge of any lane {SETTLE * 1e12:.0f} ps after each step "
          f"({SETTLE_CARRY * 1e12:.0f} ps after the start and after a carry), "
          f"order {os.environ.get('RING_ORDER') or 'band by band'}")
    print("# band  f_low  f_mid  f_high (GHz)  span_pct  kvco_per_v  step_pct")
    steps, overlaps, kv = [], [], []
    for b in BANDS:
        lo, mid, hi = f[(b, "low")], f[(b, "mid")], f[(b, "high")]
        span = 100 * (hi - lo) / mid
        kvf = (hi - lo) / window / mid
        kv.append(kvf)
        line = f"# {b:4d} {lo:6.3f} {mid:6.3f} {hi:6.3f}  {span:8.2f}  {kvf:8.3f}"
        if b + 1 in BANDS:
            step = 100 * (f[(b + 1, "mid")] / mid - 1)
            steps.append(step)
            overlaps.append(100 * (hi - f[(b + 1, "low")]) / f[(b + 1, "low")])
            line += f"  {step:7.2f}"
        print(line)
    if list(BANDS) != list(range(32)):
        return  # a design subset prints no figures
    # lowest band reaches down, highest band reaches up: the whole range, ends included
    print(f"f_low_ghz = {min(f[(b, 'low')] for b in BANDS):.4f}")
    print(f"f_high_ghz = {max(f[(b, 'high')] for b in BANDS):.4f}")
    print(f"overlap_min_pct = {min(overlaps):.3f}")
    print(f"step_max_pct = {max(steps):.3f}")
    print(f"step_min_pct = {min(steps):.3f}")
    print(f"kvco_per_v_min = {min(kv):.4f}")
    print(f"kvco_per_v_max = {max(kv):.4f}")
    print(f"monotonic = {int(min(steps) > 0)}")
    spice.print_cost()
    print(f"wall_s = {time.time() - t_start:.0f}")
    tag = f"{os.environ.get('SIGNOFF_CORNER')}_{os.environ.get('SIGNOFF_TEMP')}"
    with open(os.path.join(os.environ["SIGNOFF_DIR"], f"tuning_{tag}.csv"), "w") as fh:
        fh.write("band,vctrl,f_ghz\n")
        for (b, t), v in sorted(f.items()):
            fh.write(f"{b},{points[t]:.4f},{v:.5f}\n")


if __name__ == "__main__":
    main()

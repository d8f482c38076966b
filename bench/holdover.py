#!/usr/bin/env python3
"""Holdover bench: a lost reference while locked (design review RV-17), and the lost-reference
flop's trip margin (RV-22), on transistors, fb from the transistor divider.

    python3 bench/holdover.py      (run by signoff at each corner: the rows holdover_droop and
                                    holdover_trip_margin)

At each end of the range, the ring at 3.52 GHz (reference 220 MHz) and at 4.48 GHz (280 MHz), the
divider (ip/div16.sp) clocked from a clean trapezoid at the ring's frequency through the aux
buffer gives fb and the flop's clock q4 (cells pfd cp ota lpf vmid bias reflost phase_buf div16):

- the droop deck, bench/holdover.sp: the detector, pump, OTA, filter, vmid (off), bias, flop and
  divider, the reference a copy of fb (locked, phase 0) for NREF rising edges, then stopped,
  lock = 1 and cp_en = 1 throughout the locked part. Four edges are enough: the filter, OTA and
  bias start at their operating point with vctrl at mid-rail, and the divider and flop repeat from
  their second cycle, so ten edges gave the same droop_mv, charge_fc, pump_on_ns, ref_lost_ns and
  sample_ns to the printed digit (tt, 3.52 GHz). It runs TAFTER past the first missing edge's
  due time, past the pump's opening (pump_on_ns, under 3 ns), and reads the droop from the
  filter's charge (C1 and C2 together), so it need not wait for C2 to share with C1.
- the trip deck, bench/holdover_trip.sp: the detector, pump (as the detector's load), flop and
  divider, the reference running with a lag behind fb, one lag a cycle in six cycles, lock cleared
  between them. The least lag that trips ref_lost is found by a bracketing search of at most
  PASSES runs a frequency. A lag trips when dn is still high at the flop's sampling edge (the fall
  of its clock, q4), so the threshold lies a little before that edge by the detector's reset
  (ref to dn's fall) and the flop's setup: the first run's lags run from 350 ps before the edge
  (sample_ns, measured by the droop deck) to 50 ps after it, 80 ps apart; each later run's six
  lags split the bracket (the largest lag that did not trip, the least that did) into seven, so
  two runs leave 11 ps. A first run that brackets nothing widens the next run's lags: down to
  zero if every lag tripped, up to 0.85 of the reference period if none did. The threshold's
  distance before the flop's sampling edge does not depend on the frequency (the same 11 ps
  bracket at both ends at every corner), so 4.48 GHz, whose decks are shorter, is searched first
  and 3.52 GHz starts from its bracket: one run of six lags from 10 ps below it to 10 ps above,
  about 6 ps apart. A start that brackets nothing falls back to the whole search.

Prints, per frequency (suffix _3g52 or _4g48): the droop deck's figures (droop_mv, charge_fc,
pump_opened, ref_lost_seen, false_trip, locked_drift_mv, settle_mv, charge_droop_mv,
vctrl_before_v, fb_high_ns, sample_ns, and pump_on_ns, ref_lost_ns when they happened), and
trip_margin_ns (the least measured lag that tripped), no_trip_ns (the largest that did not) and
trip_runs, and clear_ps and en_return_ps (the slowest, over every tripped cycle, from lock's
fall to ref_lost's fall and to en_cp's return: the clear by the logic's realignment), and
en_opened, 1 when the flop opened the pump (en_cp fell) in every tripped cycle; a pump that
never opened is printed as en_opened = 0 with no en_cp return, not as a failure. Then the
row figures: droop_mv and the droop deck's other figures from the frequency of
the larger droop (droop_fring_ghz says which: the pump opens 8 ring periods after fb rises, so the
lower frequency drains longer), false_trip the larger of the two, pump_opened and ref_lost_seen
the smaller, trip_margin_ns the smaller of the two; instances, simulated_ns, sim_wall_s, wall_s.
Exits non-zero if a simulation fails, stops early or a measure fails, or if the trip deck's trips
do not grow with the lag; a pump that never opens within the droop deck is printed as
pump_opened = 0 with its droop (no pump_on_ns), not as a failure, and a flop that does not trip
at the largest lag tried is printed as trip_found = 0 with that lag as its trip_margin_ns.
"""
import os, re, sys, time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

FRINGS = [(3.52e9, "3g52"), (4.48e9, "4g48")]   # the ring at the range's ends; the reference at /16
NREF = 4           # reference rising edges before it stops: lock is high over the last two
TAFTER = 10e-9     # after the first missing edge's due time
TSTEP = 1.5e-12    # maximum step: at 2 ps the droop deck aborted at ff (the divider, as its design deck)
NLAG = 6           # lags a trip deck (bench/holdover_trip.sp's cycles)
PASSES = 3         # trip decks a frequency at most (two when the first brackets the trip, one
                   # more when a start from the other frequency misses)
RES = 15e-12       # a bracket this narrow ends the search
DFB0 = 80e-12      # the first trip deck's guess of fb's delay after the trapezoid's edge 16
PAD = 10e-12       # a search started from the other frequency's bracket: this much either side
FIGURES = ["droop_mv", "charge_fc", "pump_opened", "ref_lost_seen", "false_trip", "locked_drift_mv",
           "settle_mv", "charge_droop_mv", "vctrl_before_v", "fb_high_ns", "sample_ns", "tdue_ns"]
# printed by the deck only when the event came within it (pump_opened, ref_lost_seen = 1): a pump
# that never opens is the circuit's result, which droop_mv prices, not a failed measure
EVENTS = [("pump_on_ns", "pump_opened"), ("ref_lost_ns", "ref_lost_seen")]
CELLS = ["pfd", "cp", "ota", "lpf", "vmid", "bias", "reflost", "phase_buf", "div16"]
TRIP_CELLS = ["pfd", "cp", "bias", "reflost", "phase_buf", "div16"]


def fail(msg):
    print(f"holdover.py: {msg}", file=sys.stderr)
    sys.exit(1)


def instances(cells):
    """BSIM-CMG instances (names N...) of one each of the cells in the sign-off netlist."""
    n, cur = {}, None
    for line in open(spice.env("SIGNOFF_NETLIST")):
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = w[1].lower()
            n[cur] = 0
        elif w[0].lower() == ".ends":
            cur = None
        elif cur is not None and w[0][0] in "Nn":
            n[cur] += 1
    missing = [c for c in cells if c not in n]
    if missing:
        fail(f"cells missing from the netlist: {missing}")
    return sum(n[c] for c in cells)


def edges(fring):
    """The decks' timing (bench/holdover.sp): the trapezoid's edge 16 after rst falls, tf1."""
    tr = 1 / fring
    return tr, 50e-12 + 4 * tr + 12.5e-12 + 15 * tr


def droop(base, fring, tag):
    tr, tf1 = edges(fring)
    tstop = tf1 + NREF * 16 * tr + TAFTER
    try:
        log, wall = spice.run(os.path.join(base, f"droop_{tag}"), f"holdover droop deck {tag}",
                              f"fring={fring:g} nref={NREF} tafter={TAFTER:g} tstep={TSTEP:g} droop_max=0",
                              ["bench/holdover.sp"], tstop)
        vals = spice.values(log, FIGURES)
        for flag in ("false_trip", "pump_opened", "ref_lost_seen"):
            if vals[flag] not in (0.0, 1.0):
                fail(f"{flag} = {vals[flag]} at {tag}")
        vals.update(spice.values(log, [n for n, f in EVENTS if vals[f] == 1.0]))
    except spice.SimError as e:
        fail(f"{e} (see {base})")
    return vals, tstop, wall


def trip_run(base, fring, tag, k, lags, dfb):
    """One trip deck: six programmed lags; returns [(measured lag s, tripped)], [(clear ps, en_cp
    return ps)] of its tripped cycles, stop, wall."""
    tr, tf1 = edges(fring)
    tstop = tf1 + 5 * 16 * tr + 15 * tr
    params = f"fring={fring:g} dfb={dfb:g} tstep={TSTEP:g} " + \
        " ".join(f"lag{i + 1}={x:g}" for i, x in enumerate(lags))
    try:
        log, wall = spice.run(os.path.join(base, f"trip_{tag}_{k}"), f"holdover trip deck {tag} {k}",
                              params, ["bench/holdover_trip.sp"], tstop)
        names = [f"lag_ns_{i + 1}" for i in range(NLAG)] + [f"trip_{i + 1}" for i in range(NLAG)]
        v = spice.values(log, names)
    except spice.SimError as e:
        fail(f"{e} (see {base})")
    res = [(v[f"lag_ns_{i + 1}"] * 1e-9, v[f"trip_{i + 1}"]) for i in range(NLAG)]
    if any(t not in (0.0, 1.0) for _, t in res):
        fail(f"trip deck {tag} {k}: a trip flag is not 0 or 1: {res}")
    clears = []                    # every tripped cycle's clear: lock's fall to ref_lost's, en_cp's
    try:
        for i in range(NLAG):
            if res[i][1] == 1.0:
                c = spice.values(log, [f"clear_ps_{i + 1}", f"en_open_{i + 1}"])
                # the pump not opened by the flop: no en_cp return to time (its droop prices it)
                e = spice.values(log, [f"en_return_ps_{i + 1}"])[f"en_return_ps_{i + 1}"] \
                    if c[f"en_open_{i + 1}"] == 1.0 else None
                clears.append((c[f"clear_ps_{i + 1}"], e))
    except spice.SimError as e:
        fail(f"{e} (see {base})")
    return res, clears, tstop, wall


def margin(base, fring, tag, sample, start=None):
    """Bracketing search for the least lag that trips; at most PASSES trip decks, one more when a
    start (the other frequency's bracket, less its sample_ns, and its offset) misses."""
    tfb = 16 / fring
    lo, hi = None, None            # measured lags: the largest that did not trip, the least that did
    coarse = [sample + (-350 + 80 * i) * 1e-12 for i in range(NLAG)]
    lags, dfb, passes = coarse, DFB0, PASSES
    if start is not None:
        low, high, off = start[0] - PAD, start[1] + PAD, start[2]
        lags = [sample + low + (high - low) * i / (NLAG - 1) - off for i in range(NLAG)]
        passes += 1
    sim, wall, runs, clears = 0.0, 0.0, 0, []
    for k in range(1, passes + 1):
        res, cl, stop, w = trip_run(base, fring, tag, k, lags, dfb)
        sim, wall, runs, clears = sim + stop, wall + w, runs + 1, clears + cl
        pts = sorted(res)
        for (l1, t1), (l2, t2) in zip(pts, pts[1:]):
            if t1 > t2:
                fail(f"trip deck {tag} {k}: {l1 * 1e9:.4f} ns trips and {l2 * 1e9:.4f} ns does not")
        print(f"# {tag} run {k}: " + ", ".join(f"{l * 1e9:.4f} ns {'trip' if t else 'no'}" for l, t in pts))
        for l, t in pts:
            if t and (hi is None or l < hi):
                hi = l
            if not t and (lo is None or l > lo):
                lo = l
        if lo is not None and hi is not None and lo > hi:
            fail(f"trip deck {tag}: {lo * 1e9:.4f} ns did not trip and {hi * 1e9:.4f} ns did")
        # the next lags split the bracket into NLAG + 1, programmed through this run's offset
        # (measured less programmed: fb's delay against dfb, the same in every cycle)
        off = sum(l for l, _ in res) / NLAG - sum(lags) / NLAG
        if hi is not None and lo is not None and hi - lo <= RES:
            break

        # start missed: run the whole search
        if start is not None and k == 1 and (lo is None or hi is None):
            print(f"# {tag}: the start did not bracket the trip, coarse lags next")
            lags = coarse
            continue

        a = lo if lo is not None else 0.0
        b = hi if hi is not None else 0.85 * tfb
        if b <= a:                 # no trip up to 0.85 of the period: a bound, not a bracket
            break
        lags = [a - off + (b - a) * (i + 1) / (NLAG + 1) for i in range(NLAG)]
    found = hi is not None
    out = {"trip_margin_ns": (hi if found else lo) * 1e9,
           "no_trip_ns": (lo if lo is not None else 0.0) * 1e9,
           "trip_found": 1.0 if found else 0.0, "trip_runs": float(runs)}
    if clears:                     # the slowest clear over every tripped cycle
        out["clear_ps"] = max(c for c, _ in clears)
        opened = [e for _, e in clears if e is not None]
        out["en_opened"] = 1.0 if len(opened) == len(clears) else 0.0
        if opened:
            out["en_return_ps"] = max(opened)
    bracket = (lo - sample, hi - sample, off) if found and lo is not None else None
    return out, sim, wall, bracket


def main():
    t_start = time.time()
    base = os.path.join(spice.env("SIGNOFF_DIR"), "runs", "holdover")
    print(f"# holdover bench at {os.environ.get('SIGNOFF_CORNER')} {os.environ.get('SIGNOFF_TEMP')} C: "
          f"ring at {', '.join(f'{f / 1e9:g}' for f, _ in FRINGS)} GHz, reference stopped after {NREF} "
          f"edges, {TAFTER * 1e9:g} ns after; trip margin in at most {PASSES} decks of {NLAG} lags, "
          f"{FRINGS[0][0] / 1e9:g} GHz started from {FRINGS[1][0] / 1e9:g} GHz's bracket; "
          f"step {TSTEP * 1e12:g} ps")
    per, trip_names, sim_ns, sim_wall, start = {}, {}, 0.0, 0.0, None

    # search the higher frequency first
    for fring, tag in sorted(FRINGS, reverse=True):
        d, stop, w = droop(base, fring, tag)
        sim_ns, sim_wall = sim_ns + stop * 1e9, sim_wall + w
        m, s, w, bracket = margin(base, fring, tag, d["sample_ns"] * 1e-9, start)
        sim_ns, sim_wall = sim_ns + s * 1e9, sim_wall + w
        start = start or bracket
        d.update(m)
        per[tag], trip_names[tag] = (fring, d), list(m)

    for _, tag in FRINGS:
        d = per[tag][1]
        names = FIGURES + [n for n, f in EVENTS if d[f] == 1.0] + trip_names[tag]
        for name in names:
            print(f"{name}_{tag} = {d[name]:.6g}")
    worst_f, worst = max(per.values(), key=lambda p: p[1]["droop_mv"])
    print(f"droop_fring_ghz = {worst_f / 1e9:g}")
    for name in FIGURES + [n for n, f in EVENTS if worst[f] == 1.0]:
        if name in ("false_trip",):
            val = max(p[1][name] for p in per.values())
        elif name in ("pump_opened", "ref_lost_seen"):
            val = min(p[1][name] for p in per.values())
        else:
            val = worst[name]
        print(f"{name} = {val:.6g}")
    print(f"trip_margin_ns = {min(p[1]['trip_margin_ns'] for p in per.values()):.6g}")
    print(f"trip_found = {min(p[1]['trip_found'] for p in per.values()):g}")
    got = [p[1]["en_opened"] for p in per.values() if "en_opened" in p[1]]
    if got:
        print(f"en_opened = {min(got):g}")
    for name in ("clear_ps", "en_return_ps"):
        got = [p[1][name] for p in per.values() if name in p[1]]
        if got:
            print(f"{name} = {max(got):.6g}")
    print(f"instances = {instances(CELLS)}")
    print(f"trip_instances = {instances(TRIP_CELLS)}")
    print(f"simulated_ns = {sim_ns:.1f}")
    print(f"sim_wall_s = {sim_wall:.1f}")
    spice.print_cost()
    print(f"wall_s = {time.time() - t_start:.1f}")


if __name__ == "__main__":
    main()

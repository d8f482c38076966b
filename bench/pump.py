#!/usr/bin/env python3
"""Pump bench: the transistor detector, pump, OTA, filter, vmid and bias, with the ring's gain.

    python3 bench/pump.py      (run by signoff at each corner and temperature of reference_spur)

1. The ring's gain at this corner and temperature, from bench/ring.py's sweep() (one stepped
   transient of bench/ring_sweep.sp a call): the bands 0, 16 and 31 at vdd/2 and a parabola
   through them place N fref, then the three bands nearest that place (one more band a deck
   until two adjacent bands bracket N fref), and the band nearest N fref at vdd/2 is kept (as the
   logic's search keeps the nearer of its pair); then that band at v_est -+ DV_GAIN, v_est the
   vctrl for N fref by a first guess of Kvco/f = 0.45 per volt: Kvco and v4, the vctrl for N fref.
   The settle bench still calls ring_gain, the older search over 12 bands at vdd/2.
2. The locked loop (bench/pump_loop.sp): the transistor pfd, cp, ota, lpf, vmid (force off) and
   bias around ip/behav's vco_b (f0 = N fref at v0 = v4, gain Kvco) and div16_b; the reference
   is ideal (0..vdd, 20 ps edges, 250 MHz); C1 and C2 start at v4 and the oscillator and divider
   start so that the first fb edge meets a reference edge. After T_SETTLE, vctrl over the last
   N_FOURIER whole reference cycles, less its straight-line drift: V1, the amplitude of its
   component at fref, and ref_spur_dbc = 20 log10(Kvco V1 / (2 fref)) (narrow-band FM).
3. One part's detector and pump at both window ends, vctrl = 0.20 V and vdd - 0.20 V
   (bench/pump_spe.sp): DC currents Iup, Idn, Icp = (Iup + Idn) / 2, leakage into vctrl at
   en = 0, and a short transient with ref and fb rising together: the reset pulse W (up and dn
   both high at vdd/2), the up/upb and dn/dnb skews (each pair's crossings at vdd/2, both edges),
   and the UP/DN path skew, the switch gates' turn-on skew less their turn-off skew,
       s = (t_gpo_fall - t_gno_rise) - (t_gpo_rise - t_gno_fall),
   so that the charge of a cycle balances at the static phase error (fb after ref)
       e = -(Iup - Idn) / Icp x W + s          (design review DR-3, RV-2; the estimate).
   window_mismatch_pct = |Iup - Idn| / Icp at the worse end; static_error_est_ps = the worse |e|.
   The same transient also gives the locked offset by charge (design review RV-15): the pump's
   current into vctrl, i, integrated from 50 ps before the edges (after the reset's release) to
   the deck's stop, less the idle current i0 (the transient's operating point, up = dn = 0),
   plus i0 over the rest of the reference cycle:
       Q = integral (i - i0) dt + i0 / fref,     locked offset = -Q / Icp   (fb after ref)
   (the ideal source's current rings step to step under trapezoidal integration; the trapezoid
   sum of the saved points is the charge all the same). This counts what the estimate e leaves
   out: the switches' own conduction, which moves with vctrl, their channel and gate charge, and
   the charge on the sources' drains. locked_offset_lo_ps and locked_offset_hi_ps at 0.20 V and
   vdd - 0.20 V; static_error_window_ends_ps, the worse |value|. The deck's stop leaves about
   1 aC (0.03 ps) of the tail out (ss, 125 C: checked to 6 ns).
4. The same part deck for SEEDS fixed seeds with mm = 1 (the seed set before the header, so that
   the DC analyses and the transient see the same devices; the en = 0 points are left out):
   spe_seeds_ps, the worst |e| of any seed at either end (the stretch row static_error_seeds,
   design review RV-5), mismatch_seeds_sigma_pct, the spread of (Iup - Idn) / Icp, and
   locked_offset_seeds_ps, the worst |locked offset| of any seed at either end.
About half of the bench's CPU time is the loop deck, a sixth the ring decks and the rest the 21
part decks (tt, 25 C).
Prints name = number; exits non-zero when a simulation fails or a measure is missing.
Env (design aids): PUMP_SEEDS (default 20), PUMP_SKIP_LOOP=1 (no ring and loop: no spur printed).
"""
import os, sys, time
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import ring   # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 250e6
N = 16
DV_GAIN = 0.02          # the gain from the ring at v_est -+ 20 mV
KVCO_GUESS = 0.45       # Kvco/f per volt, for the first v_est only (architecture: 0.32 to 0.6)
T_SETTLE = 30e-9        # closed loop before the Fourier window
N_FOURIER = 10          # whole reference cycles of vctrl in the Fourier window
SEEDS = int(os.environ.get("PUMP_SEEDS", "20"))
T_EDGE = 0.25e-9        # ref and fb rise together here in the part deck; rst released 200 ps before
T_PART = 0.42e-9        # the part deck's stop: the switch gates are back 100 ps after the edge
# The behavioural start: vco_b's first rising edge 0.25 / f0 + 4.7 ps after en crosses vdd/2
# (10 ps into its 20 ps ramp), div16_b's first rising fb on the 16th clk edge: 15 more periods,
# 1 ps in its bridge, four 5 ps stages, 1 ps out and 5 ps to the dac ramp's middle.
D_FIXED = 10e-12 + 4.7e-12 + 1e-12 + 20e-12 + 1e-12 + 5e-12


def fail(msg):
    print(f"pump.py: {msg}", file=sys.stderr)
    sys.exit(1)


def run_deck(folder, title, params, decks, stop, pre=(), lines=()):
    """spice.run, failing the bench on a simulation error."""
    try:
        return spice.run(folder, title, params, decks, stop, lines=lines, pre=pre)
    except spice.SimError as e:
        fail(str(e))


def values(log, names):
    try:
        return spice.values(log, names)
    except spice.SimError as e:
        fail(str(e))


def crossings(t, v, level, rising):
    if rising:
        i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        i = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def first(t, v, level, rising, after, what):
    c = crossings(t, v, level, rising)
    c = c[c > after]
    if not len(c):
        fail(f"part deck: no {'rising' if rising else 'falling'} crossing of {what}")
    return c[0]


# ---- 1. the ring's gain -------------------------------------------------------------------
def ring_gain(vdd, out):
    target = N * FREF / 1e9
    coarse = list(range(0, 32, 4)) + [31]
    f1, _ = ring.sweep([(b, vdd / 2) for b in coarse], os.path.join(out, "ring1"), "ring, coarse bands")
    fb = {b: f1[(b, vdd / 2)] for b in coarse}
    below = [b for b in coarse if fb[b] < target]
    lo = max(below) if below else 0
    hi = min([b for b in coarse if b > lo and fb[b] >= target], default=31)
    fine = [b for b in range(lo + 1, hi)]
    if fine:
        f2, _ = ring.sweep([(b, vdd / 2) for b in fine], os.path.join(out, "ring2"), "ring, fine bands")
        fb.update({b: f2[(b, vdd / 2)] for b in fine})
    band = min(fb, key=lambda b: abs(fb[b] - target))
    v_est = vdd / 2 + (target - fb[band]) / (KVCO_GUESS * fb[band])
    v_est = min(max(v_est, 0.20 + DV_GAIN), vdd - 0.20 - DV_GAIN)
    pts = [(band, round(v_est - DV_GAIN, 5)), (band, round(v_est + DV_GAIN, 5))]
    f3, _ = ring.sweep(pts, os.path.join(out, "ring3"), "ring, gain")
    (va, fa), (vb, fbb) = [(p[1], f3[p]) for p in pts]
    kvco = (fbb - fa) / (vb - va) * 1e9
    if kvco <= 0:
        fail(f"band {band}: gain {kvco:g} Hz/V is not positive")
    v4 = va + (target * 1e9 - fa * 1e9) / kvco
    return band, fb, kvco, v4, (va, fa, vb, fbb)


def ring_gain_fitted(vdd, out):
    """ring_gain's band, gain and v4 from 8 ring points in place of 14."""
    target = N * FREF / 1e9
    # Skip the plain Newton start. It spends itl1's 1000 iterations and falls to gmin stepping
    # in every ring deck, so only the detour goes.
    noop = [".options noopiter"]

    # locate N fref on a parabola through three bands
    coarse = [0, 16, 31]
    f1, _ = ring.sweep([(b, vdd / 2) for b in coarse], os.path.join(out, "ring1"), "ring, coarse bands",
                       lines=noop)
    fit = np.polyfit(coarse, [f1[(b, vdd / 2)] for b in coarse], 2)
    grid = np.linspace(-1, 32, 3301)
    centre = int(round(grid[np.argmin(np.abs(np.polyval(fit, grid) - target))]))
    centre = min(max(centre, 1), 30)

    # measure the three bands around it, widening until they bracket N fref
    # The floor only sizes the segments, and the sweep fails if a band runs slower than it.
    floor = lambda b: 0.85 * 1e9 * np.polyval(fit, b)
    fine = [centre - 1, centre, centre + 1]
    fb, deck = {}, 0
    while fine:
        deck += 1
        f2, _ = ring.sweep([(b, vdd / 2) for b in fine], os.path.join(out, f"ring2_{deck}"),
                           "ring, bands near N fref", lines=noop, floor=floor)
        fb.update({b: f2[(b, vdd / 2)] for b in fine})
        lo, hi = min(fb), max(fb)
        fine = [lo - 1] if fb[lo] >= target and lo > 0 else [hi + 1] if fb[hi] < target and hi < 31 else []
    band = min(fb, key=lambda b: abs(fb[b] - target))

    # gain of that band about the first guess of v4
    v_est = vdd / 2 + (target - fb[band]) / (KVCO_GUESS * fb[band])
    v_est = min(max(v_est, 0.20 + DV_GAIN), vdd - 0.20 - DV_GAIN)
    pts = [(band, round(v_est - DV_GAIN, 5)), (band, round(v_est + DV_GAIN, 5))]
    f3, _ = ring.sweep(pts, os.path.join(out, "ring_gain"), "ring, gain", lines=noop)
    (va, fa), (vb, fbb) = [(p[1], f3[p]) for p in pts]
    kvco = (fbb - fa) / (vb - va) * 1e9
    if kvco <= 0:
        fail(f"band {band}: gain {kvco:g} Hz/V is not positive")
    v4 = va + (target * 1e9 - fa * 1e9) / kvco
    fb.update({b: f1[(b, vdd / 2)] for b in coarse if b not in fb})
    return band, fb, kvco, v4, (va, fa, vb, fbb)


# ---- 2. the locked loop -------------------------------------------------------------------
def loop(vdd, kvco, v4, out):
    f0 = N * FREF
    tref1 = 0.5e-9 + 10e-12 + 1 / FREF       # the second reference rising edge, at vdd/2
    trel = tref1 + 40e-12
    delay = D_FIXED + 15.25 / f0               # start to the first rising fb edge
    tring = tref1 + 1 / FREF - delay
    tstop = trel + T_SETTLE + (N_FOURIER + 1.2) / FREF
    d = os.path.join(out, "loop")
    log, wall = run_deck(d, "pump bench, locked loop",
                         f"f0={f0:g} v0={v4:.6f} kvco={kvco:.6e} fref={FREF:g} tring={tring:.6e} "
                         f"trel={trel:.6e} tstop={tstop:.6e}",
                         ["ip/behav/vco.sp", "ip/behav/div16.sp", "bench/pump_loop.sp"], tstop,
                         lines=[f".ic v(vctrl)={v4:.6f} v(xlpf.nz)={v4:.6f}"])
    t, vref, vfb, vc = np.loadtxt(os.path.join(d, "pump_loop.dat"), skiprows=1).T
    tr = crossings(t, vref, vdd / 2, True)
    tf = crossings(t, vfb, vdd / 2, True)
    # the Fourier window: the last N_FOURIER whole reference cycles, from a reference edge
    ends = tr[tr > trel]
    if len(ends) < N_FOURIER + 2:
        fail("locked loop: too few reference edges")
    ta, tb = ends[-1] - N_FOURIER / FREF, ends[-1]
    if ta < trel + T_SETTLE - 0.5 / FREF:
        fail("locked loop: the Fourier window starts before the settling time")
    n = 400 * N_FOURIER
    ts = ta + (np.arange(n) + 0.5) * (tb - ta) / n
    vs = np.interp(ts, t, vc)
    vs = vs - np.polyval(np.polyfit(ts - ta, vs, 1), ts - ta)   # the slow drift of a settling loop
    v1 = 2 * abs(np.mean(vs * np.exp(-2j * np.pi * FREF * (ts - ta))))
    # phase error in the window: each reference edge against the nearest fb edge
    rw = tr[(tr >= ta) & (tr < tb)]
    j = np.clip(np.searchsorted(tf, rw), 1, len(tf) - 1)
    near = np.where(np.abs(tf[j] - rw) < np.abs(tf[j - 1] - rw), tf[j], tf[j - 1])
    e = (near - rw) * 1e12
    ef = (tf[tf > trel][0] - tr[tr > trel][0]) * 1e12 if len(tf[tf > trel]) else float("nan")
    return v1, e, ef, np.mean(vc[(t >= ta) & (t < tb)]), wall, tstop


# ---- 3. and 4. one part at both window ends ----------------------------------------------------
def part(vdd, out, tag, seed=None):
    d = os.path.join(out, tag)
    pre = [f".option seed={seed}"] if seed is not None else []
    lines = [".param mm=1"] if seed is not None else []
    log, wall = run_deck(d, f"pump bench, part {tag}",
                         f"vlo=0.2 vhi={vdd - 0.2:.4f} tedge={T_EDGE:g} tstop={T_PART:g} "
                         f"leak={int(seed is None)}",
                         ["bench/pump_spe.sp"], T_PART, pre=pre, lines=lines)
    ends = ("lo", "hi")
    keys = ("net", "up", "ib") + (("leak1", "leak0") if seed is None else ())
    v = values(log, [f"op_{k}_{e}" for k in keys for e in ends])
    if values(log, ["dc_path"])["dc_path"] != 3210:
        fail(f"part {tag}: the DC sweep's points are not at vpath = 0, 1, 2 and 3")
    v.update(values(log, [f"t_end_{e}" for e in ends]))
    if min(v[f"t_end_{e}"] for e in ends) < T_PART * 0.999:
        fail(f"part {tag}: a transient stopped short")
    cols = ["up", "upb", "dn", "dnb", "gpo", "gno", "i"]
    res = {}
    hv = vdd / 2
    for e in ends:
        data = np.loadtxt(os.path.join(d, f"pump_spe_{e}.dat"), skiprows=1).T
        t = data[0]
        w = dict(zip(cols, data[1:8]))
        a = T_EDGE - 50e-12
        up_r, up_f = first(t, w["up"], hv, True, a, "up"), None
        up_f = first(t, w["up"], hv, False, up_r, "up")
        dn_r = first(t, w["dn"], hv, True, a, "dn")
        dn_f = first(t, w["dn"], hv, False, dn_r, "dn")
        upb_f = first(t, w["upb"], hv, False, a, "upb")
        upb_r = first(t, w["upb"], hv, True, upb_f, "upb")
        dnb_f = first(t, w["dnb"], hv, False, a, "dnb")
        dnb_r = first(t, w["dnb"], hv, True, dnb_f, "dnb")
        gpo_f = first(t, w["gpo"], hv, False, a, "gpo")
        gpo_r = first(t, w["gpo"], hv, True, gpo_f, "gpo")
        gno_r = first(t, w["gno"], hv, True, a, "gno")
        gno_f = first(t, w["gno"], hv, False, gno_r, "gno")
        pulse = min(up_f, dn_f) - max(up_r, dn_r)
        sk_up = max((upb_f - up_r, upb_r - up_f), key=abs)
        sk_dn = max((dnb_f - dn_r, dnb_r - dn_f), key=abs)
        path = (gpo_f - gno_r) - (gpo_r - gno_f)
        iup = v[f"op_up_{e}"]
        net = v[f"op_net_{e}"]
        idn = iup - net
        icp = (iup + idn) / 2
        i0 = w["i"][0]                                  # idle, the transient's operating point
        k = t >= a
        di = w["i"][k] - i0
        q = np.sum(0.5 * (di[1:] + di[:-1]) * np.diff(t[k])) + i0 / FREF
        res[e] = dict(iup=iup * 1e6, idn=idn * 1e6, icp=icp * 1e6, mis=100 * abs(net) / icp,
                      ib=abs(v[f"op_ib_{e}"]) * 1e6,
                      leak=(1e9 * max(abs(v[f"op_leak1_{e}"]), abs(v[f"op_leak0_{e}"]))
                            if seed is None else float("nan")),
                      pulse=pulse * 1e12, sk_up=sk_up * 1e12, sk_dn=sk_dn * 1e12, path=path * 1e12,
                      spe=(-net / icp * pulse + path) * 1e12, off=-q / icp * 1e12)
    return res, wall


def main():
    t_start = time.time()
    vdd = float(spice.env("SIGNOFF_VDD"))
    out = os.path.join(spice.env("SIGNOFF_DIR"), "runs")
    corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    print(f"# pump bench at {corner} {temp} C, window 0.200..{vdd - 0.2:.3f} V")

    # 3. the nominal part (mm = 0)
    p, wall_p = part(vdd, out, "part")
    for e in ("lo", "hi"):
        r = p[e]
        print(f"# {e} end: Iup {r['iup']:.2f} Idn {r['idn']:.2f} Icp {r['icp']:.2f} uA (ib_cp {r['ib']:.2f} uA), "
              f"mismatch {r['mis']:.2f} %, leak {r['leak']:.3f} nA, reset pulse {r['pulse']:.2f} ps, "
              f"up/upb {r['sk_up']:.2f} ps, dn/dnb {r['sk_dn']:.2f} ps, path skew {r['path']:.2f} ps, "
              f"static error {r['spe']:.2f} ps, locked offset {r['off']:.2f} ps")
    ends = list(p.values())
    print(f"window_mismatch_pct = {max(r['mis'] for r in ends):.3f}")
    print(f"icp_ua = {min(r['icp'] for r in ends):.3f}")
    print(f"icp_max_ua = {max(r['icp'] for r in ends):.3f}")
    print(f"icp_per_ib = {min(r['icp'] / r['ib'] for r in ends):.4f}")
    print(f"ib_cp_ua = {ends[0]['ib']:.3f}")
    print(f"leak_en0_na = {max(r['leak'] for r in ends):.4f}")
    print(f"reset_pulse_ps = {max(r['pulse'] for r in ends):.3f}")
    print(f"reset_pulse_min_ps = {min(r['pulse'] for r in ends):.3f}")
    print(f"up_upb_skew_ps = {max((r['sk_up'] for r in ends), key=abs):.3f}")
    print(f"dn_dnb_skew_ps = {max((r['sk_dn'] for r in ends), key=abs):.3f}")
    print(f"path_skew_ps = {max((r['path'] for r in ends), key=abs):.3f}")
    print(f"static_error_lo_ps = {p['lo']['spe']:.3f}")
    print(f"static_error_hi_ps = {p['hi']['spe']:.3f}")
    print(f"static_error_est_ps = {max(abs(r['spe']) for r in ends):.3f}")
    print(f"locked_offset_lo_ps = {p['lo']['off']:.3f}")
    print(f"locked_offset_hi_ps = {p['hi']['off']:.3f}")
    print(f"static_error_window_ends_ps = {max(abs(r['off']) for r in ends):.3f}")
    print(f"part_wall_s = {wall_p:.1f}")

    # 1. and 2. the ring's gain and the locked loop
    if os.environ.get("PUMP_SKIP_LOOP") != "1":
        band, fbands, kvco, v4, (va, fa, vb, fbb) = ring_gain_fitted(vdd, out)
        print("# ring at vdd/2: " + ", ".join(f"{b}: {fbands[b]:.3f}" for b in sorted(fbands)) + " GHz")
        print(f"# band {band}: {fa:.4f} GHz at {va:.4f} V, {fbb:.4f} GHz at {vb:.4f} V")
        print(f"band = {band}")
        print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
        print(f"vctrl_4ghz_v = {v4:.5f}")
        print(f"ring_wall_s = {time.time() - t_start - wall_p:.1f}")
        v1, e, ef, vmean, wall_l, tstop = loop(vdd, kvco, v4, out)
        print(f"# loop: {tstop * 1e9:.1f} ns at 2 ps, Fourier over the last {N_FOURIER} reference cycles")
        print(f"first_phase_error_ps = {ef:.2f}")
        print(f"phase_error_ps = {np.mean(e):.3f}")
        print(f"phase_error_spread_ps = {np.ptp(e):.3f}")
        print(f"vctrl_locked_v = {vmean:.5f}")
        print(f"v1_uv = {v1 * 1e6:.3f}")
        print(f"ref_spur_dbc = {20 * np.log10(kvco * v1 / (2 * FREF)):.2f}")
        print(f"loop_wall_s = {wall_l:.1f}")

    # 4. seeds
    if SEEDS:
        worst, sig, offs = [], [], []
        for s in range(1, SEEDS + 1):
            r, _ = part(vdd, out, f"seed{s:02d}", seed=s)
            es = [r[e]["spe"] for e in ("lo", "hi")]
            worst.append(max(es, key=abs))
            offs += [r[e]["off"] for e in ("lo", "hi")]
            sig += [(r[e]["iup"] - r[e]["idn"]) / r[e]["icp"] for e in ("lo", "hi")]
            print(f"# seed {s}: static error {es[0]:.2f} (lo) {es[1]:.2f} (hi) ps, mismatch "
                  f"{100 * sig[-2]:.1f} {100 * sig[-1]:.1f} %, pulse {r['lo']['pulse']:.1f} ps, "
                  f"path skew {r['lo']['path']:.2f} {r['hi']['path']:.2f} ps, "
                  f"locked offset {offs[-2]:.2f} (lo) {offs[-1]:.2f} (hi) ps")
        print(f"spe_seeds_ps = {max(abs(x) for x in worst):.3f}")
        print(f"mismatch_seeds_sigma_pct = {100 * np.std(sig):.2f}")
        print(f"locked_offset_seeds_ps = {max(abs(x) for x in offs):.3f}")
    spice.print_cost()
    print(f"wall_s = {time.time() - t_start:.0f}")


if __name__ == "__main__":
    main()

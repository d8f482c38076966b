"""The real-number model from the transistor benches' own start (the architecture, "Benches and
models": step and wake; the design review, RV-1 and DR-4), and its comparison with them.

The step and wake benches (bench/pll.py) run one transistor deck of the whole core with the logic
in Verilator through d_cosim, and the same start in the model; model_error_pct is the worst
of three agreements that compare() makes. This module gives them the model's side:

  fit(band, v_center)            the blocks measured at this corner and the models fitted, for one
                                 band: the ring at that band and its neighbours only, at three
                                 points about the start's vctrl, in one stepped transient
                                 (bench/ring.py's sweep); the DC and transient block decks, at
                                 the three fit voltages, as bench/model/run.py has them.
  build(fitted)                  bench/model/tb_start.sv with the RTL, bench/cosim/cfg_loader.sv and
                                 the fitted models, in Verilator; returns the binary.
  run(sim, fitted, ...)          one start: the comparisons (t, e) and the rest of what the run
                                 prints (lock flag, wake, vctrl at the end, assertions).
  locked_vctrl(sim, fitted, ...) the model's locked C1 voltage at a band: the loop bench's case
                                 (sleep low, FORCE, ALIGN, ACQUIRE, lock) run long.
  v0_settled(sim, fitted, ...)   the .ic from which the loop has settled before the step (RESET's
                                 force_mid pulls C1 toward mid-rail first, the wake kicks it).
  static_error(r)                the settled error of a locked run.
  model_response(band, v0, ...)  fit, build and run in one, for a bench.
  compare(tran, model, case)     the agreement of two responses, as defined in its docstring.

Every function takes its corner from the signoff environment ($SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_VDD, $SIGNOFF_CORNER, $SIGNOFF_TEMP), as every bench here does.

    python3 bench/model/start.py demo [BAND]    (in a signoff sim of a bench that runs it)

fits at the corner for BAND (default: $START_BAND, else 7; "search": the logic's search at
mid-rail on the ring's own sweep), runs the step and wake cases of the transistor benches'
timeline, prints their first 20 comparisons and the lock flag, and checks
compare() on the model against itself (near-equal and different responses). A design aid, not a
sign-off figure: the step and wake rows need the transistor decks.
"""
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import spice  # noqa: E402
import gen_ring_table  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "run.py"))
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

N = 16
FREF = 250e6
T_REF0_NS = 0.51          # the decks' first rising reference edge (its vdd/2 crossing), ns
STEP_PS = 50.0            # the step bench's reference phase step (the reference late)
V0_SPAN = 0.020           # V: v0_settled searches within this of the locked vctrl
V0_GRID = 0.0005          # V: first on this grid
V0_TOL = 0.00001          # V: then to this (about 0.1 ps of the offset at ss)
T_WAKE_NS = 54.0          # sleep falls (the step and wake benches' timeline)
T_STEP_NS = 200.0         # the demo's step: between the rising edges at 196.51 and 200.51 ns
T_END_NS = 600.0          # the transistor benches' length (RV-1)
TCQ_PS = 21.0             # the logic's clock to the analog blocks in the transistor decks: the
                          # bridges' and d_cosim's delays and half the 20 ps ramp (bench/pll.py's
                          # TCQ_PS; bench/model/tb.sv keeps its own 20 ps)
N_MEAN = 16               # comparisons in the step's base and in a final value
WAKE_BAND_PS = 10.0       # the wake_relock figure's band
SETTLE_FRAC = 0.10        # the step's settling band, of the step
RING_DV = 0.030           # V: the ring's fit points about the start's vctrl (a wake moves it a few mV)
LOCK_RUN_NS = 20000.0     # locked_vctrl's run: settled to well under 0.1 mV (the zero's tail is
                          # about 130 ns, the loop's bandwidth 5 MHz)


def fail(msg):
    print(f"start.py: {msg}", file=sys.stderr)
    sys.exit(1)


def cpu_s():
    """CPU seconds of this process and its children so far."""
    a = resource.getrusage(resource.RUSAGE_SELF)
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


# ---- (a) the fit ------------------------------------------------------------------------------
def ring_order(band, pts):
    """The sweep's points: band first at mid-rail (the wake's neighbourhood, where FIRST is taken),
    then each neighbour, so that every step moves either the band or vctrl by one fit interval."""
    v0, v1, v2 = pts
    lower = band - 1 if band > 0 else None
    upper = band + 1 if band < 31 else None
    x, y = (lower, upper) if lower is not None else (upper, None)
    order = [(band, v1), (band, v2), (x, v2), (x, v1), (x, v0), (band, v0)]
    if y is not None:
        order += [(y, v0), (y, v1), (y, v2)]
    return order


def ring_table(f, pts, band, fitdir):
    """ring_table.svh for model/ring.sv from the bands measured (band and its neighbours). The
    table needs 32 bands: the others are extrapolated at each point by the measured step ratio
    and never used (tb_start holds band_in by the band override and prints BAND_MOVED if the
    logic leaves it). Returns {band: [f0, f1, f2] in Hz} of the measured bands."""
    meas = sorted({b for b, _ in f})
    rows = {b: [f[(b, v)] for v in pts] for b in meas}
    lo, hi = meas[0], meas[-1]
    ratio = [(rows[hi][k] / rows[lo][k]) ** (1.0 / (hi - lo)) for k in range(3)]
    full = {}
    for b in range(32):
        if b in rows:
            full[b] = rows[b]
        else:
            ref = lo if b < lo else hi
            full[b] = [rows[ref][k] * ratio[k] ** (b - ref) for k in range(3)]
    csv = os.path.join(fitdir, "ring_fit.csv")
    with open(csv, "w") as fh:
        fh.write("band,vctrl,f_ghz\n")
        for b in range(32):
            for k, v in enumerate(pts):
                fh.write(f"{b},{v:.4f},{full[b][k]:.6f}\n")
    svh = os.path.join(fitdir, "ring_table.svh")
    gen_ring_table.write(csv, svh, measured=True)
    text = open(svh).read()
    note = (f"// Measured: bands {', '.join(str(b) for b in meas)} (bench/model/start.py, band {band} and its "
            f"neighbours);\n// every other band extrapolated by the measured step ratio, not used "
            f"(bench/model/tb_start.sv).\n")
    open(svh, "w").write(text.replace("\n\n", "\n" + note + "\n", 1))
    return {b: [x * 1e9 for x in rows[b]] for b in meas}


def solve_v(pts, f3, target, lo, hi):
    """The control voltage at which the parabola through (pts, f3) gives target (bisection
    inside lo..hi; None if the band cannot reach it there)."""
    g = lambda v: mb.par3(pts, f3, v) - target
    if g(lo) * g(hi) > 0:
        return None
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if g(lo) * g(mid) <= 0:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def fit(band, v_center=None, out=None, fref=FREF):
    """The models fitted at this corner for one band; returns a dict: fitdir, band, vdd, pts (the
    three fit voltages of the pump, the leakage and vmid: the control window's ends and
    mid-rail), ring_pts and ring ({band: [Hz at ring_pts]} for band and its neighbours), the
    block parameters of bench/model/run.py's fit_blocks (A, V, Ohm, F, s), cpu_s and wall_s.
    The ring is fitted where the start runs: at v_center - RING_DV, v_center, v_center + RING_DV
    (the tuning curve is not a parabola across the window: at tt, band 7, the window's parabola
    is 0.16 % slow and its slope 12 % low at the locked 0.376 V, which a wake's phase integrates).
    v_center: the start's v0 (the deck's .ic); None: the voltage at which the band gives N fref
    on a first sweep of the band at the window's three points.
    Measures: bench/ring_sweep.sp (one period a point from the first edge of any lane, as the
    model bench: bench/model/run.py's sweep_ring), bench/model/blocks_dc.sp, blocks_tran.sp and
    pdwide_tran.sp.
    Writes model_fit.svh and ring_table.svh into out/fit."""
    c0, w0 = cpu_s(), time.time()
    out = out or spice.env("SIGNOFF_DIR")
    header = spice.env("SIGNOFF_HEADER")
    vdd = float(spice.env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = os.environ.get("SIGNOFF_TEMP", "?")
    rscale = mb.corner_param("rscale", header)
    cscale = mb.corner_param("cscale", header)
    fitdir = os.path.join(out, "fit")
    os.makedirs(fitdir, exist_ok=True)
    print(f"# start fit at {corner}, {temp} C, vdd {vdd} V, band {band}")
    pts = mb.ring_points(vdd)
    lo, hi = 0.15 + RING_DV, vdd - 0.15 - RING_DV       # the ring model's range, less a fit interval
    coarse = None
    if v_center is None:
        fw, _ = mb.sweep_ring(vdd, out, [(band, v) for v in pts], folder="ring_start_window")
        coarse = [fw[(band, v)] * 1e9 for v in pts]
        v_center = solve_v(pts, coarse, N * fref, lo, hi)
        if v_center is None:
            fail(f"band {band} does not give {N * fref / 1e9:.3f} GHz between {lo:.3f} and {hi:.3f} V "
                    f"({coarse[0] / 1e9:.4f} to {coarse[2] / 1e9:.4f} GHz at the window's ends)")
        print(f"# ring: band {band} gives {N * fref / 1e9:.3f} GHz at {v_center:.4f} V on the window's parabola")
    v_center = round(min(max(v_center, lo), hi), 4)   # ring_table.svh keeps 4 decimals
    rpts = [v_center - RING_DV, v_center, v_center + RING_DV]
    f, first = mb.sweep_ring(vdd, out, ring_order(band, rpts), folder="ring_start")
    ring = ring_table(f, rpts, band, fitdir)
    for b in sorted(ring):
        print(f"# fit: ring band {b:2d} = {ring[b][0] / 1e9:.4f} {ring[b][1] / 1e9:.4f} {ring[b][2] / 1e9:.4f} GHz "
              f"at {rpts[0]:.4f} {rpts[1]:.4f} {rpts[2]:.4f} V  (from bench/ring_sweep.sp, {mb.RING_PERIODS} period a point)")
    if coarse is not None:
        fc = mb.par3(pts, coarse, v_center)
        print(f"# ring: at {v_center:.4f} V the window's parabola gives {fc / 1e9:.4f} GHz and "
              f"{mb.dpar3(pts, coarse, v_center) / 1e9:.3f} GHz/V, the local fit {ring[band][1] / 1e9:.4f} GHz "
              f"({100 * (fc / ring[band][1] - 1):+.3f} %) and {mb.dpar3(rpts, ring[band], v_center) / 1e9:.3f} GHz/V")
    blk = mb.measure_blocks(out, pts)
    fv = mb.fit_blocks(fitdir, blk, pts, first, f"band {band} at {rpts[1]:.4f} V", corner, temp, vdd,
                       rscale, cscale, by="bench/model/start.py (the step and wake start)",
                       tb="bench/model/tb_start.sv")
    fv.update(fitdir=fitdir, out=out, band=band, vdd=vdd, pts=pts, ring_pts=rpts, ring=ring, corner=corner,
              temp=temp, cpu_s=cpu_s() - c0, wall_s=time.time() - w0)
    print(f"# start fit: {fv['cpu_s']:.0f} s of CPU, {fv['wall_s']:.0f} s wall")
    return fv


def ring_hz(fitted, band, v):
    """The fitted ring's frequency, as model/ring.sv computes it (v held inside 0.15 V to
    vdd - 0.15 V)."""
    v = min(max(v, 0.15), fitted["vdd"] - 0.15)
    return mb.par3(fitted["ring_pts"], fitted["ring"][band], v)


# ---- (b) build and run ------------------------------------------------------------------------
def build(fitted):
    """tb_start with the RTL, cfg_loader and the models fitted in fitted['fitdir']."""
    c0 = cpu_s()
    sim = mb.build(fitted["out"], fitted["fitdir"], tb=os.path.join(HERE, "tb_start.sv"), top="tb_start",
                   extra=[os.path.join(ROOT, "bench", "cosim", "cfg_loader.sv")], obj="obj_start")
    print(f"# tb_start built: {cpu_s() - c0:.0f} s of CPU")
    return sim


def run(sim, fitted, band, v0, t_wake=0.0, t_step=0.0, t_end=T_END_NS, fref=FREF, step_ps=STEP_PS,
        tcq_ps=TCQ_PS, tag=None):
    """One model run from the transistor benches' start (times in ns, as the deck's timeline):
    band_in = band, C1 and C2 at v0 (V) at t = 0, sleep falling at t_wake (0: low from the start),
    the reference's edges from t_step on step_ps later (0: no step), to t_end; the logic's outputs
    reach the models tcq_ps after its clock edge (set the deck's: d_cosim's delay and its
    bridges' to vdd/2; it moves the first comparison after a wake one for one).
    Returns a dict: t (ns, the reference edge of each comparison), e (ps, t_fb - t_ref), wake_ns
    (ring_en rising, or None) with vctrl_wake and vc1_wake (V), lock_rise_ns (or None), vctrl_end,
    vc1_end, vctrl_min, vctrl_max (V, after rst_n), ring_extrapolated (vctrl left the ring's fit
    by more than half an interval), assert_failures, asserts (their lines), cpu_s, log (its path). Fails (exit 1) if the run did not reach t_end,
    the model ring is not the fit's, or the band left band_in."""
    tag = tag or f"b{band}_v{v0:.6f}_w{t_wake:.4f}_s{t_step:.4f}_{step_ps:g}ps_tcq{tcq_ps:g}"
    c0 = cpu_s()
    args = [sim, "+verilator+seed+1", "+verilator+rand+reset+2", f"+fref={fref:.6e}", f"+band={band}",
            f"+v0={v0:.6f}", f"+t_wake={t_wake:.6f}", f"+t_step={t_step:.6f}", f"+step_ps={step_ps:.6f}",
            f"+t_end={t_end:.6f}", f"+tcq_ps={tcq_ps:.6f}"]
    r = subprocess.run(args, capture_output=True, text=True, cwd=fitted["out"], timeout=600)
    text = r.stdout + r.stderr
    log = os.path.join(fitted["out"], f"start_{tag}.log")
    open(log, "w").write(text)
    if r.returncode != 0 or not re.search(r"^DONE$", text, re.M):
        fail(f"model run {tag} did not reach {t_end} ns (see {log})")
    moved = re.findall(r"^BAND_MOVED .*$", text, re.M)
    if moved:
        fail(f"model run {tag}: {moved[0]}: only band {band} and its neighbours are fitted")
    f_run = float(re.search(r"^RING_BAND_GHZ (\S+)", text, re.M).group(1)) * 1e9
    if abs(f_run - ring_hz(fitted, band, v0)) > 1e6:
        fail(f"model run {tag}: the model ring runs {f_run / 1e9:.4f} GHz at band {band}, {v0:.4f} V; "
             f"fitted {ring_hz(fitted, band, v0) / 1e9:.4f} GHz (not this fit's table)")
    te = np.array([[float(a), float(b)] for a, b in re.findall(r"^E (\S+) (\S+)$", text, re.M)
                   if float(a) > 0.0]).reshape(-1, 2)

    def one(key):
        m = re.search(rf"^{key} (\S+)", text, re.M)
        return float(m.group(1)) if m else None
    m = re.search(r"^WAKE_NS (\S+) vctrl (\S+) c1 (\S+)", text, re.M)
    res = {"t": te[:, 0], "e": te[:, 1], "wake_ns": float(m.group(1)) if m else None,
           "vctrl_wake": float(m.group(2)) if m else None, "vc1_wake": float(m.group(3)) if m else None,
           "lock_rise_ns": one("LOCK_RISE_NS"), "vctrl_end": one("VCTRL_END"), "vc1_end": one("VC1_END"),
           "vctrl_min": one("VCTRL_MIN"), "vctrl_max": one("VCTRL_MAX"),
           "assert_failures": int(one("ASSERT_FAILS")),
           "asserts": re.findall(r"^ASSERT .*$", text, re.M), "cpu_s": cpu_s() - c0, "log": log}
    rp = fitted["ring_pts"]
    span = (rp[0] - 0.5 * RING_DV, rp[2] + 0.5 * RING_DV)
    res["ring_extrapolated"] = not (span[0] <= res["vctrl_min"] and res["vctrl_max"] <= span[1])
    if res["ring_extrapolated"]:
        print(f"# model run {tag}: vctrl {res['vctrl_min']:.4f} to {res['vctrl_max']:.4f} V after reset, beyond "
              f"the ring's fit {rp[0]:.4f} to {rp[2]:.4f} V by more than half an interval: the ring extrapolated")
    return res


def locked_vctrl(sim, fitted, band, fref=FREF, t_end=LOCK_RUN_NS):
    """The model's locked control voltage at band: the loop bench's case (sleep low, C1 and C2 at
    vmid's source voltage, FORCE, ALIGN, ACQUIRE, lock) run to t_end; C1's plate at the end, which
    the pump's ripple on C2 has left. Fails if the lock flag never rose."""
    r = run(sim, fitted, band, fitted["vth"], t_end=t_end, fref=fref, tag=f"lock_b{band}")
    if r["lock_rise_ns"] is None:
        fail(f"locked_vctrl: the model did not lock at band {band} in {t_end:g} ns (see {r['log']})")
    return r["vc1_end"], r


def model_response(band, v0, t_wake=T_WAKE_NS, t_step=0.0, t_end=T_END_NS, fref=FREF, step_ps=STEP_PS,
                   tcq_ps=TCQ_PS, out=None):
    """fit(band, v0), build() and run() in one: the model's side of a step or wake bench at
    this corner, from the deck's own start. Returns (fitted, the run's dict)."""
    fitted = fit(band, v_center=v0, out=out, fref=fref)
    sim = build(fitted)
    return fitted, run(sim, fitted, band, v0, t_wake=t_wake, t_step=t_step, t_end=t_end, fref=fref,
                       step_ps=step_ps, tcq_ps=tcq_ps)


# ---- (c) the comparison -----------------------------------------------------------------------
def _index(t, e, fref, t0):
    """Comparisons as {k: (t, e)}, k the reference edge (t0 + k / fref, ns), keeping only
    pairs within half a reference period (the phase meter's own pairing)."""
    tp = 1e9 / fref
    out = {}
    for ti, ei in zip(np.asarray(t, float), np.asarray(e, float)):
        if abs(ei) < 0.5 * tp * 1e3:
            out[int(round((ti - t0) / tp))] = (ti, ei)
    return out


def _settle(x, t, band, t_from):
    """Time from t_from to the comparison from which |x| stays within band; None if the last
    comparison is outside it."""
    out = [i for i, xi in enumerate(x) if abs(xi) > band]
    if not out:
        return t[0] - t_from
    if out[-1] == len(x) - 1:
        return None
    return t[out[-1] + 1] - t_from


def _pct(model, tran):
    if model is None or tran is None:
        return math.inf
    return 100.0 * abs(model - tran) / max(abs(tran), 1e-12)


def compare(tran, model, case):
    """How far the model's response is from the transistor deck's, as a PLL designer judges a
    reference phase step and a wake.

    tran, model: (t, e), arrays of the comparisons: t in ns (each reference rising edge, at vdd/2),
      e = t_fb - t_ref in ps. Only pairs within half a reference period count; the two series are
      matched edge by edge (k = round((t - t_ref0) / T)).
    case: {"kind": "step", "t_step": ns, "step_ps": 50} or {"kind": "wake", "t_wake": ns}, and
      optionally "fref" (Hz, default 250e6) and "t_ref0" (ns, default 0.51: the timeline's first
      rising edge).

    step: x = e less its mean over the N_MEAN (16) comparisons before the step (reference edges
      before t_step, which the step does not move). The first comparison the step moves is the
      first at or after t_step: x there is about -step_ps in both.
      peak      the largest |x| after that first comparison;
      settling  the time from t_step to the comparison from which |x - x_final| stays within
                10% of the step (5 ps), x_final the mean of the last 16;
      trajectory the rms of x_model - x_tran over the comparisons from the step to the end, as % of
                the step.
    wake: x = e less its final value (the mean of the last 16 comparisons), comparisons after
      t_wake.
      peak      the largest |x|;
      settling  the time from t_wake to the comparison from which |x| stays within 10 ps (the
                wake_relock figure's definition; pass as t_wake the origin that figure uses, e.g.
                ring_en's rise, run()['wake_ns'] in the model: the same reference edge in both);
      trajectory the rms of x_model - x_tran over the comparisons after the wake, as % of the
                transistor's peak.
    peak_error_pct and settling_pct are |model - transistor| / transistor; a response that has not
    settled by its end gives an infinite settling_pct. model_error_pct is the worst of the three.
    Returns a dict of the three, model_error_pct, and the figures behind them (peak_ps_*,
    settling_ns_*, trajectory_rms_ps, overshoot_ps_* for the step: the largest x of the sign
    opposite to the step, for information, n_matched)."""
    kind = case["kind"]
    fref = case.get("fref", FREF)
    t0 = case.get("t_ref0", T_REF0_NS)
    A, B = _index(*tran, fref, t0), _index(*model, fref, t0)
    res = {"case": kind}
    if kind == "step":
        ts, step = case["t_step"], case.get("step_ps", STEP_PS)
        sides = {}
        for name, d in (("tran", A), ("model", B)):
            pre = [k for k in sorted(d) if d[k][0] < ts]
            post = [k for k in sorted(d) if d[k][0] >= ts]
            if len(pre) < N_MEAN or len(post) < N_MEAN + 2:
                raise ValueError(f"compare: {name} has {len(pre)} comparisons before the step and {len(post)} "
                                 f"after; needs {N_MEAN} and {N_MEAN + 2}")
            base = float(np.mean([d[k][1] for k in pre[-N_MEAN:]]))
            x = np.array([d[k][1] - base for k in post])
            t = np.array([d[k][0] for k in post])
            fin = float(np.mean(x[-N_MEAN:]))
            sgn = -1.0 if step > 0 else 1.0          # the reference late: e falls by the step
            sides[name] = {"k": post, "x": x, "peak": float(np.max(np.abs(x[1:]))),
                           "settle": _settle(x - fin, t, SETTLE_FRAC * abs(step), ts),
                           "over": float(max(0.0, np.max(-sgn * x[1:]))), "k1": post[0]}
            res[f"base_ps_{name}"] = base
        common = sorted(set(sides["tran"]["k"]) & set(sides["model"]["k"]))
        xt = dict(zip(sides["tran"]["k"], sides["tran"]["x"]))
        xm = dict(zip(sides["model"]["k"], sides["model"]["x"]))
        rms = float(np.sqrt(np.mean([(xm[k] - xt[k]) ** 2 for k in common])))
        res["trajectory_pct"] = 100.0 * rms / abs(step)
        res["overshoot_ps_tran"], res["overshoot_ps_model"] = sides["tran"]["over"], sides["model"]["over"]
        if sides["tran"]["k1"] != sides["model"]["k1"]:
            res["note"] = "the first moved comparison differs between the two"
    elif kind == "wake":
        tw = case["t_wake"]
        sides = {}
        for name, d in (("tran", A), ("model", B)):
            post = [k for k in sorted(d) if d[k][0] > tw]
            if len(post) < N_MEAN + 2:
                raise ValueError(f"compare: {name} has {len(post)} comparisons after the wake")
            e = np.array([d[k][1] for k in post])
            t = np.array([d[k][0] for k in post])
            fin = float(np.mean(e[-N_MEAN:]))
            x = e - fin
            sides[name] = {"k": post, "x": x, "peak": float(np.max(np.abs(x))),
                           "settle": _settle(x, t, WAKE_BAND_PS, tw)}
            res[f"final_ps_{name}"] = fin
        common = sorted(set(sides["tran"]["k"]) & set(sides["model"]["k"]))
        xt = dict(zip(sides["tran"]["k"], sides["tran"]["x"]))
        xm = dict(zip(sides["model"]["k"], sides["model"]["x"]))
        rms = float(np.sqrt(np.mean([(xm[k] - xt[k]) ** 2 for k in common])))
        res["trajectory_pct"] = 100.0 * rms / max(sides["tran"]["peak"], 1e-12)
    else:
        raise ValueError(f"compare: case kind {kind!r} is neither 'step' nor 'wake'")
    res["n_matched"] = len(common)
    res["trajectory_rms_ps"] = rms
    for name in ("tran", "model"):
        res[f"peak_ps_{name}"] = sides[name]["peak"]
        res[f"settling_ns_{name}"] = sides[name]["settle"]
    res["peak_error_pct"] = _pct(sides["model"]["peak"], sides["tran"]["peak"])
    res["settling_pct"] = _pct(sides["model"]["settle"], sides["tran"]["settle"])
    res["model_error_pct"] = max(res["peak_error_pct"], res["settling_pct"], res["trajectory_pct"])
    return res


# ---- the demo -----------------------------------------------------------------------------------
def _show(name, r, n=20):
    print(f"# {name}: first {n} comparisons after the wake at {r['wake_ns']} ns (t ns, e ps):")
    after = [(t, e) for t, e in zip(r["t"], r["e"]) if r["wake_ns"] is None or t > r["wake_ns"]]
    for t, e in after[:n]:
        print(f"#   {t:10.3f} {e:9.3f}")
    print(f"# {name}: lock flag rises at {r['lock_rise_ns']} ns; vctrl {r['vctrl_end']:.5f} V, C1 {r['vc1_end']:.5f} V "
          f"at the end; {r['assert_failures']} assertions fired{': ' + '; '.join(r['asserts']) if r['asserts'] else ''}; "
          f"{r['cpu_s']:.3f} s of CPU")


def _show_cmp(name, c):
    keys = ("peak_error_pct", "settling_pct", "trajectory_pct", "model_error_pct", "peak_ps_tran",
            "peak_ps_model", "settling_ns_tran", "settling_ns_model", "trajectory_rms_ps", "n_matched")
    print(f"# compare {name}: " + ", ".join(
        f"{k} {c[k]:.3f}" if isinstance(c[k], float) else f"{k} {c[k]}" for k in keys))


def v0_settled(sim, fitted, band, v_lock, e_static, t_wake=T_WAKE_NS, t_step=T_STEP_NS):
    """The .ic from which the N_MEAN comparisons before t_step come nearest the settled error
    e_static (ps, static_error of a locked run): the least of their largest |e - e_static|. A grid
    of V0_GRID within V0_SPAN of v_lock, then a golden-section search to V0_TOL about the best
    point. RESET's force_mid pulls C1 and C2 toward mid-rail before standby and the wake's first
    comparison (DR-4) kicks C1, so the best start is not v_lock. Returns (v0, that largest offset
    in ps, the run)."""
    def offset(v0):
        r = run(sim, fitted, band, v0, t_wake=t_wake, t_end=t_step, tag=f"ic_b{band}")
        pre = np.array([e for t, e in zip(r["t"], r["e"]) if t_wake < t < t_step][-N_MEAN:])
        if len(pre) < N_MEAN:
            fail(f"v0_settled: {len(pre)} comparisons between the wake and the step at {t_step:.2f} ns")
        return float(np.max(np.abs(pre - e_static)))

    # judge the error itself: a drift of zero also marks the wake's undershoot
    grid = v_lock + np.arange(-V0_SPAN, V0_SPAN + 0.5 * V0_GRID, V0_GRID)
    cost = [offset(v) for v in grid]
    i = int(np.argmin(cost))
    lo, hi = grid[max(i - 1, 0)], grid[min(i + 1, len(grid) - 1)]
    g = 0.5 * (math.sqrt(5.0) - 1.0)
    a, b = hi - g * (hi - lo), lo + g * (hi - lo)
    fa, fb = offset(a), offset(b)
    while hi - lo > V0_TOL:
        if fa < fb:
            hi, b, fb = b, a, fa
            a = hi - g * (hi - lo)
            fa = offset(a)
        else:
            lo, a, fa = a, b, fb
            b = lo + g * (hi - lo)
            fb = offset(b)
    v0 = a if fa < fb else b
    r = run(sim, fitted, band, v0, t_wake=t_wake, t_end=t_step, tag=f"ic_b{band}_{v0:.6f}")
    return v0, min(fa, fb), r


def static_error(r, n=4 * N_MEAN):
    """The settled static error (ps) of a locked run: the mean of its last n comparisons."""
    return float(np.mean(r["e"][-n:]))


def _pre_step(r, t_step=T_STEP_NS):
    """Mean and drift (ps a comparison) of e over the 16 comparisons before the step."""
    pre = [(t, e) for t, e in zip(r["t"], r["e"]) if t < t_step][-N_MEAN:]
    e = np.array([x[1] for x in pre])
    return float(np.mean(e)), float(np.polyfit(np.arange(len(e)), e, 1)[0])


def search_band(fref=FREF, out=None):
    """The demo's band at a corner where none is given: the logic's binary search at mid-rail,
    keeping the nearer of the bracketing pair (as bench/pll.py's search_band), each trial one
    point of bench/ring_sweep.sp."""
    out = out or spice.env("SIGNOFF_DIR")
    vdd = float(spice.env("SIGNOFF_VDD"))
    f = {}
    meas = lambda b: mb.sweep_ring(vdd, out, [(b, vdd / 2)], folder=f"ring_search_{b}")[0][(b, vdd / 2)] * 1e9
    lo, hi = 0, 31
    while hi - lo > 1:
        mid = (lo + hi) // 2
        f[mid] = meas(mid)
        lo, hi = (mid, hi) if f[mid] < N * fref else (lo, mid)
    for b in (lo, hi):
        if b not in f:
            f[b] = meas(b)
    band = min((lo, hi), key=lambda b: abs(f[b] - N * fref))
    print(f"# band search at mid-rail: " + ", ".join(f"{b}: {f[b] / 1e9:.4f} GHz" for b in sorted(f)) + f"; kept {band}")
    return band


def demo(band):
    t_start = time.time()
    if band is None:
        band = search_band()
    fitted = fit(band)
    sim = build(fitted)
    v_lock, rl = locked_vctrl(sim, fitted, band)
    print(f"# locked: band {band}, C1 {v_lock:.5f} V, vctrl {rl['vctrl_end']:.5f} V after {LOCK_RUN_NS:g} ns "
          f"(lock flag at {rl['lock_rise_ns']:.1f} ns from reset; {rl['cpu_s']:.2f} s of CPU)")
    print(f"start_fit_cpu_s = {fitted['cpu_s']:.1f}")
    print(f"start_fit_wall_s = {fitted['wall_s']:.1f}")
    print(f"v_locked = {v_lock:.5f}")
    droop = float(os.environ.get("START_DROOP_V", "0.005"))
    step = run(sim, fitted, band, v_lock, t_wake=T_WAKE_NS, t_step=T_STEP_NS)
    wake = run(sim, fitted, band, v_lock - droop, t_wake=T_WAKE_NS)
    print(f"model_run_cpu_s = {max(step['cpu_s'], wake['cpu_s']):.3f}")
    _show(f"step (v0 {v_lock:.5f} V, step {STEP_PS:g} ps at {T_STEP_NS:g} ns)", step)
    m, d = _pre_step(step)
    print(f"# step: at the wake vctrl {step['vctrl_wake']:.5f} V, C1 {step['vc1_wake']:.5f} V (RESET's force_mid); "
          f"the 16 comparisons before the step: mean {m:.2f} ps, drifting {d:+.3f} ps a comparison")
    post = [(t, e) for t, e in zip(step["t"], step["e"]) if t >= T_STEP_NS]
    print(f"# step: first 20 comparisons from the step (t ns, e ps):")
    for t, e in post[:20]:
        print(f"#   {t:10.3f} {e:9.3f}")
    _show(f"wake (v0 {v_lock - droop:.5f} V, the locked C1 less {droop * 1e3:g} mV)", wake)
    print(f"# wake: at the wake vctrl {wake['vctrl_wake']:.5f} V, C1 {wake['vc1_wake']:.5f} V")
    v0s, _, _ = v0_settled(sim, fitted, band, v_lock, static_error(rl))
    step_s = run(sim, fitted, band, v0s, t_wake=T_WAKE_NS, t_step=T_STEP_NS)
    m, d = _pre_step(step_s)
    print(f"# step from the .ic {v0s:.5f} V (C1 {step_s['vc1_wake']:.5f} V at the wake, locked {v_lock:.5f} V): "
          f"the 16 comparisons before the step: mean {m:.2f} ps, drifting {d:+.3f} ps a comparison")
    post = [(t, e) for t, e in zip(step_s["t"], step_s["e"]) if t >= T_STEP_NS]
    print(f"# step from {v0s:.5f} V: first 20 comparisons from the step (t ns, e ps):")
    for t, e in post[:20]:
        print(f"#   {t:10.3f} {e:9.3f}")
    print(f"v0_settled_step = {v0s:.5f}")
    # the lock flag after a wake: 128 cycles of settling and a window of 64 (rtl/README.md), past
    # the benches' 600 ns; the same starts run on to 1200 ns, where DR-5 (lock within 1 us of the
    # wake) is judged too
    for name, v0, ts in (("step", v_lock, T_STEP_NS), ("wake", v_lock - droop, 0.0), ("settled_step", v0s, T_STEP_NS)):
        r = run(sim, fitted, band, v0, t_wake=T_WAKE_NS, t_step=ts, t_end=1200.0, tag=f"{name}_1200")
        print(f"# {name}, run to 1200 ns: lock flag at {r['lock_rise_ns']} ns, {r['lock_rise_ns'] - r['wake_ns']:.1f} ns "
              f"after the wake; {r['assert_failures']} assertions fired")
        print(f"{name}_lock_rise_ns = {r['lock_rise_ns']:.1f}")
    c_step = {"kind": "step", "t_step": T_STEP_NS, "step_ps": STEP_PS}
    c_wake = {"kind": "wake", "t_wake": wake["wake_ns"]}
    wake0 = run(sim, fitted, band, v_lock, t_wake=T_WAKE_NS)
    _show(f"wake from the locked C1 {v_lock:.5f} V (no droop)", wake0)
    w = lambda v0, **k: run(sim, fitted, band, v0, t_wake=T_WAKE_NS, **k)
    cases = [
        ("step against itself", "step", step, step),
        ("step, t_step + 1 ps (200.000 and 200.001 ns: the same edges moved)", "step", step,
         w(v_lock, t_step=T_STEP_NS + 0.001)),
        ("step, t_step 200.5095 and 200.5105 ns (1 ps across the edge at 200.51 ns: one cycle later)", "step",
         w(v_lock, t_step=200.5095), w(v_lock, t_step=200.5105)),
        ("step of 51 ps against 50", "step", step, w(v_lock, t_step=T_STEP_NS, step_ps=51.0)),
        ("step of 25 ps against 50", "step", step, w(v_lock, t_step=T_STEP_NS, step_ps=25.0)),
        ("step from C1 5 mV below", "step", step, w(v_lock - 0.005, t_step=T_STEP_NS)),
        ("step from the settled .ic against the locked .ic", "step", step, step_s),
        ("settled step of 51 ps against 50", "step", step_s, w(v0s, t_step=T_STEP_NS, step_ps=51.0)),
        ("wake against itself", "wake", wake, wake),
        ("wake, t_wake + 1 ps", "wake", wake, run(sim, fitted, band, v_lock - droop, t_wake=T_WAKE_NS + 0.001)),
        ("wake from 1 mV more droop", "wake", wake, w(v_lock - droop - 0.001)),
        ("wake from 10 mV more droop", "wake", wake, w(v_lock - droop - 0.010)),
        ("wake from the locked C1 (no droop) against itself", "wake", wake0, wake0),
        ("wake from the locked C1, and from 1 mV below it", "wake", wake0, w(v_lock - 0.001)),
        ("wake from the locked C1, the logic's outputs 10 ps later (tcq 30 ps)", "wake", wake0,
         w(v_lock, tcq_ps=30.0)),
        ("settled step, the logic's outputs 10 ps later (tcq 30 ps)", "step", step_s,
         w(v0s, t_step=T_STEP_NS, tcq_ps=30.0)),
    ]
    for name, kind, ref, r in cases:
        c = compare((ref["t"], ref["e"]), (r["t"], r["e"]), c_step if kind == "step" else c_wake)
        _show_cmp(name, c)
    print(f"wall_s = {time.time() - t_start:.0f}")
    print(f"cpu_s = {cpu_s():.0f}")


if __name__ == "__main__":
    if len(sys.argv) >= 2 and sys.argv[1] == "demo":
        arg = sys.argv[2] if len(sys.argv) > 2 else os.environ.get("START_BAND", "7")
        demo(None if arg == "search" else int(arg))
    else:
        sys.exit(__doc__)

"""Model bench: the blocks measured at this corner, the real-number models fitted to them, and the
loop run as RTL and models in Verilator (the architecture, "Benches and models": model).

    python3 bench/pll.py model     (run by signoff at every corner, and at -40, 25 and 125 C)

1. Measure, at this corner and temperature (ngspice, $SIGNOFF_HEADER and $SIGNOFF_NETLIST):
   - the ring: every band at vctrl = 0.20 V, vdd/2 and vdd - 0.20 V, in one stepped transient of
     bench/ring_sweep.sp (bench/ring.py's sweep, as the ring bench's: one period a point from the
     first edge of any lane phase 200 ps after each step, 500 ps after the start and after bands
     7, 15 and 23);
   - the ring again at the far temperature (125 C when the run's is -40 or 25 C, -40 C when it is
     125 C), with a .temp card after the header's, at the bands the search can keep at 220, 250
     and 280 MHz (the pair at mid-rail around 16 fref in the near table) and band 16;
   - bench/model/blocks_dc.sp: Iup, Idn and Iup - Idn with both on (the pump), the net current
     into vctrl in standby (pump tristated, vmid off, the V-to-I's input, the OTA on), and vmid's
     source, each at the same three control voltages;
   - bench/model/blocks_tran.sp: the detector's reset pulse, and the divider's delay;
   - bench/model/pdwide_tran.sp: the window flop's threshold, from two ladders of up pulses
     (coarse, then fine across its bracket);
   - bench/model/vtoi_start.sp: the V-to-I from power-up, its filtered gate lines at the rails,
     with fast high (design review RV-18): the vctrl share's part of the side current, and the
     time each side comes within 1% (vtoi_start_us).
2. Fit: the parameters go to model_fit.svh, ring_table.svh and ring_table_far.svh in
   $SIGNOFF_DIR/fit (generated, and saying so), each printed as `# fit: name = value  (from ...)`;
   R1, C1, C2 are ip/lpf.sp's with the corner's rscale and cscale.
3. Run bench/model/tb.sv (the RTL and the fitted models, Verilator) at 220, 250 and 280 MHz:
   cold lock from power-up with the band search (vtoi_at_search_pct: the side current when the
   search starts), the static error while locked, 100 us of standby and a wake, and a holdover
   with the reference stopped (holdover_droop_model_mv, the lost-reference flop of RV-17); model/checks.sv's assertions count in every run.
   The band kept over temperature (the second review of the plan, case 1): a cold lock on the
   near table, 10 us of standby in which the ring moves to the far table, and a wake that must
   lock on the kept band (temp_keep_margin_mv, the least margin of vctrl to the window).
4. The loop's gain with the fitted Kvco, Icp and R1 C1 C2: crossover and closed-loop bandwidth
   at 250 MHz (the band the model's search kept, at its locked vctrl), and the least phase
   margin over every band wherever it holds a target of 16 x 220 to 280 MHz inside the window.
5. Jitter: model/jitter.py with the fitted Icp, the Kvco of the band at 4.000 GHz at 250 MHz
   and R1 C1 C2; its figures are passed through.
Prints figures as `name = number`; a figure that cannot be made is not printed, and the bench then
exits 1 (after printing what it could).
"""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import spice  # noqa: E402
import ring  # noqa: E402
import gen_ring_table  # noqa: E402

N = 16
FREFS = (220e6, 250e6, 280e6)
WIN_MARGIN = 0.20             # the control window: 0.20 V to vdd - 0.20 V
RING_PERIODS = ring.RING_PERIODS   # periods a ring point: the ring bench's own
# the ring's wait after a step and its floor are the ring bench's (bench/ring.py: settle_after,
# f_floor_units); after 15 to 16 its periods ran 0.22 % slow from 240 ps and 0.02 % from 460 ps
# (tt, 25 C), after 23 to 24 0.04 % slow from 160 ps and 0.003 % from 390 ps (ss, 125 C)
EN_50 = 110e-12               # bench/ring_sweep.sp: en's 50 % point
WIDE_PERIOD = 0.6e-9          # bench/model/pdwide_tran.sp: a cycle of the ladder, past the widest
                              # pulse (up to 370 ps) and pd_wide's settling
WIDE_COARSE = (80e-12, 20e-12, 13)   # fb's delay behind ref: first, step a cycle, cycles (up 110
                                     # to 350 ps wide at tt, around the design deck's 158 to 243 ps)
WIDE_FINE = 2e-12             # the fine ladder's step across the coarse bracket
JITTER_TIMEOUT = 600          # s: model/jitter.py's budget is 4 minutes of one core


def corner_temp(name):
    """The corner's own temperature in the locked limits (signoff/bosring.limits.toml)."""
    import tomllib
    with open(os.path.join(ROOT, "signoff", "bosring.limits.toml"), "rb") as f:
        for c in tomllib.load(f).get("corner", []):
            if c.get("name") == name:
                return float(c["temp"])
    fail(f"corner {name} not in signoff/bosring.limits.toml")


def fail(msg):
    print(f"model bench: {msg}", file=sys.stderr)
    sys.exit(1)


def figure(name, value, fmt="{:.4f}"):
    print(f"{name} = {fmt.format(value)}")


def fit(name, value, source, unit=""):
    print(f"# fit: {name} = {value:.6g}{(' ' + unit) if unit else ''}  (from {source})")
    return value


def corner_param(name, header):
    """A corner parameter: $SIGNOFF_<NAME>, else the header's .param line."""
    v = os.environ.get(f"SIGNOFF_{name.upper()}")
    if v is not None:
        return float(v)
    m = re.search(rf"^\.param\s+{name}\s*=\s*([-\d.eE+]+)", open(header).read(), re.M | re.I)
    if not m:
        fail(f"corner parameter {name} not set")
    return float(m.group(1))


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(s):
    m = re.fullmatch(r"([-+\d.eE]+)(meg|[fpnumkg])?", s.strip().lower())
    if not m:
        raise ValueError(s)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def lpf_values(rscale, cscale):
    """R1, C1, C2 of ip/lpf.sp with the corner's scales: `R1 a b {4.9k*rscale}`."""
    vals = {}
    for line in open(os.path.join(ROOT, "ip", "lpf.sp")):
        m = re.match(r"^(R1|C1|C2)\s+\S+\s+\S+\s+\{\s*([\d.eE+-]+[a-zA-Z]*)\s*\*\s*(rscale|cscale)\s*\}",
                     line, re.I)
        if m:
            vals[m.group(1).upper()] = spice_number(m.group(2)) * (rscale if m.group(3).lower() == "rscale" else cscale)
    if sorted(vals) != ["C1", "C2", "R1"]:
        fail(f"ip/lpf.sp: R1, C1, C2 not found as {{value*rscale}} / {{value*cscale}} ({vals})")
    return vals["R1"], vals["C1"], vals["C2"]


def par3(x, y, v):
    """Lagrange's parabola through (x[k], y[k]) at v (the models' own interpolation)."""
    x0, x1, x2 = x
    y0, y1, y2 = y
    return (y0 * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1)))


def dpar3(x, y, v):
    x0, x1, x2 = x
    y0, y1, y2 = y
    return (y0 * (2 * v - x1 - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (2 * v - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * v - x0 - x1) / ((x2 - x0) * (x2 - x1)))


# ---- 1. measurements -------------------------------------------------------------------------
def ring_points(vdd):
    """The fit's three control voltages: the control window's ends and mid-rail."""
    return [WIN_MARGIN, vdd / 2, vdd - WIN_MARGIN]


def sweep_ring(vdd, out, order, folder="ring", temp=None, settle=ring.settle_after):
    """The ring at the points [(band, vctrl), ...] in one stepped transient of
    bench/ring_sweep.sp, at temp (C) if given, else the header's; returns ({(band, vctrl): f in
    GHz}, FIRST): FIRST is the ring's start, en rising to aux0's first rising edge (the divider's
    first clock edge), in periods of the first point's ring."""
    t0 = time.time()
    # the ring's start: en rises at 110 ps (bench/ring_sweep.sp's Ven, 50 %) from the ring's stop
    # state; aux0's first rising edge is the divider's first clock edge
    lines = [] if temp is None else [f".temp {temp:g}"]
    where = "" if temp is None else f" at {temp:g} C"
    f, tstop, ex = ring.sweep(order, os.path.join(out, "runs", folder), f"model bench: ring sweep{where}",
                              lines=lines, n_periods=RING_PERIODS, settle=settle, floor=ring.f_floor_units, any_phase=True,
                              extra_meas=[("aux0_first", ".meas tran aux0_first when v(aux0)={vdd/2} rise=1")])
    print(f"# ring{where}: {len(order)} points in one transient of {tstop * 1e9:.1f} ns, {RING_PERIODS} period a point "
          f"from the first edge of any lane {ring.SETTLE * 1e12:.0f} ps after each step "
          f"({ring.SETTLE_CARRY * 1e12:.0f} ps after the start, after a carry"
          f"{'' if settle is ring.settle_after else ' and after a jump of bands'}), "
          f"{time.time() - t0:.0f} s")
    first = (ex["aux0_first"] - EN_50) * f[order[0]] * 1e9
    if not 0 < first < 3:
        fail(f"ring start: aux0 first rises {ex['aux0_first']:g} s, {first:.2f} periods after en")
    return f, first


def measure_ring(vdd, out, temp=None, bands=range(32)):
    """The ring at the three points of each band in bands. A band not measured (the far table
    only) is filled from its measured neighbours by their step ratio at each point; the model
    never runs it (a temp_keep run that keeps such a band fails)."""
    pts = ring_points(vdd)
    bands = sorted(bands)
    order = [(b, vc) for i, b in enumerate(bands) for vc in (pts if i % 2 == 0 else pts[::-1])]
    if temp is None:
        f, first = sweep_ring(vdd, out, order)
        csv = os.path.join(out, "fit", "ring_fit.csv")
    else:
        f, first = sweep_ring(vdd, out, order, folder="ring_far", temp=temp, settle=ring.settle_jump)
        csv = os.path.join(out, "fit", "ring_fit_far.csv")
    rows = fill_bands({b: [f[(b, v)] for v in pts] for b in bands})
    with open(csv, "w") as fh:
        fh.write("band,vctrl,f_ghz\n")
        for b in range(32):
            for k, v in enumerate(pts):
                fh.write(f"{b},{v:.4f},{rows[b][k]:.6f}\n")
    table = np.array([[x * 1e9 for x in rows[b]] for b in range(32)])
    return pts, table, csv, first


def fill_bands(rows):
    """All 32 bands from the measured ones, {band: [f at each point]}: a band between two measured
    bands by their geometric step, one outside them by the nearest measured pair's step."""
    meas = sorted(rows)
    if len(meas) == 32:
        return rows
    if len(meas) < 2:
        fail(f"ring: {len(meas)} band measured, two are needed to fill the table")
    full = {}
    for b in range(32):
        if b in rows:
            full[b] = rows[b]
            continue
        below = [m for m in meas if m < b]
        above = [m for m in meas if m > b]
        lo, hi = (below[-1], above[0]) if below and above else ((meas[0], meas[1]) if not below else (meas[-2], meas[-1]))
        full[b] = [rows[lo][k] * (rows[hi][k] / rows[lo][k]) ** ((b - lo) / (hi - lo)) for k in range(3)]
    return full


def far_bands(table):
    """The bands the search can keep at 220, 250 and 280 MHz, the pair whose frequencies at
    mid-rail bracket N fref in the near table, and band 16, which the model's table check reads."""
    mid = table[:, 1]
    keep = {16}
    for fref in FREFS:
        below = [b for b in range(32) if mid[b] <= N * fref]
        above = [b for b in range(32) if mid[b] > N * fref]
        if below:
            keep.add(max(below, key=lambda b: mid[b]))
        if above:
            keep.add(min(above, key=lambda b: mid[b]))
    return sorted(keep)


def run_dc(out):
    """bench/model/blocks_dc.sp: the dc_point lines, with the operating-point retries of
    bench/spice.py (the sweep's first point is an operating point)."""
    folder = os.path.join(out, "runs", "blocks_dc")
    os.makedirs(folder, exist_ok=True)
    for k, extra in enumerate(spice.OP_STARTS):
        with open(os.path.join(folder, "deck.sp"), "w") as fh:
            fh.write(f"model bench: pump, leakage and vmid, DC\n.include {spice.env('SIGNOFF_HEADER')}\n"
                     f".include {spice.env('SIGNOFF_NETLIST')}\n")
            if extra:
                fh.write(extra + "\n")
            fh.write(f".include {ROOT}/bench/model/blocks_dc.sp\n")
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        log = r.stdout + r.stderr
        open(os.path.join(folder, f"run{k}.log"), "w").write(log)
        rows = re.findall(r"^dc_point (\d+) vc = (\S+) iup = (\S+) idn = (\S+) inet = (\S+) "
                          r"ileak = (\S+) ivmid = (\S+)", log, re.M)
        if r.returncode == 0 and len(rows) == 3:
            try:
                vals = np.array([[float(x) for x in row[1:]] for row in rows])
            except ValueError:
                continue
            if np.all(np.isfinite(vals)):
                return vals
    fail(f"blocks_dc: no complete DC sweep in {len(spice.OP_STARTS)} starts (see {folder}/run*.log)")


def run_tran(out):
    try:
        log, _ = spice.run(os.path.join(out, "runs", "blocks_tran"), "model bench: detector and divider",
                           "", ["bench/model/blocks_tran.sp"], 5.5e-9)
        upr, upf, dnr, dnf, drst, ck16, fb1, encp = spice.measures(log, ["upr", "upf", "dnr", "dnf", "drst",
                                                                         "ck16", "fb1", "encp"])
    except spice.SimError as e:
        fail(str(e))
    if encp < float(spice.env("SIGNOFF_VDD")) / 2:
        fail(f"detector group: the lost-reference flop opened the pump (en_cp down to {encp:.3f} V)")
    t_rst = min(upf, dnf) - max(upr, dnr)
    t_div = fb1 - ck16
    if not (0 < t_rst < 200e-12):
        fail(f"detector reset pulse {t_rst * 1e12:.1f} ps is not a pulse")
    if not (0 < t_div < 250e-12):
        fail(f"divider delay {t_div * 1e12:.1f} ps: fb's first edge is not edge 16's (ck16 {ck16:g}, fb1 {fb1:g})")
    return t_rst, t_div, upr - dnr


def ladder_states(t, up, pd_wide, vdd, t_first, period, cycles):
    """The window flop's ladder (bench/model/pdwide_tran.sp): for each of cycles periods from
    t_first, up's width at vdd/2 and pd_wide read at the cycle's end (0 or 1). A cycle without
    exactly one pulse of up, or a pd_wide between a third and two thirds of vdd, raises ValueError."""
    t, up, pd_wide = (np.asarray(x, dtype=float) for x in (t, up, pd_wide))
    if t.ndim != 1 or len(t) < 2 or up.shape != t.shape or pd_wide.shape != t.shape:
        raise ValueError("waveforms of unequal or no length")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(pd_wide)) and np.all(np.diff(t) > 0)):
        raise ValueError("waveform not finite or time not rising")
    s = up - vdd / 2

    def cross(rising):
        i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
        return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
    rise, fall = cross(True), cross(False)
    widths, states = [], []
    for k in range(cycles):
        start = t_first + k * period - 0.25 * period
        end = start + period
        if end > t[-1]:
            raise ValueError(f"cycle {k} runs past the waveform's end")
        r = rise[(rise >= start) & (rise < end)]
        f = fall[(fall >= start) & (fall < end)]
        if len(r) != 1 or len(f) != 1 or f[0] <= r[0]:
            raise ValueError(f"cycle {k}: {len(r)} rising and {len(f)} falling edges of up")
        v = np.interp(end - 0.02 * period, t, pd_wide) / vdd
        if 1 / 3 <= v <= 2 / 3:
            raise ValueError(f"cycle {k}: pd_wide at {v:.2f} of vdd")
        widths.append(f[0] - r[0])
        states.append(int(v > 2 / 3))
    return np.array(widths), np.array(states)


def ladder_threshold(widths, states):
    """The widest pulse read as narrow and the narrowest read as wide, from a ladder of rising
    widths that ends pd_wide = 0 before pd_wide = 1. Raises ValueError otherwise."""
    widths, states = np.asarray(widths, dtype=float), np.asarray(states)
    if len(widths) < 2 or widths.shape != states.shape:
        raise ValueError("no ladder")
    if np.any(np.diff(widths) <= 0):
        raise ValueError("the ladder's widths do not rise")
    if not np.all(np.isin(states, (0, 1))):
        raise ValueError("pd_wide neither 0 nor 1")
    k = int(np.argmax(states == 1)) if np.any(states == 1) else len(states)
    if k == 0 or k == len(states):
        raise ValueError(f"the threshold is outside the ladder ({widths[0] * 1e12:.1f} to "
                         f"{widths[-1] * 1e12:.1f} ps, pd_wide {'always' if k == 0 else 'never'} set)")
    if np.any(states[k:] != 1):
        raise ValueError("pd_wide fell again on a wider pulse")
    return widths[k - 1], widths[k]


def run_window(out, vdd):
    """pdwide's threshold at this corner: a coarse ladder of up pulses, then a fine one across
    its bracket (bench/model/pdwide_tran.sp). Returns (threshold, narrow, wide, cycles), the
    threshold the midpoint of the fine ladder's widest narrow and narrowest wide pulse."""
    def ladder(name, d0, dstep, cycles):
        tstop = 1e-9 + (cycles + 0.5) * WIDE_PERIOD
        folder = os.path.join(out, "runs", name)
        try:
            spice.run(folder, f"model bench: window flop, {name}",
                      f"tw={WIDE_PERIOD:.6e} d0={d0:.6e} dstep={dstep:.6e} tstop={tstop:.6e}",
                      ["bench/model/pdwide_tran.sp"], tstop)
            d = np.loadtxt(os.path.join(folder, "pdwide_tran.dat"), skiprows=1)
            widths, states = ladder_states(d[:, 0], d[:, 1], d[:, 2], vdd, 1e-9, WIDE_PERIOD, cycles)
            narrow, wide = ladder_threshold(widths, states)
        except (spice.SimError, OSError, ValueError, IndexError) as e:
            fail(f"window flop, {name}: {e}")
        if np.min(d[d[:, 0] > 1e-9 + WIDE_PERIOD, 3]) < vdd / 2:
            fail(f"window flop, {name}: the lost-reference flop opened the pump")
        return narrow, wide, int(np.argmax(states == 1))

    d0, dstep, n = WIDE_COARSE
    _, _, k = ladder("pdwide_coarse", d0, dstep, n)

    # start the fine ladder a step below the coarse bracket and end it a step above, so that
    # a threshold on one of its ends still falls inside
    first = d0 + (k - 1) * dstep - WIDE_FINE
    n_fine = int(round(dstep / WIDE_FINE)) + 3
    narrow, wide, _ = ladder("pdwide_fine", first, WIDE_FINE, n_fine)
    return 0.5 * (narrow + wide), narrow, wide, n + n_fine


def run_vtoi_start(out, rscale, cscale):
    """bench/model/vtoi_start.sp: the V-to-I from power-up (design review RV-18). Returns, for
    each side, the vctrl share (its current at t = 0 over settled, the fixed unit still off) and
    t_1% (s: from t = 0, fast high from power-up, the time from which it stays within 1% of
    settled), the error at the deck's end (%), and T_SLOW = Rf1 Cf1 of ip/vtoi.sp at this corner."""
    folder = os.path.join(out, "runs", "vtoi_start")
    try:
        spice.run(folder, "model bench: the V-to-I from power-up", "", ["bench/model/vtoi_start.sp"], 2.2e-6)
        d = np.loadtxt(os.path.join(folder, "vtoi_start.dat"), skiprows=1)
    except (spice.SimError, OSError, ValueError) as e:
        fail(f"vtoi_start: {e}")
    t = d[:, 0]
    res = {}
    for side, e in (("n", d[:, 1]), ("p", d[:, 2])):
        if not np.all(np.isfinite(e)):
            fail(f"vtoi_start: side {side} has no finite current")
        outside = np.nonzero(np.abs(e) > 1.0)[0]
        if len(outside) and outside[-1] + 1 >= len(t):
            fail(f"vtoi_start: side {side} not within 1% at the deck's end ({e[-1]:.2f}%)")
        t1 = t[outside[-1] + 1] if len(outside) else 0.0
        res[side] = {"share": 1.0 + e[0] / 100.0, "t1": t1, "end_pct": e[-1]}
    text = open(os.path.join(ROOT, "ip", "vtoi.sp")).read()
    taus = []
    for k in (1, 2):                          # the two gate filters; the slower one is kept
        rf = re.search(rf"^Rf{k}\s+\S+\s+\S+\s+\{{([\d.]+)(meg|k)\*rscale\}}", text, re.M)
        cf = re.search(rf"^Cf{k}\s+\S+\s+\S+\s+\{{([\d.]+)p\*cscale\}}", text, re.M)
        if not rf or not cf:
            fail(f"vtoi_start: Rf{k} or Cf{k} not found in ip/vtoi.sp")
        r = float(rf.group(1)) * (1e6 if rf.group(2) == "meg" else 1e3) * rscale
        taus.append(r * float(cf.group(1)) * 1e-12 * cscale)
    res["t_slow"] = max(taus)
    return res


# ---- 2. the fit ------------------------------------------------------------------------------
def measure_blocks(out, pts):
    """The pump, leakage and vmid at DC (bench/model/blocks_dc.sp) at the ring's three points,
    the detector's reset pulse and the divider's delay (bench/model/blocks_tran.sp), and the
    window flop's threshold (bench/model/pdwide_tran.sp)."""
    t0 = time.time()
    dc = run_dc(out)
    vc = dc[:, 0]
    if np.max(np.abs(vc - np.array(pts))) > 1e-6:
        fail(f"blocks_dc: points {vc} are not the ring's {pts}")
    t_rst, t_div, skew = run_tran(out)
    print(f"# blocks: DC and transient decks, {time.time() - t0:.0f} s")
    t0 = time.time()
    t_wide, narrow, wide, cycles = run_window(out, float(spice.env("SIGNOFF_VDD")))
    print(f"# window flop: up pulses of {narrow * 1e12:.1f} ps leave pd_wide at 0, {wide * 1e12:.1f} ps set it "
          f"({cycles} cycles in two ladders, {time.time() - t0:.0f} s)")
    return {"vc": vc, "iup": dc[:, 1], "idn": dc[:, 2], "inet": dc[:, 3], "ileak": dc[:, 4],
            "ivmid": dc[:, 5], "t_rst": t_rst, "t_div": t_div, "skew": skew, "t_wide": t_wide}


def fit_blocks(fitdir, blk, pts, first, first_where, corner, temp, vdd, rscale, cscale,
               by="bench/model/run.py (the model bench)", tb="bench/model/tb.sv", vstart=None):
    """The block models' parameters from measure_blocks() and the ring's start (FIRST, in
    periods of the ring named by first_where), each printed as `# fit: ...`, written to
    fitdir/model_fit.svh (generated by `by`, included by `tb`); returns them as a dict (A, V,
    Ohm, F, s)."""
    vc, iup, idn, inet, ileak, ivmid = (blk[k] for k in ("vc", "iup", "idn", "inet", "ileak", "ivmid"))
    t_rst, t_div, skew = blk["t_rst"], blk["t_div"], blk["skew"]
    src_a, src_b, src_e = ("bench/model/blocks_dc.sp group A: up alone", "bench/model/blocks_dc.sp group B: dn alone",
                           "bench/model/blocks_dc.sp group E: both on, vdum from the OTA")
    for k, v in enumerate(pts):
        fit(f"iup_{k}", iup[k], f"{src_a}, vctrl {v:.4f} V", "A")
        fit(f"idn_{k}", idn[k], f"{src_b}, vctrl {v:.4f} V", "A")
        fit(f"inet_{k}", inet[k], f"{src_e}, vctrl {v:.4f} V", "A")
        fit(f"ileak_{k}", -ileak[k], f"bench/model/blocks_dc.sp group L: standby, off vctrl, vctrl {v:.4f} V, {temp} C", "A")
    # vmid: i = (V_TH - v) / RS, least squares over the three points
    slope, icpt = np.polyfit(vc, ivmid, 1)
    if slope >= 0:
        fail(f"vmid: current into vctrl rises with vctrl ({slope:g} S): not a source")
    rs = fit("vmid_rs", -1 / slope, "bench/model/blocks_dc.sp group M: force = 1, slope of i(vctrl)", "Ohm")
    vth = fit("vmid_vth", icpt * rs, "bench/model/blocks_dc.sp group M: i(vctrl) = 0", "V")
    fit("ring_first", first, f"bench/ring_sweep.sp: en rising to aux0's first rising edge, {first_where}, "
        f"in its periods", "periods")
    fit("t_rst", t_rst, "bench/model/blocks_tran.sp group P: up and dn both high at zero phase", "s")
    fit("t_div", t_div, "bench/model/blocks_tran.sp group D: aux0's 16th rising edge to the first rising fb", "s")
    fit("t_skew", skew, "bench/model/blocks_tran.sp group P: up's rise after dn's at zero phase", "s")
    fit("t_wide", blk["t_wide"], "bench/model/pdwide_tran.sp: up's width at vdd/2 between the widest pulse "
        "that leaves pd_wide at 0 and the narrowest that sets it", "s")
    r1, c1, c2 = lpf_values(rscale, cscale)
    fit("r1", r1, f"ip/lpf.sp x rscale {rscale}", "Ohm")
    fit("c1", c1, f"ip/lpf.sp x cscale {cscale}", "F")
    fit("c2", c2, f"ip/lpf.sp x cscale {cscale}", "F")
    icp_mid = 0.5 * (iup[1] + idn[1])
    print(f"# pump: Icp {icp_mid * 1e6:.2f} uA at mid-rail; (Iup - Idn) / Icp with both on "
          f"{100 * inet[0] / icp_mid:.2f}, {100 * inet[1] / icp_mid:.2f}, {100 * inet[2] / icp_mid:.2f} % "
          f"at the three points; x T_RST: {inet[0] / icp_mid * t_rst * 1e12:.2f}, "
          f"{inet[1] / icp_mid * t_rst * 1e12:.2f}, {inet[2] / icp_mid * t_rst * 1e12:.2f} ps")
    with open(os.path.join(fitdir, "model_fit.svh"), "w") as fh:
        fh.write(f"// model_fit.svh: GENERATED by {by}; do not edit.\n")
        fh.write(f"// Fitted at {corner}, {temp} C, vdd {vdd} V from the block measurements of this run.\n")
        fh.write(f"// Included by {tb}, which passes each value to its model's parameter.\n")
        def sv(name, x, why):
            fh.write(f"localparam real FIT_{name} = {float(x)!r};  // {why}\n")
        sv("VDD", vdd, "V, the corner's supply")
        for k in range(3):
            sv(f"V{k}", pts[k], "V, fit point: the control window's ends and mid-rail")
        for name, arr, why in (("IUP", iup, "A, Iup alone (group A)"), ("IDN", idn, "A, Idn alone (group B)"),
                               ("INET", inet, "A, Iup - Idn, both on (group E)"),
                               ("ILK", -ileak, f"A off vctrl in standby at {temp} C (group L)")):
            for k in range(3):
                sv(f"{name}{k}", arr[k], f"{why} at V{k}")
        sv("T_RST", t_rst, "s, detector reset pulse (blocks_tran.sp group P)")
        sv("T_SKEW", skew, "s, up's rise after dn's at zero phase (blocks_tran.sp group P)")
        sv("T_WIDE", blk["t_wide"], "s, the window flop's threshold from pd_wide = 0 (pdwide_tran.sp)")
        sv("T_DIV", t_div, "s, divider delay from aux0 (blocks_tran.sp group D)")
        sv("FIRST", first, "periods, en rising to aux0's first rising edge (bench/ring_sweep.sp)")
        sv("RS", rs, "Ohm, vmid's source resistance (group M)")
        sv("VTH", vth, "V, vmid's source voltage (group M)")
        sv("R1", r1, "Ohm, ip/lpf.sp x rscale")
        sv("C1", c1, "F, ip/lpf.sp x cscale")
        sv("C2", c2, "F, ip/lpf.sp x cscale")
        if vstart is not None:
            # the slower side sets the start; F_FIX from the side whose vctrl share is the smaller
            t1 = max(vstart["n"]["t1"], vstart["p"]["t1"])
            sv("T_FAST", max(t1, 1e-9) / np.log(100.0), "s, V-to-I start with fast = 1: the slower side's t_1% / ln 100 (bench/model/vtoi_start.sp)")
            sv("T_SLOW", vstart["t_slow"], "s, the slower of Rf1 Cf1 and Rf2 Cf2 of ip/vtoi.sp at this corner")
            sv("F_FIX", 1.0 - min(vstart["n"]["share"], vstart["p"]["share"]), "the fixed unit's share of the side current, band 16, mid-rail (vtoi_start.sp before fast)")
            sv("A_RING", 1.0, "d ln f / d ln I of the ring: 1 (the ring's own header gives 0.75 to 1.1 by band)")
    return {"iup": iup, "idn": idn, "inet": inet, "ilk": -ileak, "rs": rs, "vth": vth, "first": first,
            "t_rst": t_rst, "t_div": t_div, "t_skew": skew, "t_wide": blk["t_wide"], "r1": r1, "c1": c1, "c2": c2}


# ---- 4. the loop's gain ----------------------------------------------------------------------
def loop_gain(f, icp, kvco, r1, c1, c2):
    """The architecture's L(s) = Icp Z(s) Kvco / (N s) at s = j 2 pi f, exact:
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))).
    Kvco in Hz/V: the detector's Icp / (2 pi) A/rad and the ring's 2 pi Kvco rad/s/V, so that
    fc ~ Icp R1 Kvco / (2 pi N)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return icp * z * kvco / (N * s)


def crossover(icp, kvco, r1, c1, c2):
    """Unity-gain frequency (|L| falls through 1 once) and the phase margin there."""
    lo, hi = 1e3, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(loop_gain(mid, icp, kvco, r1, c1, c2)) > 1:
            lo = mid
        else:
            hi = mid
    fc = math.sqrt(lo * hi)
    pm = 180 + math.degrees(np.angle(loop_gain(fc, icp, kvco, r1, c1, c2)))
    return fc, pm


def closed_loop_bw(icp, kvco, r1, c1, c2):
    """-3 dB frequency of H = L / (1 + L), reference phase to divided phase (H(0) = 1)."""
    fs = np.logspace(4, 10, 6001)
    L = loop_gain(fs, icp, kvco, r1, c1, c2)
    h = np.abs(L / (1 + L))
    above = np.nonzero(h >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(fs) - 1:
        return None
    k = above[-1]
    lo, hi = fs[k], fs[k + 1]
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        Lm = loop_gain(mid, icp, kvco, r1, c1, c2)
        if abs(Lm / (1 + Lm)) >= 1 / math.sqrt(2):
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


# ---- 3. the Verilator runs -------------------------------------------------------------------
def build(out, fitdir, tb=os.path.join(HERE, "tb.sv"), top="tb", extra=(), obj="obj"):
    """Verilator build of the testbench tb (module top) with the RTL, the models and the files
    extra, model_fit.svh and ring_table.svh taken from fitdir first; returns the binary.
    One C++ file for the model (--output-split 0): split files each need the precompiled header
    built twice and included, 38 s of one core where one file takes 22 (tt, loaded machine); the
    compiler's optimisation stays Verilator's -Os."""
    obj = os.path.join(out, obj)
    cmd = (["verilator", "--binary", "--timing", "--timescale", "1ns/1fs", "-Wno-fatal", "-Wno-lint",
            "-Wno-style", "--output-split", "0", "--top-module", top, f"-I{fitdir}", f"-I{ROOT}/model"]
           + sorted(os.path.join(ROOT, "rtl", x) for x in os.listdir(os.path.join(ROOT, "rtl")) if x.endswith(".sv"))
           + sorted(os.path.join(ROOT, "model", x) for x in os.listdir(os.path.join(ROOT, "model")) if x.endswith(".sv"))
           + list(extra) + [tb, "-Mdir", obj, "--build-jobs", "1", "-o", "sim"])
    r = subprocess.run(cmd, capture_output=True, text=True)
    log = os.path.join(out, f"build_{top}.log" if top != "tb" else "build.log")
    open(log, "w").write(r.stdout + r.stderr)
    sim = os.path.join(obj, "sim")
    if r.returncode != 0 or not os.access(sim, os.X_OK):
        fail(f"the model loop did not build (see {log})")
    return sim


def run_model(sim, out, fref, scene="full", reset_cycles=10):
    r = subprocess.run([sim, "+verilator+seed+1", "+verilator+rand+reset+2", f"+fref={fref:.6e}",
                        f"+scene={scene}", f"+reset_cycles={reset_cycles}"],
                       capture_output=True, text=True, cwd=out, timeout=600)
    log = r.stdout + r.stderr
    tag = "" if scene == "full" else f"_{scene}_{reset_cycles}"
    open(os.path.join(out, f"model_{fref / 1e6:.0f}{tag}.log"), "w").write(log)
    vals = {}
    for line in log.splitlines():
        m = re.match(r"^([A-Z_]+) (.*)$", line)
        if m and m.group(1) not in ("ASSERT",):
            vals[m.group(1)] = m.group(2)
    asserts = [l for l in log.splitlines() if l.startswith("ASSERT ")]
    return vals, asserts, log


def main():
    t_start = time.time()
    missing = []              # figures that could not be made
    out = spice.env("SIGNOFF_DIR")
    header = spice.env("SIGNOFF_HEADER")
    vdd = float(spice.env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = os.environ.get("SIGNOFF_TEMP", "?")
    rscale = corner_param("rscale", header)
    cscale = corner_param("cscale", header)
    fitdir = os.path.join(out, "fit")
    os.makedirs(fitdir, exist_ok=True)
    print(f"# model bench at {corner}, {temp} C, vdd {vdd} V, rscale {rscale}, cscale {cscale}")

    # 1. measurements
    pts, table, csv, first = measure_ring(vdd, out)
    downs = gen_ring_table.write(csv, os.path.join(fitdir, "ring_table.svh"), measured=True)
    for d in downs:
        print(f"# ring: not monotonic: {d}")

    # the ring at the other temperature extreme, at the bands the search can keep
    far_temp = -40.0 if float(spice.env("SIGNOFF_TEMP")) > 100 else 125.0
    t0 = time.time()
    far_measured = far_bands(table)
    _, table_far, csv_far, _ = measure_ring(vdd, out, far_temp, far_measured)
    far_sweep_s = time.time() - t0
    svh_far = os.path.join(fitdir, "ring_table_far.svh")
    downs = gen_ring_table.write(csv_far, svh_far, measured=True, far=True)
    note = (f"// Measured: bands {', '.join(str(b) for b in far_measured)} (the pairs around 16 x 220, 250 "
            f"and 280 MHz at mid-rail, and band 16);\n// every other band filled from its measured "
            f"neighbours by their step ratio, not used (bench/model/run.py, temp_keep).\n")
    text = open(svh_far).read()
    open(svh_far, "w").write(text.replace("\n\n", "\n" + note + "\n", 1))
    print(f"# ring at {far_temp:g} C: bands {' '.join(str(b) for b in far_measured)} measured, "
          f"the others filled and not used")
    for d in downs:
        print(f"# ring at {far_temp:g} C: not monotonic: {d}")
    blk = measure_blocks(out, pts)
    t0 = time.time()
    vstart = run_vtoi_start(out, rscale, cscale)
    for side in ("n", "p"):
        print(f"# fit: vtoi start, {side} side: within 1% of settled from {vstart[side]['t1'] * 1e6:.3f} us "
              f"(fast high from power-up, released at 1.371 us), {vstart[side]['end_pct']:+.3f}% at 2.2 us; "
              f"the vctrl share alone {100 * vstart[side]['share']:.2f}% of settled "
              f"(bench/model/vtoi_start.sp, {time.time() - t0:.0f} s)")
    figure("vtoi_start_us", max(vstart["n"]["t1"], vstart["p"]["t1"]) * 1e6, "{:.3f}")

    # 2. fit
    src_ring = f"bench/ring_sweep.sp, {RING_PERIODS} period a point"
    for b in range(32):
        print(f"# fit: ring band {b:2d} = {table[b, 0] / 1e9:.4f} {table[b, 1] / 1e9:.4f} "
              f"{table[b, 2] / 1e9:.4f} GHz at {pts[0]:.3f} {pts[1]:.4f} {pts[2]:.3f} V  (from {src_ring})")
    fv = fit_blocks(fitdir, blk, pts, first, f"band 0 at {pts[0]:.2f} V", corner, temp, vdd, rscale, cscale,
                    vstart=vstart)
    iup, idn, r1, c1, c2 = fv["iup"], fv["idn"], fv["r1"], fv["c1"], fv["c2"]

    # 3. the model runs
    t0 = time.time()
    sim = build(out, fitdir)
    print(f"# model loop built in {time.time() - t0:.0f} s")
    runs = {}
    assert_failures = 0
    complete = True
    t0 = time.time()
    for fref in FREFS:
        vals, asserts, log = run_model(sim, out, fref)
        runs[fref] = vals
        n_fail = int(vals["ASSERT_FAILS"]) if "ASSERT_FAILS" in vals else None
        for a in asserts:
            print(f"# {fref / 1e6:.0f} MHz: {a}")
        ring_chk = float(vals.get("RING_CHECK_GHZ", "nan"))
        if abs(ring_chk - table[16, 1] / 1e9) > 1e-3:
            fail(f"the model ring's table is not this run's ({ring_chk} GHz in band 16 at mid-rail, "
                 f"fitted {table[16, 1] / 1e9:.4f})")
        far_chk = float(vals.get("RING_FAR_CHECK_GHZ", "nan"))
        if abs(far_chk - table_far[16, 1] / 1e9) > 1e-3:
            fail(f"the model ring's far table is not this run's ({far_chk} GHz in band 16 at mid-rail, "
                 f"fitted {table_far[16, 1] / 1e9:.4f} at {far_temp:g} C)")
        if n_fail is None or not re.search(r"^DONE$", log, re.M):
            complete = False
            print(f"# {fref / 1e6:.0f} MHz: model run incomplete: {vals.get('STAGE_FAILED', 'no end')}")
        if n_fail is not None:
            assert_failures += n_fail
        print(f"# {fref / 1e6:.0f} MHz: band {vals.get('BAND')}, cold lock {vals.get('COLD_LOCK_US')} us, "
              f"vctrl {vals.get('VCTRL_LOCKED')} V, static error {vals.get('SPE_PS')} ps "
              f"(worst window {vals.get('SPE_WORST_PS')} ps, {vals.get('SPE_WINDOWS_ALL')} windows), "
              f"droop {vals.get('DROOP_MV')} mV in 100 us, wake: first error {vals.get('WAKE_FIRST_ERR_PS')} ps, "
              f"relock {vals.get('RELOCK_NS')} ns; asserts by kind (DR-1 DR-3 DR-4 DR-5 DR-6) {vals.get('FAILS_DR')}")
    print(f"# model runs: {time.time() - t0:.1f} s")

    # the wake after a power-up asleep: a search, then lock (RV-21); cold locks at 220 MHz with
    # reset held 10, 11 and 12 cycles, whose phase moves the search's counts by one (RV-23)
    t0 = time.time()
    extra = [(250e6, "sleep_reset", 10)] + [(FREFS[0], "cold", n) for n in (10, 11, 12)]
    sleep_lock, locks_220 = None, 0
    for fref, scene, nrst in extra:
        vals, asserts, log = run_model(sim, out, fref, scene, nrst)
        for a in asserts:
            print(f"# {scene}, {fref / 1e6:.0f} MHz, reset {nrst} cycles: {a}")
        done = re.search(r"^DONE$", log, re.M) is not None
        n_fail = int(vals["ASSERT_FAILS"]) if "ASSERT_FAILS" in vals else None
        if n_fail is not None:
            assert_failures += n_fail
        if not done:
            print(f"# {scene}, {fref / 1e6:.0f} MHz, reset {nrst} cycles: no lock: "
                  f"{vals.get('STAGE_FAILED', 'no end')}")
        if scene == "sleep_reset":
            if done:
                sleep_lock = float(vals["SLEEP_RESET_LOCK_US"])
            print(f"# power-up asleep 10 us, wake with no band written: band {vals.get('BAND')}, "
                  f"{vals.get('SEARCHES')} search, lock {vals.get('SLEEP_RESET_LOCK_US')} us after the wake, "
                  f"vctrl {vals.get('VCTRL_LOCKED')} V, asserts {vals.get('FAILS_DR')}")
        else:
            locks_220 += int(done)
            print(f"# cold lock at {fref / 1e6:.0f} MHz, reset {nrst} cycles: band {vals.get('BAND')} "
                  f"(count {vals.get('KEPT_COUNT')} of 128, past the fail threshold {vals.get('PAST_THRESHOLD')}), "
                  f"{vals.get('SEARCHES')} search, lock {vals.get('COLD_LOCK_US')} us, "
                  f"vctrl {vals.get('VCTRL_LOCKED')} V, asserts {vals.get('FAILS_DR')}")
    print(f"# extra model runs: {time.time() - t0:.1f} s")
    if sleep_lock is None:
        missing.append("sleep_reset_lock_us")
    else:
        figure("sleep_reset_lock_us", sleep_lock, "{:.3f}")
    figure("cold_lock_220_resets", locks_220, "{:d}")

    # the band kept over temperature: searched here, relocked at the far temperature
    t0 = time.time()
    keep_margin = []
    for fref in FREFS:
        vals, asserts, log = run_model(sim, out, fref, "temp_keep")
        for a in asserts:
            print(f"# temp_keep, {fref / 1e6:.0f} MHz: {a}")
        if "ASSERT_FAILS" in vals:
            assert_failures += int(vals["ASSERT_FAILS"])
        locked = re.search(r"^DONE$", log, re.M) is not None and vals.get("SEARCHES") == "1"
        if locked and int(vals["BAND"]) not in far_measured:
            fail(f"temp_keep, {fref / 1e6:.0f} MHz: band {vals['BAND']} kept, not measured at {far_temp:g} C "
                 f"(bands {far_measured})")
        margin = None
        if locked:
            vc = float(vals["VCTRL_LOCKED"])
            margin = 1e3 * min(vc - WIN_MARGIN, vdd - WIN_MARGIN - vc)
            keep_margin.append(margin)
        else:
            print(f"# temp_keep, {fref / 1e6:.0f} MHz: no relock on the kept band: "
                  f"{vals.get('STAGE_FAILED', 'searches ' + str(vals.get('SEARCHES')))}")
        print(f"# temp_keep, {fref / 1e6:.0f} MHz, {temp} C to {far_temp:g} C asleep: band {vals.get('BAND')}, "
              f"vctrl {vals.get('VCTRL_ASLEEP')} V asleep, ring {vals.get('FAR_STEP_PCT')} % at the move, "
              f"wake locked {vals.get('WAKE_LOCKED')}, lock {vals.get('WAKE_LOCK_NS')} ns, "
              f"vctrl {vals.get('VCTRL_LOCKED')} V, margin "
              f"{'none' if margin is None else f'{margin:.1f}'} mV, asserts {vals.get('FAILS_DR')}")
    print(f"# temp_keep: far sweep {far_sweep_s:.0f} s, scene runs {time.time() - t0:.1f} s")
    if len(keep_margin) == len(FREFS):
        figure("temp_keep_margin_mv", min(keep_margin), "{:.1f}")
    else:
        missing.append("temp_keep_margin_mv")

    # 4. the loop's gain
    def icp_at(v):
        return 0.5 * (par3(pts, iup, v) + par3(pts, idn, v))
    r250 = runs[250e6]
    kvco250 = None
    if "BAND" in r250 and "VCTRL_LOCKED" in r250:
        b250, v250 = int(r250["BAND"]), float(r250["VCTRL_LOCKED"])
        kvco250 = dpar3(pts, table[b250], min(max(v250, 0.15), vdd - 0.15))
        fc, pm = crossover(icp_at(v250), kvco250, r1, c1, c2)
        bw = closed_loop_bw(icp_at(v250), kvco250, r1, c1, c2)
        print(f"# 250 MHz: band {b250} at {v250:.4f} V, Kvco {kvco250 / 1e9:.4f} GHz/V, "
              f"Icp {icp_at(v250) * 1e6:.2f} uA, phase margin {pm:.2f} deg")
        figure("crossover_mhz", fc / 1e6)
        figure("pm_250_deg", pm, "{:.2f}")
        if bw is None:
            missing.append("bandwidth_mhz")
        else:
            figure("bandwidth_mhz", bw / 1e6)
    else:
        missing += ["crossover_mhz", "bandwidth_mhz"]
    pm_min, where, n_pts = None, None, 0
    fmin, fmax = N * FREFS[0], N * FREFS[-1]
    for b in range(32):
        for v in np.linspace(pts[0], pts[2], 61):
            fv = par3(pts, table[b], v)
            if fmin <= fv <= fmax:
                kv = dpar3(pts, table[b], v)
                if kv <= 0:
                    pm = -180.0
                else:
                    _, pm = crossover(icp_at(v), kv, r1, c1, c2)
                n_pts += 1
                if pm_min is None or pm < pm_min:
                    pm_min, where = pm, (b, v, fv, kv)
    if pm_min is None:
        missing.append("pm_min_deg")
    else:
        b, v, fv, kv = where
        print(f"# phase margin: {n_pts} points (band, vctrl) holding 3.52 to 4.48 GHz inside the window; "
              f"least at band {b}, {v:.4f} V, {fv / 1e9:.3f} GHz, Kvco {kv / 1e9:.3f} GHz/V")
        figure("pm_min_deg", pm_min, "{:.2f}")

    # the model runs' figures
    if complete:
        figure("relock_ns", max(float(runs[f]["RELOCK_NS"]) for f in FREFS), "{:.1f}")
        figure("cold_lock_us", max(float(runs[f]["COLD_LOCK_US"]) for f in FREFS), "{:.3f}")
        figure("droop_mv", max(float(runs[f]["DROOP_MV"]) for f in FREFS), "{:.3f}")
        figure("model_spe_ps", max(float(runs[f]["SPE_WORST_PS"]) for f in FREFS), "{:.3f}")
        figure("wake_first_error_ps", max(float(runs[f]["WAKE_ERR_WORST_PS"]) for f in FREFS), "{:.1f}")
        figure("align_first_error_ps", max(float(runs[f]["ALIGN_ERR_WORST_PS"]) for f in FREFS), "{:.1f}")
        figure("holdover_first_error_ps", max(float(runs[f]["REALIGN_ERR_WORST_PS"]) for f in FREFS), "{:.1f}")
        figure("holdover_lock_ns", max(float(runs[f]["HOLDOVER_LOCK_NS"]) for f in FREFS), "{:.1f}")
        figure("holdover_droop_model_mv", max(abs(float(runs[f]["HOLDOVER_DROOP_MV"])) for f in FREFS), "{:.3f}")
        figure("vtoi_at_search_pct", min(float(runs[f]["VTOI_AT_SEARCH_PCT"]) for f in FREFS), "{:.3f}")
    else:
        missing += ["relock_ns", "cold_lock_us"]
    if complete or assert_failures > 0:
        # an incomplete run's count is a floor: printed only when it already fails its row
        figure("assert_failures", assert_failures, "{:d}")
    else:
        missing.append("assert_failures")

    # 5. jitter: its rows (jitter at ss, the stretch jitter_all) stand at each corner's own
    # temperature only; the relock row's other temperatures ask no jitter figure
    jit = os.path.join(ROOT, "model", "jitter.py")
    own_temp = corner_temp(spice.env("SIGNOFF_CORNER"))
    if own_temp is not None and abs(float(spice.env("SIGNOFF_TEMP")) - own_temp) > 0.01:
        print(f"# jitter: not run at {float(spice.env('SIGNOFF_TEMP')):g} C: the jitter rows stand at "
              f"the corner's own {own_temp:g} C (signoff/bosring.limits.toml)")
    elif kvco250 is None:
        missing.append("rj_ps")
    elif not os.path.exists(jit):
        print("# jitter: model/jitter.py does not exist: no jitter figures")
        missing.append("rj_ps")
    else:
        v250 = float(r250["VCTRL_LOCKED"])
        cmd = [sys.executable, jit, "--icp", f"{icp_at(v250):.6e}", "--kvco", f"{kvco250:.6e}",
               "--r1", f"{r1:.6e}", "--c1", f"{c1:.6e}", "--c2", f"{c2:.6e}", "--n", str(N),
               "--fref", "250e6", "--band", str(int(r250["BAND"])), "--vctrl", f"{v250:.5f}",
               "--plot", os.path.join(out, "pn.png")]  # phase noise by source (doc/plots/pn_ss.png from ss)
        print("# jitter: " + " ".join(cmd[1:]))
        t0 = time.time()
        try:
            r = subprocess.run(cmd, capture_output=True, text=True, timeout=JITTER_TIMEOUT, cwd=ROOT)
            jlog = r.stdout + r.stderr
            rc = r.returncode
        except subprocess.TimeoutExpired:
            jlog, rc = "timed out", -1
        open(os.path.join(out, "jitter.log"), "w").write(jlog)
        got = dict(re.findall(r"^(rj_ps|rj_ring_ps|rj_vtoi_ps|rj_pump_ps|rj_filter_ps|jitter_wall_s)\s*=\s*"
                              r"([-\d.eE+]+)\s*$", jlog, re.M))
        if rc != 0 or "rj_ps" not in got:
            print(f"# jitter: model/jitter.py failed (exit {rc}, {time.time() - t0:.0f} s; see {out}/jitter.log)")
            missing.append("rj_ps")
        else:
            for k in ("rj_ps", "rj_ring_ps", "rj_vtoi_ps", "rj_pump_ps", "rj_filter_ps", "jitter_wall_s"):
                if k in got:
                    print(f"{k} = {got[k]}")
            print("# jitter: an estimate (model/jitter.py)")

    spice.print_cost(cpu=False)
    ru = resource.getrusage(resource.RUSAGE_SELF)
    rc_ = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", ru.ru_utime + ru.ru_stime + rc_.ru_utime + rc_.ru_stime, "{:.0f}")
    figure("wall_s", time.time() - t_start, "{:.0f}")
    if missing:
        print(f"# not made: {', '.join(missing)}")
        sys.exit(1)

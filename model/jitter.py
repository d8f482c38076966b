#!/usr/bin/env python3
"""Random-jitter estimate of bosring from its transistors: an ESTIMATE, not a measurement.

    python3 model/jitter.py --icp A --kvco HZ_PER_V --r1 OHM --c1 F --c2 F --n 16 --fref 250e6
                            [--band B --vctrl V] [--plot PNG] [--corner tt|ss|ff]

The budget of the architecture ("Budgets", "Benches and models"): four named sources, each turned
into output phase noise, shaped by the loop and integrated from 10 kHz to 125 MHz.

Sources, each from the leaves in ip/ as they stand (no leaf's inside is written here; only the
ports of the leaves and the nets of bench/ring_sweep.sp are named):
  ring     The ring's own devices. The impulse sensitivity function h(tau) (s/C, the time shift
           of the ring's edges per charge put into n0 at the place tau of its cycle) from K small
           charge kicks in one transient (bench/noise/isf.sp); the noise current that the ring's
           devices put into n0 at K_N bias points of the cycle (bench/noise/ring_noise.sp: the
           ring's nodes held at the transient's values, .noise per device). Five alike nodes:
             S_x(f) = 5 [ <h^2 S_w> + sum_d <h sqrt(S_fl,d(f))>^2 ] / (2 pi f)^2      (s^2/Hz)
             S_phi,ring(f) = (2 pi f0)^2 S_x(f)
           <> the mean over the cycle; S_w the white part of the current noise (all devices
           together), S_fl,d device d's flicker, turned into phase by the ISF's mean over the
           cycle (its independent devices summed in power).
  vtoi     The V-to-I and the bias chain: the ring's frequency noise
             S_fm(f) = |kn v_n(nbias) + kp v_n(pbias)|^2  (Hz^2/Hz, one .noise output,
           bench/noise/loop_noise.sp), kn = df/dV(nbias), kp = df/dV(pbias) from steps of the
           ring's bias lines in the ISF transient; S_phi,vtoi(f) = S_fm(f) / f^2.
  pump     The pump with its mirrors and the bias's ib_cp (current noise into vctrl with both
           sources on, .noise), gated by the detector's on-time t_on (bench/noise/pulse.sp) at
           duty d = t_on fref: white d S_w, flicker d^2 S_fl(f); and the OTA: each switching
           shares C_sh (v(vdum) - v(vctrl)) with vctrl (C_sh from pulse.sp), a current
           (C_sh fref)^2 S_delta(f), S_delta the OTA's noise on vdum folded by the sampling:
             S_i(f) = d S_w + d^2 S_fl(f) + (C_sh fref)^2 sum_k S_delta(|f - k fref|)
           S_phi,pump = (2 pi / Icp)^2 S_i, referred to the detector's input.
  filter   R1's thermal noise on vctrl through the filter with the pump open (.noise of the
           model's own R1 C1 C2): S_v(f); S_phi,filter = (Kvco / f)^2 S_v(f).
Loop (python-control), the architecture's L(s) = Icp Z(s) Kvco / (N s),
  Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))):
  ring, vtoi, filter: |1 / (1 + L)|^2 (high-passed); pump: |N L / (1 + L)|^2 (low-passed).
Jitter: sigma_t = sqrt(int S_phi df, 10 kHz .. 125 MHz) / (2 pi N fref), each source alone and
all four together (independent: their powers add).

Not counted: the reference's own noise (ideal here), the buffers' and divider's own jitter
(a buffer's noise adds at the phase, not in the loop), noise of the bias lines near harmonics of
f0 (only their baseband noise is counted, as frequency modulation), and correlation between the
bias chain's part in the pump and in the V-to-I (counted as independent).
Flicker: the kit's model cards carry no noise parameters, so BSIM-CMG's default flicker
coefficients act (a 1overf source in every device, fitted to no silicon).

Under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR set) it runs its decks in
$SIGNOFF_DIR/jitter/ through bench/spice.py's run(); with --corner and no SIGNOFF_* it writes its
own header as bench/blocks/run.sh does, in build/jitter/CORNER/. Without --band/--vctrl it finds
the band and vctrl for 4.000 GHz with bench/ring.py's sweep(); without --kvco (a design aid) it
takes Kvco from the ISF transient's vctrl step.
Prints rj_ps, rj_ring_ps, rj_vtoi_ps, rj_pump_ps, rj_filter_ps, jitter_wall_s and comment lines;
exits 1 when a simulation or a parse fails. Importable: estimate(workdir, icp, kvco, r1, c1, c2,
n, fref, band, vctrl, plot=None) -> dict.
"""
import argparse, glob, os, re, subprocess, sys, time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import spice  # noqa: E402

F_TARGET = 4.000e9        # the ring's frequency at the point (N fref at 250 MHz)
F_LO, F_HI = 10e3, 125e6  # the integration band of the specification's jitter row
# ISF transient (bench/noise/isf.sp)
K_KICKS = 30              # kicks, spread over the cycle (architecture, Benches and models: 20 to 50);
                          # 40 kicks gave the ring share 0.6% higher at tt (8.65 against 8.60 ps) for 35% more ISF time
M_PERIODS = 2             # periods from one kick to the next: the ring's amplitude settles in one;
                          # 3 gave the ring share 0.25% lower at tt (8.60 against 8.62 ps) for a third more
                          # kick stretch
Q_KICK = 2e-17            # C a kick: moves an edge 0.72 ps at most (ss); twice it gives the same
                          # rms ISF within 0.5% at tt (jitter notes, Checks of the method): linear
W_KICK = 4e-12            # s, the kick's triangle base
T_STEP = 1.2e-12          # s, the ISF transient's maximum step: 208 a cycle at 4 GHz (200 a cycle for
                          # jitter), and no divisor of the sources' corners (the loop decks' 1.97 ps);
                          # 1 ps gave the ring share 0.1% higher at tt (8.622 against 8.614 ps)
T_START = 2.0e-9          # the ring runs from 0.12 ns; its bias lines settle by 2 ns
SKIP = 1.2                # periods after a kick whose edges are left out of the fit
DV_BIAS = 3e-3            # V, the steps of nbias_r and pbias_r for kn and kp
DV_CTRL = 10e-3           # V, the step of vctrl for Kvco at the point
T_SEG = 1.5e-9            # s, each step's segment; its first SEG_SETTLE not measured
SEG_SETTLE = 0.5e-9
K_NOISE = 40              # bias points of the cycle for .noise
NOISE_SWEEP = "dec 10 1k 1g"    # the loop-noise deck
NOISE_SWEEP_RING = "dec 2 1k 1g"  # the 40 points of the cycle: flicker's shape and the white level;
                                  # each device's flicker is a power law (BSIM-CMG's defaults), so one
                                  # point a decade gave the estimate of five to 5 digits (tt)
F_WHITE = 100e6           # the white part of the ring's and pump's current noise read here
DV_OTA = 5e-3             # V, the OTA input offset of bench/noise/pulse.sp
CORNERS = {"tt": ("TT", 0.70, 25, 1.0, 1.0), "ss": ("SS", 0.665, 125, 1.2, 1.2),
           "ff": ("FF", 0.735, -40, 0.8, 0.8)}


class JitterError(Exception):
    pass


# ---- running decks ---------------------------------------------------------------------------

def design_env(workdir, corner):
    """Without signoff: a header as bench/blocks/run.sh writes it, the leaves, a .spiceinit."""
    model, vdd, temp, rs, cs = CORNERS[corner]
    os.makedirs(workdir, exist_ok=True)
    hdr = os.path.join(workdir, "header.spice")
    with open(hdr, "w") as f:
        f.write(f"* header: {corner}\n.include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{model}.pm\n"
                f".temp {temp}\n.param vdd={vdd} rscale={rs} cscale={cs} cwire=1.5e-16 mm=0 sigvt=0.015\n")
    cells = os.path.join(workdir, "cells.spice")
    with open(cells, "w") as f:
        for p in sorted(glob.glob(os.path.join(ROOT, "ip", "*.sp"))):
            f.write(open(p).read())
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(f"set num_threads=1\nset ng_nomodcheck\nosdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n"
                f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    os.environ.update(SIGNOFF_HEADER=hdr, SIGNOFF_NETLIST=cells, SPICE_USERINIT_DIR=workdir,
                      SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=corner, SIGNOFF_TEMP=str(temp))


def header_vdd():
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    m = re.search(r"vdd\s*=\s*([\d.eE+-]+)", open(spice.env("SIGNOFF_HEADER")).read())
    if not m:
        raise JitterError("no vdd in the header")
    return float(m.group(1))


def run(folder, title, params, decks, stop, lines=()):
    try:
        log, wall = spice.run(folder, title, params, decks, stop, timeout=900, lines=lines)
    except (spice.SimError, subprocess.TimeoutExpired) as e:
        raise JitterError(f"{title}: {e}")
    if re.search(r"^\s*Error", log, re.M | re.I):
        raise JitterError(f"{title}: ngspice reported an error (see {folder})")
    return log


def bits(band):
    return " ".join(f"b{i}v={(band >> i) & 1}" for i in range(5))


def cards(path, drop=()):
    """Circuit cards of a deck (elements and .options), comments and spacing removed (bench/ring.py)."""
    out, control = [], False
    for line in open(os.path.join(ROOT, path)):
        line = " ".join(line.split("$")[0].split()).lower()
        control = (control or line.startswith(".control")) and not line.startswith(".endc")
        if control or not line or line[0] in "*+":
            continue
        if (line[0].isalpha() or line.startswith(".option")) and line.split()[0] not in drop:
            out.append(line)
    return sorted(out)


def check_ring_cell():
    """The ring cell must be bench/ring_sweep.sp's circuit, its ring on pbias_r and nbias_r."""
    sweep = [c.replace("xring pbias nbias ", "xring pbias_r nbias_r ") for c in
             cards("bench/ring_sweep.sp", drop=("ven",))]
    if sorted(sweep) != cards("bench/noise/ring_cell.sp"):
        raise JitterError("bench/noise/ring_cell.sp differs from bench/ring_sweep.sp's circuit: make them alike")


# ---- the point: band and vctrl for 4.000 GHz ---------------------------------------------------

def find_point(wd, vdd):
    """Band nearest 4.000 GHz at mid-rail (the logic's choice), then vctrl by interpolation."""
    import ring  # bench/ring.py
    vm = vdd / 2

    def sweep(points, name):
        try:
            f, _ = ring.sweep(points, os.path.join(wd, name), f"jitter {name}")
        except SystemExit:
            raise JitterError(f"ring sweep {name} failed (see {wd}/{name})")
        return {p: v * 1e9 for p, v in f.items()}

    coarse = [0, 4, 8, 12, 16, 20, 24, 28, 31]
    f1 = sweep([(b, vm) for b in coarse], "point1")
    fc = np.array([f1[(b, vm)] for b in coarse])
    if fc.max() < F_TARGET or fc.min() > F_TARGET:
        raise JitterError(f"no band reaches {F_TARGET / 1e9:.3f} GHz at mid-rail")
    # the band where ln f crosses the target, interpolated on the coarse grid, and its pair
    bx = float(np.interp(np.log(F_TARGET), np.log(fc), coarse))
    lo, hi = int(np.floor(bx)), min(int(np.floor(bx)) + 1, 31)
    dv = 0.05
    pts = [(lo, vm - dv), (lo, vm), (lo, vm + dv), (hi, vm + dv), (hi, vm), (hi, vm - dv)]
    f2 = sweep(pts, "point2")
    # the nearer of the pair at mid-rail, as the logic keeps it (design review, DR-2); should the
    # coarse interpolation miss the bracket by a band, the nearer is still within one step
    band = min((lo, hi), key=lambda b: abs(f2[(b, vm)] - F_TARGET))
    v = np.array([vm - dv, vm, vm + dv])
    fv = np.array([f2[(band, x)] for x in v])
    a, b, c = np.polyfit(v, fv, 2)
    roots = [r.real for r in np.roots([a, b, c - F_TARGET]) if abs(r.imag) < 1e-12]
    roots = [r for r in roots if 0.15 <= r <= vdd - 0.15]
    if not roots:
        raise JitterError(f"band {band}: no vctrl gives {F_TARGET / 1e9:.3f} GHz")
    vctrl = min(roots, key=lambda r: abs(r - vm))
    return band, float(vctrl)


# ---- ISF transient -------------------------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Times where v crosses level (cubic through the four samples around each crossing)."""
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    out = []
    for k in i:
        j = np.clip(np.arange(k - 1, k + 3), 0, len(t) - 1)
        tt, ss = t[j], s[j]
        # local inverse interpolation: t as a cubic of s (monotonic across an edge)
        if np.all(np.diff(ss) > 0) or np.all(np.diff(ss) < 0):
            p = np.polyfit(ss - ss.mean(), tt - tt.mean(), min(3, len(np.unique(ss)) - 1))
            out.append(np.polyval(p, -ss.mean()) + tt.mean())
        else:
            out.append(t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k]))
    return np.array(out)


def isf(wd, band, vctrl, vdd):
    """One transient: K kicks, then steps of nbias_r, pbias_r and vctrl. Returns a dict."""
    T = 1 / F_TARGET
    stride = (M_PERIODS + 1 / K_KICKS) * T      # each kick 1/K of a cycle later than the last
    tk = T_START + stride * np.arange(K_KICKS)
    t_kend = tk[-1] + M_PERIODS * T
    ramp = 20e-12
    segs = [t_kend + i * T_SEG for i in range(4)]          # nbias step, pbias step, vctrl step, end
    ipk = Q_KICK / (W_KICK / 2)
    kick = ["0 0"] + [f"{(t - W_KICK / 2) * 1e12:.3f}p 0 {t * 1e12:.3f}p {ipk:.6e} {(t + W_KICK / 2) * 1e12:.3f}p 0"
                      for t in tk]

    def step(i, dv):  # a step held over segment i
        return (f"0 0 {segs[i] * 1e12:.3f}p 0 {(segs[i] + ramp) * 1e12:.3f}p {dv} "
                f"{segs[i + 1] * 1e12:.3f}p {dv} {(segs[i + 1] + ramp) * 1e12:.3f}p 0")
    lines = [f"Ik 0 n0 pwl({' '.join(kick)})",
             f"Vdvn dvn 0 pwl({step(0, DV_BIAS)})",
             f"Vdvp dvp 0 pwl({step(1, DV_BIAS)})",
             f"Vctrl vctrl 0 pwl(0 {vctrl:.6f} {segs[2] * 1e12:.3f}p {vctrl:.6f} "
             f"{(segs[2] + ramp) * 1e12:.3f}p {vctrl + DV_CTRL:.6f})"]
    tstop = segs[3]
    folder = os.path.join(wd, "isf")
    run(folder, "jitter isf", f"{bits(band)} tstop={tstop:.6e} tstep={T_STEP:g}",
        ["bench/noise/ring_cell.sp", "bench/noise/isf.sp"], tstop, lines=lines)
    try:
        d = np.loadtxt(os.path.join(folder, "isf.dat"), skiprows=1)
    except (OSError, ValueError) as e:
        raise JitterError(f"isf: {e}")
    t, ph0, n0 = d[:, 0], d[:, 1], d[:, 2]
    lvl = vdd / 2
    rise, fall = crossings(t, ph0, lvl, True), crossings(t, ph0, lvl, False)

    def period(a, b):  # the period from the edges of one quiet stretch
        r = rise[(rise > a) & (rise < b)]
        if len(r) < 3:   # 1 ns below 4 GHz may hold three rising edges, two periods
            raise JitterError(f"isf: too few edges between {a:.3e} and {b:.3e} s")
        return np.polyfit(np.arange(len(r)), r, 1)[0]

    # least squares over the kick stretch: t = a_type + n T + sum of the shifts of earlier kicks
    t0 = T_START - M_PERIODS * T
    rows, y = [], []
    for edges, kind in ((rise, 0), (fall, 1)):
        e = edges[(edges > t0) & (edges < t_kend)]
        if len(e) < 10:
            raise JitterError("isf: too few edges in the kick stretch")
        # count periods edge to edge, so that a ring running a few per cent off F_TARGET (its
        # sweep's table off its steady run) does not slip the count over the stretch
        n = np.r_[0, np.cumsum(np.round(np.diff(e) / T))].astype(int)
        for te, nk in zip(e, n):
            since = te - tk
            if np.any((since > -6e-12) & (since < SKIP * T)):
                continue                       # the kick's own and the next period's edges
            r = np.zeros(3 + K_KICKS)
            r[kind] = 1
            r[2] = nk
            r[3:] = since > 0
            rows.append(r)
            y.append(te)
    A, y = np.array(rows), np.array(y)
    # T about 250 ps: fit in ps around the first edge for conditioning
    sol, *_ = np.linalg.lstsq(A, (y - y.min()) * 1e12, rcond=None)
    resid = (A @ sol - (y - y.min()) * 1e12)
    T_fit = sol[2] * 1e-12
    shifts = sol[3:] * 1e-12
    f0 = 1 / T_fit
    # each kick's place in the cycle, after n0's last rising crossing at vdd/2
    r0 = crossings(t, n0, lvl, True)
    tau = np.array([(tj - r0[r0 <= tj][-1]) % T_fit for tj in tk])
    h = shifts / Q_KICK                      # s/C
    # frequency sensitivities from the three steps
    fb = f0
    f_n = 1 / period(segs[0] + SEG_SETTLE, segs[1])
    f_p = 1 / period(segs[1] + SEG_SETTLE, segs[2])
    f_c = 1 / period(segs[2] + SEG_SETTLE, segs[3])
    kn, kp, kvco = (f_n - fb) / DV_BIAS, (f_p - fb) / DV_BIAS, (f_c - fb) / DV_CTRL
    # the bias point of K_NOISE places of one quiet cycle, the cycle before the first kick
    ts = r0[r0 < tk[0] - 0.3 * T_fit][-1]
    tn = ts + (np.arange(K_NOISE) + 0.5) / K_NOISE * T_fit
    vals = np.array([np.interp(tn, t, d[:, k]) for k in range(2, 9)]).T   # n0..n4, pbias_r, nbias_r
    return dict(f0=f0, T=T_fit, tau=tau, h=h, shifts=shifts, resid_ps=float(np.std(resid)),
                kn=kn, kp=kp, kvco=kvco, tn=(tn - ts), vals=vals, nedges=len(y))


# ---- ring noise along the cycle ----------------------------------------------------------------

# the ring's inner nodes (between each stage's starve devices and its switches), which the
# operating point of a held bias point must put between the rails: at ff, -40 C one point of 40
# converged, with noopiter in bench/noise/ring_noise.sp and no start for xp, to xp0 = -1268 V and
# 3.5e5 A in Vf0, and its spectrum made the ring's share 1516 ps (Design failures, Simulator and
# benches)
INNER = [f"xring.{n}{k}" for k in range(5) for n in ("xp", "xs", "xn")]
INNER_MARGIN = 0.1        # V beyond either rail that an inner node may sit (a held node is up to
                          # 0.03 V outside them in the ISF transient)


def check_inner(log, npoints):
    """Every point's inner nodes between the rails (within INNER_MARGIN); else JitterError."""
    vdd = header_vdd()
    for k in range(npoints):
        m = re.search(rf'^@@op {k}\s*$(.*?)(?=^@@op |^t_end|\Z)', log, re.M | re.S)
        if not m:
            raise JitterError(f"ring noise, point {k}: no operating point printed")
        vals = dict(re.findall(r"^v\((\S+)\)\s*=\s*([-\d.eE+]+)", m.group(1), re.M))
        for n in INNER:
            if n not in vals:
                raise JitterError(f"ring noise, point {k}: v({n}) not printed")
            x = float(vals[n])
            if not -INNER_MARGIN <= x <= vdd + INNER_MARGIN:
                raise JitterError(f"ring noise, point {k}: operating point v({n}) = {x:.4g} V, "
                                  f"outside the rails")


def noise_lines(points, devices, tag):
    """.control block: at each point alter the held sources, run .noise, write the spectra."""
    L = [".control", "set wr_singlescale", "set wr_vecnames"]
    for k, v in enumerate(points):
        for name, x in zip(("vf0", "vf1", "vf2", "vf3", "vf4", "vfp", "vfn"), v):
            L.append(f"alter {name} dc = {x:.6f}")
        # the point's operating point, printed for the check in ring_noise (INNER)
        L += ["op", f'echo "@@op {k}"', "print " + " ".join(f"v({n})" for n in INNER)]
        L.append(f"noise v(in0) vf0 {NOISE_SWEEP_RING} 1")
        L.append("setplot noise1" if k == 0 else f"setplot noise{2 * k + 1}")
        if devices is None:
            L.append(f"setplot noise{2 * k + 2}")
            L.append("print all")
        else:
            L.append(f"wrdata {tag}{k:02d}_tot.dat onoise_spectrum")
            for c in range(0, len(devices), 8):
                vecs = " ".join(f"onoise_{d}_1overf" for d in devices[c:c + 8])
                L.append(f"wrdata {tag}{k:02d}_fl{c // 8}.dat {vecs}")
    L += ['echo "t_end = 0"', "quit", ".endc"]   # spice.run's completion mark: no transient here
    return L


def ring_noise(wd, band, vctrl, vals):
    """Two passes: which devices put flicker into n0 (a few points), then every point."""
    decks = ["bench/noise/ring_cell.sp", "bench/noise/ring_noise.sp"]
    params = f"{bits(band)} vc={vctrl:.6f}"
    probe = vals[::10]
    log = run(os.path.join(wd, "ringnoise1"), "jitter ring noise, devices", params, decks, 0,
              lines=noise_lines(probe, None, "p"))
    tot = {}
    for m in re.finditer(r"^onoise_total_(\S+)_1overf\s*=\s*([-\d.eE+]+)", log, re.M):
        tot[m.group(1)] = max(tot.get(m.group(1), 0), float(m.group(2)))
    if not tot:
        raise JitterError("ring noise: no per-device flicker in the .noise output")
    top = max(tot.values())
    devices = sorted(d for d, x in tot.items() if x >= 1e-3 * top)
    check_inner(log, len(probe))
    folder = os.path.join(wd, "ringnoise2")
    log = run(folder, "jitter ring noise", params, decks, 0, lines=noise_lines(vals, devices, "p"))
    check_inner(log, len(vals))
    S_tot, S_fl = [], []
    for k in range(len(vals)):
        try:
            a = np.loadtxt(os.path.join(folder, f"p{k:02d}_tot.dat"), skiprows=1)
            fl = np.hstack([np.loadtxt(os.path.join(folder, f"p{k:02d}_fl{c // 8}.dat"), skiprows=1)[:, 1:]
                            for c in range(0, len(devices), 8)])
        except (OSError, ValueError) as e:
            raise JitterError(f"ring noise, point {k}: {e}")
        if fl.shape[1] != len(devices):
            raise JitterError(f"ring noise, point {k}: {fl.shape[1]} flicker columns for {len(devices)} devices")
        freq = a[:, 0]
        S_tot.append(a[:, 1] ** 2)
        S_fl.append(fl.T ** 2)
    S_tot, S_fl = np.array(S_tot), np.array(S_fl)      # [point, f], [point, device, f]
    if not np.all(np.isfinite(S_tot)) or not np.all(np.isfinite(S_fl)):
        raise JitterError("ring noise: a spectrum is not finite")
    iw = int(np.argmin(abs(np.log(freq / F_WHITE))))
    S_w = S_tot[:, iw] - S_fl[:, :, iw].sum(axis=1)
    return dict(freq=freq, S_w=S_w, S_fl=S_fl, devices=devices, S_tot=S_tot)


# ---- loop's DC operating point: V-to-I, pump, OTA, filter ----------------------------------------

def loop_noise(wd, band, vctrl, kn, kp, r1, c1, c2):
    # a swept noise run makes two plots (spectra, then integrals), a run at one frequency one
    # (ngspice 45): noise1/2 cp, noise3 cp at 1 MHz, noise4/5 fm, noise6 fm at 1 MHz, noise7/8 vf,
    # noise9/10 ota; a wrong plot fails the run. The runs at 1 MHz list every device's share there
    # (the echo marks which output they belong to).
    L = [".control", "set wr_singlescale", "set wr_vecnames",
         "op", 'echo "@@ en on"', "print v(en_cp)",
         f"noise v(icp_n) vvc {NOISE_SWEEP}", "setplot noise1", "wrdata cp.dat onoise_spectrum",
         "noise v(icp_n) vvc lin 1 1meg 1meg 1", "setplot noise3", 'echo "@@ cp"', "print all",
         f"noise v(fm) vvc {NOISE_SWEEP}", "setplot noise4", "wrdata fm.dat onoise_spectrum",
         "noise v(fm) vvc lin 1 1meg 1meg 1", "setplot noise6", 'echo "@@ fm"', "print all",
         f"noise v(vf) vvc {NOISE_SWEEP}", "setplot noise7", "wrdata vf.dat onoise_spectrum",
         "alter vup dc = 0", f"alter vupb dc = {header_vdd()}",
         "alter vdn dc = 0", f"alter vdnb dc = {header_vdd()}",
         "op", 'echo "@@ en off"', "print v(en_cp)",
         f"noise v(vdum) vvc {NOISE_SWEEP}", "setplot noise9", "wrdata ota.dat onoise_spectrum",
         'echo "@@ end"', 'echo "t_end = 0"', "quit", ".endc"]
    folder = os.path.join(wd, "loopnoise")
    log = run(folder, "jitter loop noise", f"{bits(band)} vc={vctrl:.6f} kn={kn:.6e} kp={kp:.6e} "
        f"r1={r1:.6e} c1={c1:.6e} c2={c2:.6e}", ["bench/noise/loop_noise.sp"], 0, lines=L)
    # the lost-reference flop must leave the pump enabled in both states, as in a locked loop
    for state in ("on", "off"):
        m = re.search(rf'^@@ en {state}\s*$\s*^v\(en_cp\)\s*=\s*([-\d.eE+]+)', log, re.M)
        if not m:
            raise JitterError(f"loop noise: v(en_cp) not printed (pump {state})")
        if float(m.group(1)) < header_vdd() / 2:
            raise JitterError(f"loop noise: the lost-reference flop holds the pump open (pump {state}, "
                              f"en_cp {float(m.group(1)):.3f} V)")
    out = {}
    for name in ("cp", "fm", "vf", "ota"):
        try:
            a = np.loadtxt(os.path.join(folder, f"{name}.dat"), skiprows=1)
        except (OSError, ValueError) as e:
            raise JitterError(f"loop noise {name}: {e}")
        if a.ndim != 2 or a.shape[0] < 10 or not np.all(np.isfinite(a)):
            raise JitterError(f"loop noise {name}: spectrum missing or not finite")
        out["freq"], out[name] = a[:, 0], a[:, 1] ** 2
    for name in ("cp", "fm"):
        out[f"top_{name}"] = device_shares(log.split(f"@@ {name}")[1].split("@@")[0])
    return out


def device_shares(text):
    """Each device's share of the output noise power at 1 MHz, largest first (a .noise listing)."""
    dev = {}
    for m in re.finditer(r"^onoise_(\S+)\s*=\s*([-\d.eE+]+)", text, re.M):
        name = m.group(1)
        if name in ("spectrum", "total") or "_" in name.rsplit(".", 1)[-1]:
            continue                         # the sum, or one noise source of a device
        dev[name] = float(m.group(2)) ** 2
    tot = sum(dev.values())
    if not tot:
        raise JitterError("loop noise: no per-device listing at 1 MHz")
    return sorted(((d, x / tot) for d, x in dev.items()), key=lambda p: -p[1])


def pulse(wd, vctrl, fref):
    tstop = 4.2 / fref
    log = run(os.path.join(wd, "pulse"), "jitter pump pulse", f"vc={vctrl:.6f} fref={fref:g} dv={DV_OTA:g} "
              f"tstop={tstop:.6e}", ["bench/noise/pulse.sp"], tstop)
    try:
        up, dn, q2, q4, en_min = spice.measures(log, ["ton_up", "ton_dn", "q2", "q4", "en_min"])
    except spice.SimError as e:
        raise JitterError(f"pulse: {e}")
    if en_min < header_vdd() / 2:
        raise JitterError(f"pulse: the lost-reference flop opened the pump (en_cp down to {en_min:.3f} V)")
    if not (0 < up < 0.5 / fref and 0 < dn < 0.5 / fref):
        raise JitterError(f"pulse: on-times {up:.3e}, {dn:.3e} s out of range")
    return dict(t_on=(up + dn) / 2, c_share=abs(q4 - q2) / DV_OTA, q2=q2, q4=q4, ton_up=up, ton_dn=dn)


# ---- loop and phase noise -------------------------------------------------------------------------

def loop_gain(icp, kvco, r1, c1, c2, n):
    """L(s) = Icp Z(s) Kvco / (N s), Z the second-order filter (architecture)."""
    import control
    s = control.tf("s")
    Z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return icp * Z * kvco / (n * s)


def loglog(fx, fs, S):
    """S sampled at fs, read at fx (log-log; flat beyond the ends)."""
    return np.exp(np.interp(np.log(fx), np.log(fs), np.log(np.maximum(S, 1e-300))))


def phase_noise(f, r, ln, pu, L, icp, kvco, n, fref):
    """Output phase noise (rad^2/Hz, single-sided) of each source, shaped by the loop."""
    Lj = L(2j * np.pi * f)
    hp = np.abs(1 / (1 + Lj)) ** 2
    lp = np.abs(n * Lj / (1 + Lj)) ** 2
    # ring: ISF times the current noise along the cycle
    h = np.interp(r["tn"], np.sort(r["tau"]), r["h"][np.argsort(r["tau"])], period=r["T"])
    fl = r["S_fl"]                                   # [point, device, fs]
    Sfl_f = np.array([[loglog(f, r["freq"], fl[k, d]) for d in range(fl.shape[1])] for k in range(fl.shape[0])])
    white = np.mean(h ** 2 * r["S_w"])
    flick = np.sum(np.mean(h[:, None, None] * np.sqrt(Sfl_f), axis=0) ** 2, axis=0)
    Sx = 5 * (white + flick) / (2 * np.pi * f) ** 2
    ring_free = (2 * np.pi * r["f0"]) ** 2 * Sx
    # V-to-I and bias: frequency noise
    vtoi_free = loglog(f, ln["freq"], ln["fm"]) / f ** 2
    # pump: gated current noise, and the OTA's sampled noise on vdum
    d = pu["t_on"] * fref
    Scp = ln["cp"]
    iw = int(np.argmin(abs(np.log(ln["freq"] / F_WHITE))))
    Sw = Scp[iw]
    Sfl = loglog(f, ln["freq"], np.maximum(Scp - Sw, 1e-300))
    fold = loglog(f, ln["freq"], ln["ota"]) + sum(
        loglog(np.abs(f - k * fref), ln["freq"], ln["ota"]) + loglog(f + k * fref, ln["freq"], ln["ota"])
        for k in range(1, 40))
    S_i = d * Sw + d ** 2 * Sfl + (pu["c_share"] * fref) ** 2 * fold
    pump = (2 * np.pi / icp) ** 2 * S_i * lp
    # filter: R1's noise on vctrl
    filt = (kvco / f) ** 2 * loglog(f, ln["freq"], ln["vf"]) * hp
    return dict(ring=ring_free * hp, vtoi=vtoi_free * hp, pump=pump, filter=filt,
                ring_free=ring_free, d=d, S_cp_white=Sw, white_isf=white)


def rms_ps(f, S, f0):
    return float(np.sqrt(np.trapezoid(S, f)) / (2 * np.pi * f0) * 1e12)


def plot_pn(path, f, pn, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for k, lab in (("ring", "ring devices"), ("vtoi", "V-to-I and bias"), ("pump", "pump and OTA"),
                   ("filter", "filter R1"), ("total", "sum")):
        ax.semilogx(f, 10 * np.log10(pn[k] / 2), lw=2.2 if k == "total" else 1.3,
                    color="k" if k == "total" else None, label=lab)
    ax.set_xlim(F_LO, F_HI)
    ax.set_xlabel("offset from 4 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---- the estimate -------------------------------------------------------------------------------

def estimate(workdir, icp, kvco, r1, c1, c2, n, fref, band, vctrl, plot=None):
    """Every deck, then the budget. kvco None: Kvco from the ISF transient (design aid)."""
    import control
    t0 = time.time()
    cpu0 = os.times()
    check_ring_cell()
    vdd = header_vdd()
    os.makedirs(workdir, exist_ok=True)
    walls = {}

    def timed(name, fn, *a):
        t = time.time()
        x = fn(*a)
        walls[name] = time.time() - t
        return x
    if band is None or vctrl is None:
        band, vctrl = timed("point", find_point, workdir, vdd)
    r = timed("isf", isf, workdir, band, vctrl, vdd)
    kv = r["kvco"] if kvco is None else kvco
    r.update(timed("ring_noise", ring_noise, workdir, band, vctrl, r["vals"]))
    ln = timed("loop_noise", loop_noise, workdir, band, vctrl, r["kn"], r["kp"], r1, c1, c2)
    pu = timed("pulse", pulse, workdir, vctrl, fref)
    L = loop_gain(icp, kv, r1, c1, c2, n)
    _, pm, _, _, wgc, _ = control.stability_margins(L)
    f = np.logspace(np.log10(F_LO), np.log10(F_HI), 600)
    pn = phase_noise(f, r, ln, pu, L, icp, kv, n, fref)
    pn["total"] = pn["ring"] + pn["vtoi"] + pn["pump"] + pn["filter"]
    fout = n * fref
    res = {k: rms_ps(f, pn[k], fout) for k in ("total", "ring", "vtoi", "pump", "filter")}
    for k, x in res.items():
        if not (np.isfinite(x) and x > 0):
            raise JitterError(f"the {k} share came out as {x}: a source is missing")
    cpu1 = os.times()
    out = dict(rj_ps=res["total"], rj_ring_ps=res["ring"], rj_vtoi_ps=res["vtoi"], rj_pump_ps=res["pump"],
               rj_filter_ps=res["filter"], band=band, vctrl=vctrl, f0=r["f0"], kvco_used=kv,
               kvco_ring=r["kvco"], kn=r["kn"], kp=r["kp"], t_on=pu["t_on"], c_share=pu["c_share"],
               duty=pn["d"], fc=wgc / (2 * np.pi), pm_deg=pm, isf_max=float(np.max(np.abs(r["h"]))),
               isf_dc=float(np.mean(r["h"])), shift_max_ps=float(np.max(np.abs(r["shifts"])) * 1e12),
               fit_resid_ps=r["resid_ps"], flicker_devices=len(r["devices"]),
               jitter_wall_s=time.time() - t0, walls=walls,
               cpu_s=(cpu1.children_user + cpu1.children_system + cpu1.user + cpu1.system)
               - (cpu0.children_user + cpu0.children_system + cpu0.user + cpu0.system),
               top_fm=ln["top_fm"], top_cp=ln["top_cp"], f=f, pn=pn)
    if plot:
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        plot_pn(plot, f, pn, f"bosring phase noise by source, an estimate (model/jitter.py), {corner}, "
                f"band {band}, vctrl {vctrl:.3f} V\nrj {res['total']:.2f} ps rms, 10 kHz to 125 MHz: "
                f"ring {res['ring']:.1f}, V-to-I and bias {res['vtoi']:.1f}, pump {res['pump']:.2f}, "
                f"R1 {res['filter']:.2f} ps")
    return out


def header_param(name):
    m = re.search(rf"\b{name}\s*=\s*([\d.eE+-]+)", open(spice.env("SIGNOFF_HEADER")).read())
    if not m:
        raise JitterError(f"no {name} in the header")
    return float(m.group(1))


def lpf_from_ip():
    """R1, C1, C2 as ip/lpf.sp has them at this corner: {value*rscale}, {value*cscale}."""
    unit = {"": 1, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    val = {}
    for line in open(os.path.join(ROOT, "ip", "lpf.sp")):
        m = re.match(r"\s*([RC][12])\s+\S+\s+\S+\s+\{([\d.]+)(meg|[kmunpf]?)\*(rscale|cscale)\}", line, re.I)
        if m:
            val[m.group(1).upper()] = float(m.group(2)) * unit[m.group(3).lower()] * header_param(m.group(4))
    if set(val) != {"R1", "C1", "C2"}:
        raise JitterError(f"ip/lpf.sp: R1, C1, C2 not found as {{value*scale}} ({sorted(val)})")
    return val["R1"], val["C1"], val["C2"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--icp", type=float, required=True)
    ap.add_argument("--kvco", type=float, help="Hz/V; without it, Kvco from the ISF transient (design aid)")
    ap.add_argument("--r1", type=float)
    ap.add_argument("--c1", type=float)
    ap.add_argument("--c2", type=float)
    ap.add_argument("--lpf-ip", action="store_true",
                    help="R1, C1, C2 from ip/lpf.sp, scaled by the header's rscale and cscale (design aid)")
    ap.add_argument("--n", type=int, default=16)
    ap.add_argument("--fref", type=float, default=250e6)
    ap.add_argument("--band", type=int)
    ap.add_argument("--vctrl", type=float)
    ap.add_argument("--plot")
    ap.add_argument("--corner", choices=sorted(CORNERS))
    a = ap.parse_args()
    try:
        if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST") and os.environ.get("SIGNOFF_DIR"):
            wd = os.path.join(os.environ["SIGNOFF_DIR"], "jitter")
        elif a.corner:
            wd = os.path.join(ROOT, "build", "jitter", a.corner)
            design_env(wd, a.corner)
        else:
            raise JitterError("no SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, and no --corner")
        if a.lpf_ip:
            a.r1, a.c1, a.c2 = lpf_from_ip()
        if None in (a.r1, a.c1, a.c2):
            raise JitterError("give --r1, --c1 and --c2, or --lpf-ip")
        r = estimate(wd, a.icp, a.kvco, a.r1, a.c1, a.c2, a.n, a.fref, a.band, a.vctrl, a.plot)
    except JitterError as e:
        print(f"jitter.py: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"# random-jitter ESTIMATE, not a measurement: 10 kHz to 125 MHz at {a.n * a.fref / 1e9:.3f} GHz, "
          f"corner {os.environ.get('SIGNOFF_CORNER', '?')}; ring from a {K_KICKS}-kick ISF and .noise at "
          f"{K_NOISE} bias points of its cycle; V-to-I and bias from .noise as frequency modulation; pump from "
          f".noise gated by the detector's on-time, with the OTA's vdum noise sampled by the switching; "
          f"filter R1 from .noise; all shaped by L(s) (python-control); flicker from BSIM-CMG's default "
          f"coefficients (the kit's cards carry none)")
    print(f"# point: band {r['band']}, vctrl {r['vctrl']:.4f} V, ring {r['f0'] / 1e9:.4f} GHz; Kvco used "
          f"{r['kvco_used'] / 1e9:.3f} GHz/V (ring at the point {r['kvco_ring'] / 1e9:.3f}); df/dV(nbias) "
          f"{r['kn'] / 1e9:.3f} GHz/V, df/dV(pbias) {r['kp'] / 1e9:.3f} GHz/V")
    print(f"# loop: crossover {r['fc'] / 1e6:.2f} MHz, phase margin {r['pm_deg']:.1f} deg; pump on-time "
          f"{r['t_on'] * 1e12:.1f} ps (duty {r['duty']:.4f}), shared C {r['c_share'] * 1e15:.1f} fF; "
          f"R1 {a.r1:.4g} Ohm, C1 {a.c1:.4g} F, C2 {a.c2:.4g} F, Icp {a.icp:.4g} A")
    print(f"# ISF: |h| max {r['isf_max']:.3e} s/C, mean {r['isf_dc']:.3e} s/C, largest kick shift "
          f"{r['shift_max_ps']:.3f} ps, fit residual {r['fit_resid_ps']:.4f} ps rms; "
          f"{r['flicker_devices']} devices with flicker into n0")
    for name, lab in (("top_fm", "V-to-I and bias"), ("top_cp", "pump (on)")):
        print(f"# {lab} at 1 MHz, largest shares of noise power: "
              + ", ".join(f"{d} {100 * x:.0f}%" for d, x in r[name][:5]))
    for k in ("rj_ps", "rj_ring_ps", "rj_vtoi_ps", "rj_pump_ps", "rj_filter_ps"):
        print(f"{k} = {r[k]:.4f}")
    print(f"jitter_wall_s = {r['jitter_wall_s']:.0f}")
    print(f"# CPU seconds (this process and its ngspice runs): {r['cpu_s']:.0f}; wall by step: "
          + ", ".join(f"{k} {v:.0f} s" for k, v in r["walls"].items()))


if __name__ == "__main__":
    main()

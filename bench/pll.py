#!/usr/bin/env python3
"""Loop bench: the whole transistor loop, bench/loop.sp around ip/bosring_core.sp.

    python3 bench/pll.py loop      (run by signoff at each corner of the loop rows)

1. Band: the script's own ring measurement at this corner (bench/ring.sp at vctrl = vdd/2), a
   binary search over band[4:0] as the logic's SEARCH does, ending on the bracketing pair and
   keeping the nearer band (design review, DR-2).
2. Loop: bench/loop.sp from reset, force_mid for T_FORCE, then the pump on (controls released
   on one reference edge), until T_STOP.
3. From the detector's inputs (ref and fb rising edges at vdd/2): phase error e_k = t_fb - t_ref.
   phase_locked = 1 when |e_k| <= 10 ps for at least 64 reference cycles in a row, to the end of
   the transient (the loop settled and stayed); lock_time_ns is the start of that run, from the
   release; static_phase_error_ps = |mean e_k| over its last 64 cycles; power_mw = vdd x mean
   supply current (the ideal 10 uA reference included) over the same 64 cycles.
Prints name = number; exits non-zero when a simulation fails. The model figures (locked,
model_error_pct, wake_relock_ns) need the logic and the models: not printed here yet.
Env: LOOP_TSTEP (default 2e-12), LOOP_TSTOP (default 640e-9: the force, some 300 ns to lock and 64 locked cycles), LOOP_PLOT (a PNG path).
"""
import os, sys, time
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 250e6
N = 16
# force_mid: the operating point already holds vctrl at mid-rail (vmid is on at t = 0), and the
# ring runs from 1 ns, so 40 ns covers the ring's start; a longer force would only cost time
# (docs/review.md, DR-8).
T_FORCE = 40e-9
LOCK_PS = 10.0            # detector phase error bound for lock
LOCK_CYCLES = 64


def fail(msg):
    print(f"pll.py: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    try:
        return spice.env(name)
    except spice.SimError as e:
        fail(str(e))


def ring_freq(band, vc, out):
    """The ring bench's deck at one band and control voltage: frequency in Hz."""
    bits = " ".join(f"b{i}={(band >> i) & 1}" for i in range(5))
    try:
        log, _ = spice.run(os.path.join(out, f"ring_b{band:02d}"), f"ring at band {band}",
                           f"{bits} vc={vc:.5f}", ["bench/ring.sp"], spice.RING_TSTOP)
        t1, t2 = spice.measures(log, ["t1", "t2"])
    except spice.SimError as e:
        fail(f"ring at band {band}: {e}")
    return 4 / (t2 - t1)


def search_band(vdd, target, out):
    """Binary search at vctrl = vdd/2 as the logic does: keep the nearer of the bracketing pair."""
    f = {}
    lo, hi = 0, 31
    while hi - lo > 1:
        mid = (lo + hi) // 2
        f[mid] = ring_freq(mid, vdd / 2, out)
        if f[mid] < target:
            lo = mid
        else:
            hi = mid
    for b in (lo, hi):
        if b not in f:
            f[b] = ring_freq(b, vdd / 2, out)
    band = min((lo, hi), key=lambda b: abs(f[b] - target))
    return band, f


def rising_edges(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def phase_errors(tr, tf, trel):
    """Detector phase error e_k = t_fb - t_ref (ps) of each reference edge after the release,
    paired with the nearest feedback edge, and the index where the last run of cycles with
    |e_k| <= LOCK_PS begins, if that run lasts to the end of the transient and is at least
    LOCK_CYCLES long (None otherwise): the loop settled and stayed."""
    tr = tr[tr > trel]
    tf = tf[tf > trel]
    if len(tr) < LOCK_CYCLES or len(tf) < 2:
        raise ValueError("too few reference or feedback edges after the release")
    tr = tr[tr < tf[-1] + 0.5 * (tf[-1] - tf[-2])]   # reference edges the fb edges cover
    j = np.clip(np.searchsorted(tf, tr), 1, len(tf) - 1)
    near = np.where(np.abs(tf[j] - tr) < np.abs(tf[j - 1] - tr), tf[j], tf[j - 1])
    e = (near - tr) * 1e12
    bad = np.nonzero(np.abs(e) > LOCK_PS)[0]
    start = bad[-1] + 1 if len(bad) else 0
    return tr, e, (start if len(e) - start >= LOCK_CYCLES else None)


def main():
    if len(sys.argv) < 2 or sys.argv[1] != "loop":
        fail("usage: pll.py loop")
    t_start = time.time()
    vdd = float(env("SIGNOFF_VDD"))
    out = os.path.join(env("SIGNOFF_DIR"), "runs")
    tstep = float(os.environ.get("LOOP_TSTEP", "2e-12"))
    tstop = float(os.environ.get("LOOP_TSTOP", "640e-9"))
    target = N * FREF

    band, fmeas = search_band(vdd, target, out)
    print(f"# band search at vctrl = vdd/2: " +
          ", ".join(f"{b}: {fmeas[b]/1e9:.3f} GHz" for b in sorted(fmeas)))
    print(f"band = {band}")
    print(f"band_error_pct = {100 * (fmeas[band] / target - 1):.3f}")

    # release 40 ps after the reference rising edge that follows T_FORCE (ref rises at 0.5 ns + k/fref)
    k = int(np.ceil((T_FORCE - 0.5e-9) * FREF))
    trel = 0.5e-9 + k / FREF + 40e-12
    bits = " ".join(f"b{i}={(band >> i) & 1}" for i in range(5))
    d = os.path.join(out, "loop")
    try:
        log, wall = spice.run(d, "loop bench", f"{bits} fref={FREF:g} trel={trel:.6e} "
                              f"tstop={tstop:g} tstep={tstep:g}",
                              ["ip/bosring_core.sp", "bench/loop.sp"], tstop)
    except spice.SimError as e:
        fail(str(e))
    data = np.loadtxt(os.path.join(d, "loop.dat"), skiprows=1)
    t, vref, vfb, vctrl, idd = data.T
    tr = rising_edges(t, vref, vdd / 2)
    tf = rising_edges(t, vfb, vdd / 2)
    try:
        tr, e, start = phase_errors(tr, tf, trel)
    except ValueError as err:
        fail(str(err))
    print(f"sim_wall_s = {wall:.1f}")
    print(f"sim_s_per_us = {wall / (tstop * 1e6):.1f}")
    print(f"tstep_ps = {tstep * 1e12:g}")
    print(f"vctrl_final_v = {vctrl[-1]:.4f}")
    print(f"last_phase_error_ps = {e[-1]:.2f}")
    np.savetxt(os.path.join(env("SIGNOFF_DIR"), "phase_error.csv"),
               np.column_stack([tr, e]), delimiter=",", header="t_ref_s,error_ps", fmt="%.6e")
    if start is None:
        print("phase_locked = 0")
    else:
        last = slice(len(e) - LOCK_CYCLES, len(e))      # the last 64 locked cycles
        t0, t1 = tr[last][0], tr[last][-1] + 1 / FREF
        sel = (t >= t0) & (t < t1)
        p = -vdd * np.trapezoid(idd[sel], t[sel]) / (t[sel][-1] - t[sel][0])
        print("phase_locked = 1")
        print(f"lock_time_ns = {(tr[start] - trel) * 1e9:.1f}")
        print(f"locked_cycles = {len(e) - start}")
        print(f"static_phase_error_ps = {abs(np.mean(e[last])):.3f}")
        print(f"mean_phase_error_ps = {np.mean(e[last]):.3f}")
        print(f"phase_error_rms_ps = {np.std(e[last]):.3f}")
        print(f"power_mw = {p * 1e3:.4f}")
    print(f"wall_s = {time.time() - t_start:.0f}")
    png = os.environ.get("LOOP_PLOT") or os.path.join(env("SIGNOFF_DIR"), "lock.png")
    plot(png, t, vctrl, tr, e, trel, start)


def plot(png, t, vctrl, tr, e, trel, start):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    step = max(1, len(t) // 20000)
    ax[0].plot(t[::step] * 1e9, vctrl[::step], lw=0.8)
    ax[0].set_ylabel("vctrl (V)")
    ax[0].axvline(trel * 1e9, color="grey", ls=":", lw=0.8)
    ax[1].plot(tr * 1e9, e, ".", ms=2)
    ax[1].set_ylabel("ref-to-fb (ps)")
    ax[1].set_ylim(-200, 200)
    ax[1].axhspan(-LOCK_PS, LOCK_PS, color="green", alpha=0.15)
    if start is not None:
        ax[1].axvline(tr[start] * 1e9, color="green", lw=0.8)
    ax[1].set_xlabel("time (ns)")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    ax[0].set_title(f"bosring transistor loop, {corner}, 250 MHz reference (bench/pll.py loop)")
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main()

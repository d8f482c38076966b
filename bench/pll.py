#!/usr/bin/env python3
"""Loop bench: the whole transistor loop, bench/loop.sp around ip/bosring_core.sp.

    python3 bench/pll.py loop      (run by signoff at each corner of the loop rows)

The run starts as near the locked state as ideal control sources allow (architecture,
"Frequency plan and loop": the zero's 127 ns tail sets how long any settling takes), so that
the 64 locked cycles fit in about 300 ns of simulation:
1. Band: the script's own ring measurement at this corner (bench/ring.sp at vctrl = vdd/2), a
   binary search over band[4:0] as the logic's SEARCH does, ending on the bracketing pair and
   keeping the nearer band (design review, DR-2). The same deck at vdd/2 + 20 mV gives the band's
   gain, and from both the control voltage v_est that gives N fref.
2. Open loop: bench/loop.sp with C1 and C2 charged to v_est and the pump off, the ring and
   divider started together (ring_en, div_rst): the core's own frequency at v_est, from its fb
   edges, corrects v_est to v_lock; and D, the time from the start to the first rising fb edge.
3. Closed loop: bench/loop.sp with C1 and C2 at v_lock, the ring and divider started D before a
   reference edge, so the first fb edge meets it, and the detector and pump released 40 ps after
   the reference edge before; run for T_RUN.
4. From the detector's inputs (ref and fb rising edges at vdd/2): phase error e_k = t_fb - t_ref.
   phase_locked = 1 when |e_k| <= 10 ps for at least 64 reference cycles in a row, to the end of
   the transient (the loop settled and stayed); lock_time_ns is the start of that run, from the
   release; static_phase_error_ps = |mean e_k| over its last 64 cycles, with the means of the
   window's two halves (settled when they agree within 0.3 ps, design review RV-3);
   power_mw = vdd x mean supply current (the ideal 10 uA reference included) over the same cycles.
Prints name = number; exits non-zero when a simulation fails. The figures that need the logic
and the models (locked, the step and wake benches) are not printed here.
Env: LOOP_TSTEP (default 2e-12), LOOP_TRUN (closed-loop time after the release, default 300e-9),
LOOP_PLOT (a PNG path).
"""
import os, sys, time
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 250e6
N = 16
T_RUN = 300e-9            # closed loop after the release: 75 reference cycles, 64 of them locked
T_OPEN = 22e-9            # open-loop run: the first fb edge near 5 ns, then four fb periods
DV_GAIN = 0.02            # the band's gain from the ring deck at vdd/2 and vdd/2 + 20 mV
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


def ring_freq(band, vc, out, tag="mid"):
    """The ring bench's deck at one band and control voltage: frequency in Hz."""
    bits = " ".join(f"b{i}={(band >> i) & 1}" for i in range(5))
    try:
        log, _ = spice.run(os.path.join(out, f"ring_b{band:02d}_{tag}"), f"ring at band {band}",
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


def run_core(d, title, bits, tring, trel, tstop, tstep, v0):
    """One run of bench/loop.sp; returns its columns and the wall seconds of the run."""
    ic = f".ic v(vctrl)={v0:.6f} v(xcore.xlpf.nz)={v0:.6f}"
    try:
        log, wall = spice.run(d, title, f"{bits} fref={FREF:g} tring={tring:.6e} trel={trel:.6e} "
                              f"tstop={tstop:.6e} tstep={tstep:g}",
                              ["ip/bosring_core.sp", "bench/loop.sp"], tstop, lines=[ic])
    except spice.SimError as e:
        fail(str(e))
    return np.loadtxt(os.path.join(d, "loop.dat"), skiprows=1).T, wall


def main():
    if len(sys.argv) >= 2 and sys.argv[1] == "model":
        # the model bench: blocks measured at the corner, models fitted, RTL and models in
        # Verilator (bench/model/run.py)
        import importlib.util
        spec = importlib.util.spec_from_file_location(
            "model_bench", os.path.join(ROOT, "bench", "model", "run.py"))
        model_bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(model_bench)
        return model_bench.main()
    if len(sys.argv) < 2 or sys.argv[1] != "loop":
        fail("usage: pll.py loop | model")
    t_start = time.time()
    vdd = float(env("SIGNOFF_VDD"))
    out = os.path.join(env("SIGNOFF_DIR"), "runs")
    tstep = float(os.environ.get("LOOP_TSTEP", "2e-12"))
    trun = float(os.environ.get("LOOP_TRUN", str(T_RUN)))
    target = N * FREF

    # 1. band and the band's gain, from the ring deck
    band, fmeas = search_band(vdd, target, out)
    print(f"# band search at vctrl = vdd/2: " +
          ", ".join(f"{b}: {fmeas[b]/1e9:.3f} GHz" for b in sorted(fmeas)))
    print(f"band = {band}")
    print(f"band_error_pct = {100 * (fmeas[band] / target - 1):.3f}")
    kvco = (ring_freq(band, vdd / 2 + DV_GAIN, out, "gain") - fmeas[band]) / DV_GAIN
    if kvco <= 0:
        fail(f"band {band}: gain {kvco:g} Hz/V is not positive")
    v_est = vdd / 2 + (target - fmeas[band]) / kvco
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_ring_deck_v = {v_est:.5f}")
    bits = " ".join(f"b{i}={(band >> i) & 1}" for i in range(5))

    # 2. open loop at v_est: the core's own frequency and the start-to-first-fb delay D
    t0 = 1e-9
    (t, vref, vfb, vctrl, idd), wall_open = run_core(
        os.path.join(out, "open"), "loop bench, open loop", bits, t0, 2 * T_OPEN, T_OPEN, tstep, v_est)
    tf = rising_edges(t, vfb, vdd / 2)
    tf = tf[tf > t0]
    if len(tf) < 4:
        fail("open loop: fewer than four rising fb edges")
    f_open = N * (len(tf) - 2) / (tf[-1] - tf[1])   # from the second edge: the start is settled
    delay = tf[0] - t0
    v_lock = v_est + (target - f_open) / kvco
    print(f"f_open_ghz = {f_open / 1e9:.5f}")
    print(f"start_to_fb_ns = {delay * 1e9:.4f}")
    print(f"open_vctrl_drift_mv = {1e3 * (vctrl[-1] - vctrl[0]):.3f}")
    print(f"vctrl_start_v = {v_lock:.5f}")

    # 3. closed loop: fb's first edge on the reference edge after the release
    tref1 = 0.5e-9 + 10e-12 + 1 / FREF               # the second reference rising edge, at vdd/2
    trel = tref1 + 40e-12
    delay_lock = delay - N / f_open + N / target     # D with the ring at N fref
    tring = tref1 + 1 / FREF - delay_lock
    if not 0.2e-9 < tring < trel:
        fail(f"start {tring:g} s is not before the release {trel:g} s")
    tstop = trel + trun
    d = os.path.join(out, "loop")
    (t, vref, vfb, vctrl, idd), wall = run_core(d, "loop bench", bits, tring, trel, tstop, tstep, v_lock)
    tr = rising_edges(t, vref, vdd / 2)
    tf = rising_edges(t, vfb, vdd / 2)
    try:
        tr, e, start = phase_errors(tr, tf, trel)
    except ValueError as err:
        fail(str(err))
    print(f"sim_wall_s = {wall:.1f}")
    print(f"open_wall_s = {wall_open:.1f}")
    print(f"sim_s_per_us = {wall / (tstop * 1e6):.1f}")
    print(f"tstep_ps = {tstep * 1e12:g}")
    print(f"first_phase_error_ps = {e[0]:.2f}")
    print(f"peak_phase_error_ps = {np.max(np.abs(e)):.2f}")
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
        half = LOCK_CYCLES // 2
        m1, m2 = np.mean(e[last][:half]), np.mean(e[last][half:])
        print("phase_locked = 1")
        print(f"lock_time_ns = {(tr[start] - trel) * 1e9:.1f}")
        print(f"locked_cycles = {len(e) - start}")
        print(f"static_phase_error_ps = {abs(np.mean(e[last])):.3f}")
        print(f"mean_phase_error_ps = {np.mean(e[last]):.3f}")
        print(f"first_half_mean_ps = {m1:.3f}")
        print(f"second_half_mean_ps = {m2:.3f}")
        print(f"halves_agree = {int(abs(m1 - m2) <= 0.3)}")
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
    lim = max(25.0, min(250.0, 1.2 * float(np.max(np.abs(e)))))
    ax[1].set_ylim(-lim, lim)
    ax[1].axhspan(-LOCK_PS, LOCK_PS, color="green", alpha=0.15)
    if start is not None:
        ax[1].axvline(tr[start] * 1e9, color="green", lw=0.8)
    ax[1].set_xlabel("time (ns)")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    ax[0].set_title(f"bosring transistor loop, {corner}, 250 MHz, from a start near lock (bench/pll.py loop)", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The unit rule's check (design review RV-13): runs bench/blocks/unit_rule.sp through
bench/blocks/run.sh at one corner and prints, for the pump mirror's DC current and its noise
current at 1 MHz and for the ring stage's rising, falling and mean delay, the mean and sigma of
the units form (one instance of m = 10, draw / sqrt(10)) and of the separate form (ten instances,
15 mV each) over the deck's 100 fixed seeds, and the ratio of the sigmas.

    python3 bench/blocks/unit_rule.py [tt|ss|ff]

Checks, each printed: the nominal part (mu = 0) gives the same figures in both forms; every seed
draws a different part (100 distinct currents in each form); seed 1 drawn again repeats itself;
every transient reached its stop and every delay was measured. Exits 1 when a check fails.
The ratio of two sigmas from 100 seeds each lies within the printed 95% band when the two
spreads are the same (F distribution, 99 and 99 degrees of freedom).
"""
import os, re, resource, subprocess, sys, time

import numpy as np
from scipy import stats

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = "bench/blocks/unit_rule.sp"
NSEED = int(re.search(r"^let nseed = (\d+)", open(os.path.join(ROOT, DECK)).read(), re.M).group(1))
NAMES = {"dc": ("mirror DC current", "uA"), "noise": ("mirror noise current at 1 MHz", "pA/rtHz"),
         "rise": ("stage delay, output rising (P starve)", "ps"),
         "fall": ("stage delay, output falling (N starve)", "ps"), "delay": ("stage delay, mean of the two", "ps")}


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    t0 = time.time()
    out = os.path.join(ROOT, "build", "blocks", f"unit_rule-{corner}")
    r = subprocess.run([os.path.join(ROOT, "bench", "blocks", "run.sh"), DECK, corner],
                       cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, OUT=out))
    log = r.stdout + r.stderr
    open(os.path.join(out, "unit_rule.log"), "w").write(log)
    wall = time.time() - t0
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    ok = True

    def check(name, good, text):
        nonlocal ok
        print(f"check {name}: {'ok' if good else 'FAILED'}: {text}")
        ok = ok and good

    rows = {}
    for m in re.finditer(r"^r (\d+) (\d+) (dc|noise|tran) (.*)$", log, re.M):
        k, s, kind = int(m.group(1)), int(m.group(2)), m.group(3)
        rows.setdefault(k, {"seed": s})[kind] = [float(x) for x in m.group(4).split()]
    if r.returncode != 0 or "unit_rule_done" not in log:
        print(f"unit_rule.py: the deck did not finish (exit {r.returncode}; {out}/unit_rule.log)",
              file=sys.stderr)
        sys.exit(1)
    complete = [k for k in range(NSEED + 2) if all(x in rows.get(k, {}) for x in ("dc", "noise", "tran"))]
    check("every_line", len(complete) == NSEED + 2, f"{len(complete)} of {NSEED + 2} runs complete")
    if len(complete) != NSEED + 2:
        sys.exit(1)
    # per run: units form first, separate form second
    fig, diff = {}, {}
    for k, row in rows.items():
        ru, fu, rs, fs, te, dr, df = row["tran"]
        fig[k] = {"dc": tuple(row["dc"][:2]), "noise": tuple(row["noise"][:2]),
                  "rise": (ru, rs), "fall": (fu, fs), "delay": ((ru + fu) / 2, (rs + fs) / 2), "te": te}
        # units less separate, as the deck computes it (its own digits: 0 prints as 0)
        diff[k] = {"dc": row["dc"][2], "noise": row["noise"][2], "rise": dr, "fall": df,
                   "delay": (dr + df) / 2}
    check("transient_stop", all(fig[k]["te"] >= 399.9 for k in fig), "every transient reached 400 ps")
    check("delays_measured", all(0 < v < 200 for k in fig for q in ("rise", "fall") for v in fig[k][q]),
          "every delay measured (0 to 200 ps)")
    nom = fig[0]
    for q in NAMES:
        rel = abs(diff[0][q]) / abs(nom[q][1])
        check(f"nominal_{q}", rel < 1e-6,
              f"mu = 0: units {nom[q][0]:.6g}, separate {nom[q][1]:.6g} {NAMES[q][1]}, units less "
              f"separate {diff[0][q]:.3g} (relative {rel:.1e})")
    seeds = range(1, NSEED + 1)
    print(f"# seeds: {rows[1]['seed']} to {rows[NSEED]['seed']} (setseed k; mc_source), and seed "
          f"{rows[NSEED + 1]['seed']} drawn again")
    for form, i in (("units", 0), ("separate", 1)):
        vals = [fig[k]["dc"][i] for k in seeds]
        distinct = len({tuple(fig[k][q][i] for q in NAMES) for k in seeds})
        check(f"distinct_draws_{form}", distinct == NSEED,
              f"{distinct} distinct parts of {NSEED} seeds (DC current, noise and delays together; "
              f"seed 1 {vals[0]:.4f}, seed 2 {vals[1]:.4f}, seed 3 {vals[2]:.4f} uA)")
    again = all(fig[NSEED + 1][q] == fig[1][q] for q in NAMES)
    check("seed_repeats", again, f"seed 1 again: {fig[NSEED + 1]['dc'][0]:.6f} and "
          f"{fig[NSEED + 1]['dc'][1]:.6f} uA against {fig[1]['dc'][0]:.6f} and {fig[1]['dc'][1]:.6f}")
    lo, hi = (np.sqrt(stats.f.ppf(p, NSEED - 1, NSEED - 1)) for p in (0.025, 0.975))
    print(f"# {NSEED} seeds a form; sigma ratio units / separate, 95% band if the spreads are equal: "
          f"{lo:.3f} to {hi:.3f}")
    print("# quantity: mean and sigma (units form, m = 10), mean and sigma (separate form), ratio")
    for q, (what, unit) in NAMES.items():
        u = np.array([fig[k][q][0] for k in seeds])
        s = np.array([fig[k][q][1] for k in seeds])
        ratio = np.std(u, ddof=1) / np.std(s, ddof=1)
        print(f"# {what} ({unit}), nominal {nom[q][0]:.6g}")
        print(f"{q}_units_mean = {np.mean(u):.6g}")
        print(f"{q}_units_sigma = {np.std(u, ddof=1):.4g}")
        print(f"{q}_separate_mean = {np.mean(s):.6g}")
        print(f"{q}_separate_sigma = {np.std(s, ddof=1):.4g}")
        print(f"{q}_sigma_ratio = {ratio:.3f}{'' if lo <= ratio <= hi else '   (outside the 95% band)'}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()

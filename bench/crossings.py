#!/usr/bin/env python3
"""Crossings run: each leaf's shortest bench where the ranges cross"""
import argparse
import concurrent.futures
import csv
import datetime
import glob
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/bosring.toml"
JOBS = 3
RANGE_GHZ = (3.52, 4.48)
BLOCKS = ["pfd", "pdwide", "reflost", "cp", "ota", "lpf", "vmid", "bias", "vtoi", "ring",
          "phase_buf", "div16", "divload"]


@dataclass(frozen=True)
class Point:
    name: str
    process: str
    vdd: float
    temp: float
    scale: float
    crossing: str


POINTS = [
    Point("ss-cold", "ss", 0.665, -40, 1.2, "slow and cold"),
    Point("ff-hot", "ff", 0.665, 125, 0.8, "fast and hot at low supply"),
    Point("ss-rc08", "ss", 0.665, 125, 0.8, "passives against transistors: slow devices, R and C low"),
    Point("ff-rc12", "ff", 0.735, -40, 1.2, "passives against transistors: fast devices, R and C high"),
]


@dataclass(frozen=True)
class Limit:
    low: float = None
    high: float = None
    magnitude: bool = False

    def met(self, value):
        x = abs(value) if self.magnitude else value
        return (self.low is None or x >= self.low) and (self.high is None or x <= self.high)

    def text(self):
        what = "magnitude " if self.magnitude else ""
        if self.low is not None and self.high is not None:
            if self.low == self.high:
                return f"{what}equal to {self.low:g}"
            return f"{what}{self.low:g} to {self.high:g}"
        if self.high is not None:
            return f"{what}at most {self.high:g}"
        return f"{what}at least {self.low:g}"


@dataclass(frozen=True)
class Figure:
    name: str
    blocks: str
    limit: Limit
    source: str
    unit: str = ""


@dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    signoff: bool = False
    valid: tuple = ()
    own_checks: bool = False

    def label(self):
        return f"signoff bench {self.name}" if self.signoff else f"bench/blocks/{self.name}.sp"


def row(name):
    return f"row {name}"


def plan(block):
    return f"plan, {block} budget"


# The benches, longest first so that three workers finish together
BENCHES = [
    Bench("ring", signoff=True, figures=(
        Figure("f_low_ghz", "ring, vtoi, bias", Limit(high=3.52), row("range_low"), "GHz"),
        Figure("f_high_ghz", "ring, vtoi, bias", Limit(low=4.48), row("range_high"), "GHz"),
        Figure("overlap_min_pct", "ring, vtoi, bias", Limit(low=1), row("band_overlap"), "%"),
        Figure("monotonic", "vtoi, ring", Limit(low=1), plan("vtoi")),
        Figure("kvco_per_v_min_in_range", "vtoi", Limit(low=0.32), plan("vtoi"), "/V"),
        Figure("kvco_per_v_max_in_range", "vtoi", Limit(high=0.6), plan("vtoi"), "/V"),
        Figure("step_max_pct_in_range", "vtoi", Limit(high=4), plan("vtoi"), "%"),
    )),
    Bench("vmid", valid=(("tran_stop_ns", 320), ("tran2_stop_ns", 1210)), figures=(
        Figure("leak_off_na", "vmid", Limit(high=0.5), plan("vmid"), "nA"),
        Figure("settle_err_1200ns_from0_mv", "vmid, lpf", Limit(high=5, magnitude=True), plan("vmid"), "mV"),
        Figure("settle_err_1200ns_fromvdd_mv", "vmid, lpf", Limit(high=5, magnitude=True), plan("vmid"), "mV"),
    )),
    Bench("div16", own_checks=True, valid=(("tran_stop_ns", 18e-9), ("meas_failed", 0)), figures=(
        Figure("rule_misses", "div16", Limit(high=0), plan("div16")),
    )),
    Bench("holdover", signoff=True, figures=(
        Figure("droop_mv", "reflost", Limit(high=10), row("holdover_droop") + " (the project's own)", "mV"),
        Figure("false_trip", "reflost", Limit(high=0), plan("lost-reference flop")),
        Figure("pump_opened", "reflost", Limit(low=1), plan("lost-reference flop")),
        Figure("trip_margin_ns", "reflost, div16", Limit(low=1), row("holdover_trip_margin") + " (the project's own)", "ns"),
    )),
    Bench("pdwide", own_checks=True, valid=(("tran_stop_ns", 61),), figures=(
        Figure("pulses_misread", "pdwide", Limit(high=0), "plan, pd_wide (the deck's sequence)"),
        Figure("threshold_from0_ps", "pdwide", Limit(150, 250), "plan, pd_wide (about 200 ps)", "ps"),
        Figure("threshold_from1_ps", "pdwide", Limit(150, 250), "plan, pd_wide (about 200 ps)", "ps"),
    )),
    Bench("pfd", valid=(("tran_stop_ns", 9),), figures=(
        Figure("reset_pulse_ps", "pfd", Limit(30, 45), plan("pfd"), "ps"),
        Figure("up_upb_skew_ps", "pfd", Limit(high=1, magnitude=True), plan("pfd"), "ps"),
        Figure("charge_at_0_as_phase_ps", "pfd, cp", Limit(high=4, magnitude=True),
               "plan, static phase error (nominal part)", "ps"),
    )),
    Bench("ota", valid=(("tran_stop_ns", 12),), figures=(
        Figure("ota_offset_max_mv", "ota", Limit(high=5), plan("ota"), "mV"),
        Figure("ota_loaded_offset_mv", "ota", Limit(high=5), plan("ota"), "mV"),
    )),
    Bench("phase_buf_sigma", figures=(
        Figure("rise_delay_sigma_ps", "phase_buf", Limit(high=0.4), plan("phase_buf"), "ps"),
        Figure("fall_delay_sigma_ps", "phase_buf", Limit(high=0.4), plan("phase_buf"), "ps"),
    )),
    Bench("divload_charge", figures=(
        Figure("divload_over_div16", "divload", Limit(1, 1), plan("divload")),
    )),
    Bench("phase_buf", valid=(("tran_stop_ns", 3.2e-9), ("meas_failed", 0)), figures=(
        Figure("duty50_out_pct", "phase_buf", Limit(45, 55), row("duty_low, duty_high") + " (the buffer alone)", "%"),
        Figure("duty50_aux_out_pct", "phase_buf", Limit(45, 55), row("duty_low, duty_high") + " (the buffer alone)", "%"),
    )),
    Bench("cp", figures=(
        Figure("icp_lo_ua", "cp", Limit(45, 55), plan("cp"), "uA"),
        Figure("icp_hi_ua", "cp", Limit(45, 55), plan("cp"), "uA"),
        Figure("mismatch_lo_pct", "cp", Limit(high=10), row("pump_window") + " (the pump alone)", "%"),
        Figure("mismatch_hi_pct", "cp", Limit(high=10), row("pump_window") + " (the pump alone)", "%"),
        Figure("leak_en0_na", "cp", Limit(high=2), plan("cp"), "nA"),
    )),
]

# Budget items that these benches do not measure, written into the page as such
NOT_JUDGED = [
    "pfd: operation to 300 MHz and the charge's linearity through 0 ps (bench/blocks/pfd.sp prints both "
    "gains, and the plan gives no number for them)",
    "cp: the locked offset at the window's ends and the current that the bias block delivers (the pump "
    "bench, several minutes a point); bench/blocks/cp.sp feeds ib from an ideal 10 uA",
    "vmid: the kick at release, which no deck measures",
    "bias: judged only through the V-to-I's current, in the ring bench's range rows",
    "vtoi: the vctrl input's leakage, its share of the jitter estimate and its fast start",
    "ring: the stop state and the first edge after en (bench/blocks/ring_restart.sp prints the delay "
    "with no limit)",
]

# Pending keys that already cover a figure's miss at the corners
CORNER_PENDING = {
    "reset_pulse_ps": "pfd-reset-pulse",
    "up_upb_skew_ps": "pfd-reset-pulse",
    "settle_err_1200ns_from0_mv": "vmid-preset-time",
    "settle_err_1200ns_fromvdd_mv": "vmid-preset-time",
    "divload_over_div16": "divload-charge",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text):
    """Every `name = number` line of a log; a line whose value is not a number is left out."""
    out = {}
    for name, value in re.findall(rf"^\s*([A-Za-z_]\w*) = ({NUMBER})\s*$", text, re.M):
        out[name] = float(value)
    return out


def delay_sigmas(text):
    """rise and fall delay sigma from bench/blocks/phase_buf_sigma.sp's two lines."""
    out = {}
    for edge, sigma in re.findall(rf"^(rise|fall)_delay_ps mean {NUMBER} sigma ({NUMBER})\s*$", text, re.M):
        out[f"{edge}_delay_sigma_ps"] = float(sigma)
    return out


def pulses_misread(text, expected=15):
    """Pulses of bench/blocks/pdwide.sp's sequence read wrong; None if the sequence is not all printed."""
    oks = re.findall(r"^pulse at .*\(expected [01](?:\.\d+)?, ok = ([01])\)\s*$", text, re.M)
    if len(oks) != expected:
        return None
    return float(oks.count("0"))


def tuning_in_range(rows, band_range=RANGE_GHZ):
    """Least and largest Kvco/f and largest step of the bands that reach into the output range.

    rows: (band, vctrl, f_ghz) from the ring bench's tuning CSV, three points a band. Kvco/f is
    (f_high - f_low) / window / f_mid; a step is f_mid(b + 1) / f_mid(b) - 1, taken where either
    band reaches into the range."""
    bands = {}
    for band, vctrl, f in rows:
        bands.setdefault(int(band), []).append((float(vctrl), float(f)))
    if not bands:
        raise ValueError("no tuning points")
    curve = {}
    for band, points in bands.items():
        if len(points) != 3:
            raise ValueError(f"band {band} has {len(points)} points, not 3")
        (v_low, f_low), (_, f_mid), (v_high, f_high) = sorted(points)
        curve[band] = (f_low, f_mid, f_high, v_high - v_low)
    if sorted(curve) != list(range(len(curve))):
        raise ValueError("the bands are not 0 to N - 1")
    reach = {b for b, (lo, _, hi, _) in curve.items() if hi >= band_range[0] and lo <= band_range[1]}
    if not reach:
        raise ValueError("no band reaches into the range")
    kvco = [(hi - lo) / window / mid for b, (lo, mid, hi, window) in curve.items() if b in reach]
    steps = [100 * (curve[b + 1][1] / curve[b][1] - 1) for b in curve
             if b + 1 in curve and (b in reach or b + 1 in reach)]
    return {"kvco_per_v_min_in_range": min(kvco), "kvco_per_v_max_in_range": max(kvco),
            "step_max_pct_in_range": max(steps) if steps else None}


@dataclass
class Run:
    bench: Bench
    point: Point
    folder: str
    rc: int = None
    wall: float = 0.0
    values: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    own_checks_failed: bool = False


@dataclass
class Line:
    blocks: str
    figure: str
    bench: str
    point: str
    value: str
    limit: str
    source: str
    status: str


def signoff_folder(folder):
    """signoff empties its --out folder and refuses one that holds other files: a folder of its own."""
    return os.path.join(folder, "signoff")


def command(bench, point, folder, signoff="signoff"):
    if bench.signoff:
        return [signoff, "sim", CONFIG, bench.name, "--corner", point.process,
                "--at", f"vdd={point.vdd:g}", "--at", f"temp={point.temp:g}",
                "--at", f"rscale={point.scale:g}", "--at", f"cscale={point.scale:g}",
                "--out", signoff_folder(folder), "-j", "1"], {}
    return (["bench/blocks/run.sh", f"bench/blocks/{bench.name}.sp", point.process],
            {"VDD": f"{point.vdd:g}", "TEMP": f"{point.temp:g}", "RSCALE": f"{point.scale:g}",
             "CSCALE": f"{point.scale:g}", "OUT": folder})


def bench_output(run, log):
    """The text that holds the bench's figures: the deck's log, or the signoff command's own."""
    if not run.bench.signoff:
        return log
    found = glob.glob(os.path.join(signoff_folder(run.folder), "spec", run.bench.name, "*", "command.log"))
    if len(found) != 1:
        said = [l for l in log.splitlines() if l.startswith(("SIGNOFF", f"{run.bench.name} "))]
        run.problems.append(f"no command log from signoff ({' '.join(said) or 'nothing said'})")
        return ""
    return open(found[0]).read()


def read_values(run, log):
    text = bench_output(run, log)
    values = figures(text)
    if run.bench.name == "phase_buf_sigma":
        values.update(delay_sigmas(text))
    if run.bench.name == "pdwide":
        misread = pulses_misread(text)
        if misread is not None:
            values["pulses_misread"] = misread
    if run.bench.name == "ring":
        found = glob.glob(os.path.join(signoff_folder(run.folder), "spec", "ring", "*", "tuning_*.csv"))
        if len(found) == 1:
            with open(found[0]) as stream:
                rows = [(r["band"], r["vctrl"], r["f_ghz"]) for r in csv.DictReader(stream)]
            try:
                values.update({k: v for k, v in tuning_in_range(rows).items() if v is not None})
            except (ValueError, KeyError) as error:
                run.problems.append(f"tuning table: {error}")
        else:
            run.problems.append("no tuning table")
    return values


def check_run(run):
    """The run's own validity: its exit, its transient's end and its measures."""
    for name, least in run.bench.valid:
        value = run.values.get(name)
        if value is None:
            run.problems.append(f"{name} not printed")
        elif name == "meas_failed" and value > least:
            run.problems.append(f"{value:g} measures failed")
        elif name != "meas_failed" and value < least * 0.999:
            run.problems.append(f"{name} = {value:g}, short of {least:g}")
    if run.rc and not run.bench.signoff:
        if run.bench.own_checks and not run.problems:
            run.own_checks_failed = True
        else:
            run.problems.append(f"exit {run.rc}")


def run_one(run, signoff, say):
    if os.path.isdir(run.folder):
        shutil.rmtree(run.folder)
    os.makedirs(run.folder)
    argv, extra = command(run.bench, run.point, run.folder, signoff)
    say(f"start {run.bench.label()} at {run.point.name}")
    start = time.time()
    with open(os.path.join(run.folder, "run.log"), "w") as log:
        result = subprocess.run(argv, cwd=ROOT, env={**os.environ, **extra}, stdout=log,
                                stderr=subprocess.STDOUT)
    run.wall = time.time() - start
    run.rc = result.returncode
    text = open(os.path.join(run.folder, "run.log"), errors="replace").read()
    run.values = read_values(run, text)
    check_run(run)
    state = "; ".join(run.problems) or ("its own checks failed" if run.own_checks_failed else "ran")
    say(f"done  {run.bench.label()} at {run.point.name}: {run.wall:.0f} s, exit {run.rc}, {state}")
    return run


def judge(run):
    lines = []
    blocks = ", ".join(dict.fromkeys(b for f in run.bench.figures for b in f.blocks.split(", ")))
    for fig in run.bench.figures:
        value = run.values.get(fig.name)
        if value is None:
            shown, status = "not printed", "missed (stops working)"
        else:
            shown = f"{value:.4g}"
            status = "met" if fig.limit.met(value) else "missed"
            if run.problems:
                status += " (run not valid)"
        lines.append(Line(fig.blocks, fig.name, run.bench.label(), run.point.name, shown,
                          f"{fig.limit.text()} {fig.unit}".strip(), fig.source, status))
    if run.own_checks_failed:
        lines.append(Line(blocks, "own checks", run.bench.label(), run.point.name, f"exit {run.rc}",
                          "exit 0", "the deck's own checks", "missed"))
    if run.problems:
        lines.append(Line(blocks, "run", run.bench.label(), run.point.name, "; ".join(run.problems),
                          "exit 0, transient to its end, every measure", "the bench", "missed (stops working)"))
    return lines


def pending_keys(path=os.path.join(ROOT, "signoff", "pending")):
    """The keys that stand on the pending list."""
    if not os.path.exists(path):
        return set()
    return {line.split()[0] for line in open(path) if line.strip() and not line.startswith("#")}


def pending_for(line, keys):
    """Pending keys that cover a miss: the corners' own, or the crossing's."""
    first = line.blocks.split(", ")[0]
    wanted = [CORNER_PENDING.get(line.figure), f"crossing-{first}-{line.point}"]
    return ", ".join(k for k in wanted if k and k in keys) or "none"


def block_order(line):
    first = line.blocks.split(", ")[0]
    return BLOCKS.index(first) if first in BLOCKS else len(BLOCKS)


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.rstrip("\n") if result.returncode == 0 else ""


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    return found.group(1) if found else "unknown"


def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c).replace("|", r"\|") for c in r) + " |" for r in rows]
    return out


def write_page(path, runs, lines, wall, argv, work):
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    tree = f"with uncommitted changes ({', '.join(l[3:] for l in dirty.splitlines())})" if dirty else "clean"
    missed = [l for l in lines if l.status != "met"]
    points = {p.name for p in (r.point for r in runs)}
    text = [
        "# bosring: the crossings",
        "",
        "Generated by bench/crossings.py (`make crossings`); do not edit by hand.",
        "",
        "The corners pair slow devices with a low supply, heat and high R and C, and fast devices with "
        "a high supply, cold and low R and C. The specification's ranges also allow the pairs in "
        "between, so each leaf's shortest bench that judges it is run once at the four points below, "
        "outside CI. A figure is judged against the specification's row where one stands on it, and "
        "otherwise against the block's budget in the architecture (plan). A bench that fails, stops "
        "short or prints no figure that can be read is written as missed (stops working). You rerun "
        "it with `make crossings`, which rewrites this page.",
        "",
        f"- Command: `{' '.join(argv)}`, at most {JOBS} simulations at a time",
        f"- Commit: {head}, checkout {tree}",
        f"- Run: {datetime.date.today().isoformat()}, {wall / 60:.1f} minutes of wall time, ngspice "
        f"{ngspice_version()}, kit under {os.environ.get('PDK_ROOT', 'PDK_ROOT unset')}",
        "- Block decks run through bench/blocks/run.sh with VDD, TEMP, RSCALE and CSCALE set; signoff "
        f"benches through `signoff sim {CONFIG} BENCH --corner P --at vdd=V --at temp=T --at rscale=S "
        f"--at cscale=S`. Logs: {work}/POINT/BENCH.",
        "",
        "## Points",
        "",
    ]
    text += table(["Point", "Process", "vdd (V)", "Temperature (C)", "rscale, cscale", "Crossing"],
                  [[p.name, p.process, f"{p.vdd:g}", f"{p.temp:g}", f"{p.scale:g}", p.crossing]
                   for p in POINTS if p.name in points])
    text += ["", "## Summary", "",
             f"{len(lines)} figures, {len(missed)} missed, over {len(runs)} runs.", ""]
    summary = []
    names = [p.name for p in POINTS if p.name in points]
    for block in BLOCKS:
        mine = [l for l in lines if block in l.blocks.split(", ")]
        if not mine:
            continue
        benches = ", ".join(dict.fromkeys(l.bench for l in mine))
        cells = []
        for name in names:
            here = [l for l in mine if l.point == name]
            bad = [l for l in here if l.status != "met"]
            cells.append(f"{len(bad)} of {len(here)} missed" if bad else f"met ({len(here)})")
        summary.append([block, benches, *cells])
    text += table(["Block", "Bench", *names], summary)
    text += ["", "## Misses", ""]
    if missed:
        keys = pending_keys()
        text += ["Pending names the key of signoff/pending that covers the miss, either the corners' own or "
                 "crossing-BLOCK-POINT, as the list stood when this page was written.", ""]
        text += table(["Blocks", "Figure", "Bench", "Point", "Value", "Limit", "From", "Status", "Pending"],
                      [[l.blocks, l.figure, l.bench, l.point, l.value, l.limit, l.source, l.status,
                        pending_for(l, keys)]
                       for l in sorted(missed, key=lambda l: (block_order(l), l.figure, names.index(l.point)))])
    else:
        text += ["None."]
    text += ["", "## Every figure", "",
             "A row is the specification's (the locked limits) or, where marked, the project's own; "
             "a plan budget is the architecture's for the named block. Where a bench's figure stands "
             "for a row measured elsewhere (the pump alone, the buffer alone), the row's limit is used "
             "and the bench is named.", ""]
    text += table(["Blocks", "Figure", "Bench", "Point", "Value", "Limit", "From", "Status"],
                  [[l.blocks, l.figure, l.bench, l.point, l.value, l.limit, l.source, l.status]
                   for l in sorted(lines, key=lambda l: (block_order(l), l.figure, names.index(l.point)))])
    text += ["", "## Runs", ""]
    text += table(["Bench", "Point", "Exit", "Wall (s)", "Problems"],
                  [[r.bench.label(), r.point.name, r.rc, f"{r.wall:.0f}", "; ".join(r.problems) or "none"]
                   for r in runs])
    text += ["", "## Not judged here", "",
             "These budget items have no figure in the benches above, so the crossings leave them open:", ""]
    text += [f"- {item}" for item in NOT_JUDGED]
    with open(path, "w") as stream:
        stream.write("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description="each leaf's shortest bench at the crossings")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--work", default="build/crossings")
    parser.add_argument("--points", help="a subset of points, with commas")
    parser.add_argument("--benches", help="a subset of benches, with commas")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    args = parser.parse_args()
    if not 1 <= args.jobs <= JOBS:
        sys.exit(f"crossings.py: --jobs must be 1 to {JOBS}")
    points = [p for p in POINTS if not args.points or p.name in args.points.split(",")]
    benches = [b for b in BENCHES if not args.benches or b.name in args.benches.split(",")]
    if not points or not benches:
        sys.exit("crossings.py: no point or no bench chosen")

    # run every bench at every point
    lock = threading.Lock()

    def say(message):
        with lock:
            print(f"crossings: {message}", flush=True)

    start = time.time()
    runs = [Run(b, p, os.path.join(ROOT, args.work, p.name, b.name)) for b in benches for p in points]
    say(f"{len(runs)} runs, {args.jobs} at a time")
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(lambda r: run_one(r, args.signoff, say), runs))
    wall = time.time() - start

    # judge and write the page
    lines = [line for r in runs for line in judge(r)]
    argv = ["python3", "bench/crossings.py", *sys.argv[1:]]
    write_page(os.path.join(ROOT, args.out), runs, lines, wall, argv, args.work)
    missed = [l for l in lines if l.status != "met"]
    for l in missed:
        say(f"missed: {l.blocks} {l.figure} at {l.point} ({l.bench}): {l.value}, limit {l.limit}")
    print(f"figures = {len(lines)}")
    print(f"missed = {len(missed)}")
    print(f"runs_stopped = {sum(bool(r.problems) for r in runs)}")
    print(f"wall_s = {wall:.0f}")


if __name__ == "__main__":
    main()

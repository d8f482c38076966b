"""One ngspice run of a bench deck under signoff: the wrapper deck, the run, its checks.

A wrapper deck in its own run folder includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST, a .param line
and the bench's own deck files. A run counts only if ngspice exits 0 and the transient reached
its stop time (an aborted ASAP7 transient can exit 0).

Operating point: with the kit's devices (BSIM-CMG through OSDI), the operating point of the
stopped ring, the bias chain and the divider's dynamic nodes now and then diverges to NaN at
-40 C from ngspice's default start (Design failures, "operating point at -40 C"). Such a run is
retried with another operating-point start only (more iterations, no initial plain Newton step,
a smaller gmin, then a stricter pivot: a pivot at least a tenth of its column's largest entry
instead of a thousandth); the transient's own accuracy settings are the same in every attempt
but the last two, whose stricter pivot changes no printed digit of a phases run (checked on one).
Each attempt's log is kept.
"""
import os, re, subprocess, time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the stop time of bench/ring.sp's .tran: six rising edges of ph0 in the slowest band (2.42 GHz at ff, -40 C: 2.8 ns)
RING_TSTOP = 3.0e-9
# the last two: the phases deck at ff, seed 1, band 0 at 0.20 V failed the first four; failing
# points of the first start and of the stricter pivot fell apart (Design failures)
OP_STARTS = ["", ".options noopiter", ".options gmin=1e-13", ".options noopiter gmin=1e-13",
             ".options pivrel=0.1", ".options noopiter pivrel=0.1"]
OP_FAILED = re.compile(r"Transient op failed|operating point could not be simulated")


class SimError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if v is None:
        raise SimError(f"{name} is not set: run the bench under signoff")
    return v


def run(folder, title, params, decks, stop, timeout=None, lines=(), pre=()):
    """Run the wrapper deck; return (log, wall seconds of the successful attempt).

    lines: cards written after the .param line (e.g. a .temp that overrides the header's).
    pre: cards written before the header (ngspice keeps the first `.option seed` it reads, and
    the header sets seed=1: a bench's own seed goes here; bench/phases.py).
    """
    os.makedirs(folder, exist_ok=True)
    for k, extra in enumerate(OP_STARTS):
        with open(os.path.join(folder, "deck.sp"), "w") as f:
            f.write(f"{title}\n")
            for line in pre:
                f.write(f"{line}\n")
            f.write(f".include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n")
            f.write(f".param {params}\n")
            for line in (extra, *lines):
                if line:
                    f.write(f"{line}\n")
            for d in decks:
                f.write(f".include {ROOT}/{d}\n")
        t0 = time.time()
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                           text=True, timeout=timeout)
        wall = time.time() - t0
        log = r.stdout + r.stderr
        open(os.path.join(folder, f"run{k}.log"), "w").write(log)
        if OP_FAILED.search(log):
            continue
        tend = re.search(r"^t_end = ([-\d.eE+]+)", log, re.M)
        if r.returncode != 0 or not tend or float(tend.group(1)) < stop * 0.999:
            raise SimError(f"{title}: transient did not reach {stop:g} s (see {folder}/run{k}.log)")
        tally(decks, stop)
        return log, wall
    raise SimError(f"{title}: no operating point in {len(OP_STARTS)} starts (see {folder}/run*.log)")


def values(log, names):
    """Lines `name = number` that a deck echoes, as a dict; a missing one raises."""
    out = {}
    for n in names:
        m = re.search(rf"^{n} = ([-\d.eE+]+)\s*$", log, re.M)
        if not m:
            raise SimError(f"value {n} missing from the log")
        out[n] = float(m.group(1))
    return out


def measures(log, names):
    """Values of .meas results; a failed or missing measure raises."""
    if re.search(r"meas.*(failed|out of interval)", log):
        raise SimError("a measure failed")
    out = []
    for n in names:
        m = re.search(rf"^{n}\s*=\s*([-\d.eE+]+)", log, re.M)
        if not m:
            raise SimError(f"measure {n} missing")
        out.append(float(m.group(1)))
    return out


def subckts(paths):
    """Each subcircuit's element cards (device and instance lines, split) in the given netlists."""
    subs, cur = {}, None
    for path in paths:
        for line in open(path):
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0].lower() == ".subckt":
                cur = w[1].lower()
                subs[cur] = []
            elif w[0].lower() == ".ends":
                cur = None
            elif cur is not None and w[0][0] in "NnXx":
                subs[cur].append(w)
    return subs


def device_count(subs, name):
    """BSIM-CMG instances (names N...) in one instance of subcircuit name, through its children."""
    n = 0
    for w in subs.get(name, []):
        if w[0][0] in "Nn":
            n += 1
        else:
            sub = [x for x in w[1:] if "=" not in x][-1].lower()
            if sub not in subs:
                raise SimError(f"subcircuit {sub} not found while counting instances")
            n += device_count(subs, sub)
    return n



# Cost tally: BSIM-CMG instances x simulated ns over every successful run() of this process.
# A deck whose instances cannot be counted leaves the tally unknown, so no figure is printed.
_TALLY = {"instance_ns": 0.0, "known": True}


def _cards(path, seen):
    """Element and control cards of a netlist with continuation lines joined, following .include."""
    path = os.path.abspath(path)
    if path in seen or not os.path.exists(path):
        return []
    seen.add(path)
    cards = []
    for line in open(path, errors="replace"):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and cards:
            cards[-1] += " " + s[1:]
            continue
        if s.lower().startswith(".include"):
            inc = s.split(None, 1)[1].strip().strip("'\"")
            for cand in (inc, os.path.join(os.path.dirname(path), inc), os.path.join(ROOT, inc)):
                if os.path.exists(cand):
                    cards.extend(_cards(cand, seen))
                    break
            continue
        cards.append(s)
    return cards


def deck_instances(decks):
    """BSIM-CMG instances that the wrapper deck of these bench decks simulates."""
    cards, seen = [], set()
    for path in [env("SIGNOFF_NETLIST")] + [os.path.join(ROOT, d) for d in decks]:
        cards.extend(_cards(path, seen))
    subs, top, cur = {}, [], None
    for c in cards:
        w = c.split()
        head = w[0].lower()
        if head == ".subckt":
            cur = w[1].lower()
            subs[cur] = []
        elif head == ".ends":
            cur = None
        elif head == ".control":
            cur = "<control>"
        elif head == ".endc":
            cur = None
        elif w[0][0] in "NnXx":
            if cur is None:
                top.append(w)
            elif cur != "<control>":
                subs[cur].append(w)
    subs["<top>"] = top
    return device_count(subs, "<top>")


def tally(decks, stop):
    if not _TALLY["known"]:
        return
    try:
        _TALLY["instance_ns"] += deck_instances(decks) * stop * 1e9
    except (SimError, IndexError, OSError):
        _TALLY["known"] = False


def print_cost(cpu=True):
    """instance_ns (when every deck was counted) and cpu_s of this bench, as name = number."""
    import resource
    a = resource.getrusage(resource.RUSAGE_SELF)
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    if _TALLY["known"] and _TALLY["instance_ns"] > 0:
        print(f"instance_ns = {_TALLY['instance_ns']:.0f}")
    if cpu:
        print(f"cpu_s = {a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime:.0f}")

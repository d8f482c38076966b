#!/usr/bin/env python3
"""Settle bench: the locked loop's static phase error, from the two-run rule's settling run.

    python3 bench/settle.py      (signoff, at every corner of static_phase_error)

The pump side is on transistors (detector, window flop, lost-reference flop, pump, OTA, filter,
vmid and bias); the ring, its buffers and the divider are behavioural (bench/settle.sp), fitted here
at the corner, and fb reaches the detector through the divider's own output stage. Of the V-to-I
only its input on vctrl is kept, taken from the leaf: the rest of it drives the ring's biases,
which the behavioural ring does not read.
The run starts from the corner's band and its locked vctrl with fb E0_PS late, and goes on until
the last 64 reference cycles' halves agree within 0.3 ps (design review RV-3).
Prints name = number; exits non-zero when a simulation fails or a figure cannot be made.
Env (design aids, not for sign-off): SETTLE_TSTOP, SETTLE_TMAX, SETTLE_E0_PS.
"""
import os, re, subprocess, sys, time
import numpy as np
import scipy.linalg as sl

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import pump   # noqa: E402
import pll    # noqa: E402
import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location(
    "model_bench", os.path.join(os.path.dirname(os.path.abspath(__file__)), "model", "run.py"))
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 250e6
N = 16
T_REF0 = 0.51e-9          # the reference's first rising edge at vdd/2
E0_PS = float(os.environ.get("SETTLE_E0_PS", "10"))   # the stated start: fb this late
K_FIRST = 1               # the first comparison, on reference edge 1
WINDOW = 64               # cycles of the static error's window
AGREE_PS = 0.3            # its halves agree within this, or the loop has not settled
ICP = 50e-6               # the pump's design current, for the first check's time only
CHECK_CYCLES = 8          # the run goes on in steps of this many cycles until settled
T_MAX = float(os.environ.get("SETTLE_TSTOP", "1000e-9"))   # and stops here in any case
TSTEP = 1.97e-12          # the print step, as the core decks' step
TMAX = float(os.environ.get("SETTLE_TMAX", str(TSTEP)))   # the largest step (design review RV-3)
CELLS = ["bias", "pfd", "pdwide", "reflost", "cp", "ota", "lpf", "vmid"]
RAILS = {"vdd", "vss"}
LOAD_REL = 0.02           # the kept input's load on vctrl against the whole leaf's
LOAD_PA = 0.01            # and the DC current's floor, pA


def fail(msg):
    print(f"settle.py: {msg}", file=sys.stderr)
    sys.exit(1)


def write_subckt(folder, name, ports, cards, what):
    """A subcircuit of the given element cards in folder/NAME.sp; returns its path."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(f"* {name}: {what}\n.subckt {name} {ports}\n")
        for w in cards:
            f.write(" ".join(w) + "\n")
        f.write(f".ends {name}\n")
    return path


def output_stage(folder):
    """The divider's output stage, as it is in div16: every device whose drain is fb."""
    subs = spice.subckts([spice.env("SIGNOFF_NETLIST")])
    devices = [w for w in subs.get("div16", []) if w[0][0] in "Nn" and w[1].lower() == "fb"]
    if len(devices) < 2:
        fail("div16 in the sign-off netlist has no output stage driving fb")
    path = write_subckt(folder, "fb_stage", "y4 fb vdd vss", devices,
                        "div16's devices that drive fb, copied from the sign-off netlist")
    return path, len(devices)


def leaf_cards(name):
    """One leaf's ports and element cards (devices, resistors, capacitors) in the sign-off netlist."""
    ports, cards, inside = None, [], False
    for line in open(spice.env("SIGNOFF_NETLIST")):
        w = line.split("$")[0].split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and w[1].lower() == name:
            ports, inside = [x.lower() for x in w[2:]], True
        elif inside and w[0].lower() == ".ends":
            break
        elif inside and w[0][0] in "NnRrCc":
            cards.append(w)
    return ports, cards


def card_pins(w):
    return [x.lower() for x in (w[1:5] if w[0][0] in "Nn" else w[1:3])]


def card_channel(w):
    pins = card_pins(w)
    return [pins[0], pins[2]] if w[0][0] in "Nn" else pins


def input_stage(folder):
    """The V-to-I's input as it is in vtoi: every element with a pin on vctrl, and every element
    whose channel or terminal is on one of their other nodes, until no node is left open."""
    ports, cards = leaf_cards("vtoi")
    if not ports or "vctrl" not in ports or not RAILS <= set(ports):
        fail("vtoi in the sign-off netlist has no vctrl, vdd and vss ports")
    keep = [w for w in cards if "vctrl" in card_pins(w)]
    if not any(w[0][0] in "Nn" for w in keep):
        fail("vtoi in the sign-off netlist has no device on vctrl")
    nets = {p for w in keep for p in card_pins(w)} - RAILS - {"vctrl"}

    # close over the channels of the nodes the kept devices touch
    while True:
        more = [w for w in cards if w not in keep and set(card_channel(w)) & nets]
        if not more:
            break
        keep += more
        nets |= {p for w in more for p in card_pins(w)} - RAILS - {"vctrl"}
    if nets & set(ports):
        fail(f"the V-to-I's input reaches its ports {sorted(nets & set(ports))}: it is not held by itself")

    path = write_subckt(folder, "vtoi_input", "vctrl vdd vss", keep,
                        "vtoi's elements on vctrl and those that hold their nodes, copied from the sign-off netlist")
    return path, [w[0] for w in keep]


def input_load(out, stage, band, vlock):
    """The load on vctrl at the lock point, of the whole vtoi and of the input the settling run
    keeps: the DC current into the pin (pA) and its capacitance at the reference frequency (fF)."""
    bits = " ".join(f"b{i}={(band >> i) & 1}" for i in range(5))
    try:
        log, _ = spice.run(os.path.join(out, "input"), "settle bench, the V-to-I's load on vctrl",
                           f"{bits} vlock={vlock:.6f}",
                           [os.path.relpath(stage, ROOT), "bench/settle_input.sp"], 10e-12)
        return spice.values(log, ["whole_pa", "kept_pa", "whole_ff", "kept_ff"])
    except spice.SimError as e:
        fail(str(e))


def divider_fit(out):
    """The transistor divider at the corner: t_div, y4's fall and fb's edge into its loads."""
    try:
        log, wall = spice.run(os.path.join(out, "divider"), "settle bench, divider fit", "x=0",
                              ["bench/settle_div.sp"], 6e-9)
        ck16, ck17, y4f, fbr, y4tf, fbtr = spice.measures(log, ["ck16", "ck17", "y4f", "fbr", "y4tf", "fbtr"])
    except spice.SimError as e:
        fail(str(e))
    if not ck16 < fbr < ck17:
        fail("divider fit: the first rising fb edge is not the one after clock edge 16")
    return dict(t_div=fbr - ck16, d_out=fbr - y4f, tf_y4=y4tf, tr_fb=fbtr, wall=wall)


def linear_cycles(e0, kvco, r1, c1, c2, icp=ICP, ncyc=400):
    """The linear sampled loop from a start error e0 (s): e_k over ncyc reference cycles. Each
    comparison puts icp e_k onto C2; R1 C1 C2 then evolve for a cycle, and fb's phase moves by
    kvco / N times the integral of vctrl's deviation."""
    t = 1 / FREF
    a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2)], [1 / (r1 * c1), -1 / (r1 * c1)]])
    big = np.zeros((3, 3))
    big[:2, :2] = a
    big[2, 0] = 1.0
    m = sl.expm(big * t)
    x, e, out = np.zeros(2), e0, []
    for _ in range(ncyc):
        out.append(e)
        x[0] += icp * e / c2
        integral = m[2, :2] @ x
        x = m[:2, :2] @ x
        e -= kvco * integral / N / FREF
    return np.array(out)


def settled_index(e, tol):
    """The first cycle k from which every 64-cycle window's halves agree within tol."""
    h = WINDOW // 2
    diff = [abs(np.mean(e[k:k + h]) - np.mean(e[k + h:k + WINDOW])) for k in range(len(e) - WINDOW)]
    bad = [k for k, d in enumerate(diff) if d > tol]
    k = bad[-1] + 1 if bad else 0
    return k if k < len(diff) else None

class Pipe:
    """ngspice in pipe mode: commands in, each batch's output back, all of it logged."""

    def __init__(self, folder, deck, log):
        self.log = open(log, "w")
        self.p = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def cmd(self, *lines):
        self.p.stdin.write("\n".join(lines) + "\necho @@done@@\n")
        self.p.stdin.flush()
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                raise spice.SimError("ngspice ended in the middle of a command")
            self.log.write(line)
            if line.strip() == "@@done@@":
                return "".join(out)
            out.append(line)

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            pass
        self.p.wait(timeout=60)
        self.log.close()


def window_settled(t, vref, vfb, vdd, trel):
    """The last 64 cycles' halves agree and every error there is within the lock bound."""
    try:
        _, e = pll.pair_errors(pll.rising_edges(t, vref, vdd / 2), pll.rising_edges(t, vfb, vdd / 2), trel)
    except ValueError:
        return False, None
    if len(e) < WINDOW + 8:
        return False, None
    last = e[-WINDOW:]
    d = abs(np.mean(last[:WINDOW // 2]) - np.mean(last[WINDOW // 2:]))
    return d <= AGREE_PS and np.max(np.abs(last)) <= pll.LOCK_PS, d


def run_until_settled(folder, params, decks, ic, t_check, trel):
    """The settling deck in segments: stop at t_check, then every CHECK_CYCLES reference cycles,
    until the last window has settled or T_MAX is reached. Returns the stop time and the checks.
    The first segment is tried from each of spice.OP_STARTS, as spice.run does."""
    vdd = float(spice.env("SIGNOFF_VDD"))
    for k, extra in enumerate(spice.OP_STARTS):
        with open(os.path.join(folder, "deck.sp"), "w") as f:
            f.write("settle bench, settling run\n")
            f.write(f".include {spice.env('SIGNOFF_HEADER')}\n.include {spice.env('SIGNOFF_NETLIST')}\n")
            f.write(f".param {params}\n")
            for line in (extra, ic):
                if line:
                    f.write(f"{line}\n")
            for d in decks:
                f.write(f".include {ROOT}/{d}\n")
        pipe = Pipe(folder, "deck.sp", os.path.join(folder, f"run{k}.log"))
        try:
            pipe.cmd("set wr_singlescale", "set wr_vecnames", "option numdgt=12")
            out = pipe.cmd(f"stop when time > {t_check:.6e}", "run")
            if spice.OP_FAILED.search(out):
                continue
            checks, target = 0, t_check
            while True:
                if re.search(r"Timestep too small|simulation\(s\) aborted", out):
                    raise spice.SimError(f"settling run aborted (see {folder}/run{k}.log)")
                out = pipe.cmd("let t_now = time[length(time)-1]", "echo t_now = $&t_now",
                               "wrdata check.dat v(ref) v(fb)")
                t_now = float(re.search(r"^t_now = ([-\d.eE+]+)", out, re.M).group(1))
                if t_now < min(target, T_MAX) - 2e-9:
                    raise spice.SimError(f"settling run stopped at {t_now:.4e} s, short of "
                                         f"{target:.4e} s (see {folder}/run{k}.log)")
                t, vref, vfb = np.loadtxt(os.path.join(folder, "check.dat"), skiprows=1).T
                checks += 1
                settled, d = window_settled(t, vref, vfb, vdd, trel)
                print(f"# check {checks} at {t_now * 1e9:.1f} ns: halves "
                      f"{'differ by %.3f ps' % d if d is not None else 'not yet'}"
                      f"{', settled' if settled else ''}", flush=True)
                if settled or t_now >= T_MAX * 0.999:
                    break
                target = min(t_now + CHECK_CYCLES / FREF, T_MAX)
                out = pipe.cmd("delete all", f"stop when time > {target:.6e}", "resume")
            pipe.cmd("wrdata settle.dat v(ref) v(fb) v(vctrl) v(y4) v(ref_lost) v(pd_wide)")
            return t_now, checks
        finally:
            pipe.close()
    raise spice.SimError(f"settling run: no operating point in {len(spice.OP_STARTS)} starts")


def main():
    t_start = time.time()
    vdd = float(spice.env("SIGNOFF_VDD"))
    out = os.path.join(spice.env("SIGNOFF_DIR"), "runs")
    corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    header = spice.env("SIGNOFF_HEADER")
    rscale, cscale = model_bench.corner_param("rscale", header), model_bench.corner_param("cscale", header)
    print(f"# settle bench at {corner} {temp} C: the two-run rule's settling run")

    # ring: the corner's band, its gain and the vctrl for N fref
    band, fbands, kvco, v4, (va, fa, vb, fbb) = pump.ring_gain(vdd, out)
    print("# ring at vdd/2: " + ", ".join(f"{b}: {fbands[b]:.3f}" for b in sorted(fbands)) + " GHz")
    print(f"# band {band}: {fa:.4f} GHz at {va:.4f} V, {fbb:.4f} GHz at {vb:.4f} V")
    print(f"band = {band}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_lock_v = {v4:.5f}")
    print(f"ring_fit_wall_s = {time.time() - t_start:.1f}")

    # divider: its delay and fb's edge
    div = divider_fit(out)
    print(f"t_div_ps = {div['t_div'] * 1e12:.3f}")
    print(f"y4_to_fb_ps = {div['d_out'] * 1e12:.3f}")
    print(f"y4_fall_ps = {div['tf_y4'] * 1e12:.3f}")
    print(f"fb_rise_divider_ps = {div['tr_fb'] * 1e12:.3f}")
    print(f"divider_fit_wall_s = {div['wall']:.1f}")

    # first check: where the linear loop's halves agree, from the stated start error
    r1, c1, c2 = model_bench.lpf_values(rscale, cscale)
    e_lin = linear_cycles(E0_PS * 1e-12, kvco, r1, c1, c2)
    k_lin = settled_index(e_lin * 1e12, AGREE_PS)
    if k_lin is None:
        fail("the linear loop does not settle in 400 cycles")
    t_first = T_REF0 + K_FIRST / FREF
    t_check = t_first + (max(k_lin, 8) + WINDOW + 0.5) / FREF
    print(f"# linear loop from {E0_PS:g} ps: halves within {AGREE_PS} ps from cycle {k_lin}; first "
          f"check at {t_check * 1e9:.0f} ns, then every {CHECK_CYCLES} cycles to {T_MAX * 1e9:.0f} ns")

    # start: fb's first rising edge E0_PS after reference edge K_FIRST
    t_fb1 = t_first + E0_PS * 1e-12
    u0 = 1.0 - FREF * (t_fb1 - div["d_out"])
    trel = T_REF0 + (K_FIRST - 0.5) / FREF
    tlock = T_REF0 + (K_FIRST + 1) / FREF + 40e-12
    folder = os.path.join(out, "settle")
    os.makedirs(folder, exist_ok=True)
    stage, n_stage = output_stage(folder)
    vtoi_input, input_names = input_stage(folder)
    n_input = sum(1 for x in input_names if x[0] in "Nn")
    print(f"# the V-to-I's input on vctrl, from vtoi: {' '.join(input_names)}")
    load = input_load(out, vtoi_input, band, v4)
    for k in ("whole", "kept"):
        print(f"vtoi_{k}_vctrl_pa = {load[k + '_pa']:.4f}")
        print(f"vtoi_{k}_vctrl_ff = {load[k + '_ff']:.4f}")
    if (abs(load["kept_ff"] - load["whole_ff"]) > LOAD_REL * abs(load["whole_ff"])
            or abs(load["kept_pa"] - load["whole_pa"]) > max(LOAD_REL * abs(load["whole_pa"]), LOAD_PA)):
        fail("the V-to-I's kept input does not load vctrl as the whole leaf does")
    params = (f"f0={N * FREF:g} v0={v4:.6f} kvco={kvco:.6e} u0={u0:.9f} tfy4={div['tf_y4']:.4e} "
              f"fref={FREF:g} trel={trel:.6e} tlock={tlock:.6e} tstop={T_MAX:.6e} tstep={TSTEP:g} "
              f"tmax={TMAX:g}")
    decks = ["ip/behav/ringdiv_b.sp", os.path.relpath(stage, ROOT), os.path.relpath(vtoi_input, ROOT),
             "bench/settle.sp"]
    ic = f".ic v(vctrl)={v4:.6f} v(xlpf.nz)={v4:.6f}"
    t0 = time.time()
    try:
        tstop, checks = run_until_settled(folder, params, decks, ic, t_check, trel)
    except spice.SimError as e:
        fail(str(e))
    wall = time.time() - t0
    t, vref, vfb, vctrl, vy4, vlost, vwide = np.loadtxt(os.path.join(folder, "settle.dat"), skiprows=1).T

    # cost
    subs = spice.subckts([spice.env("SIGNOFF_NETLIST")])
    n_inst = sum(spice.device_count(subs, c) for c in CELLS) + n_stage + n_input
    print(f"instances = {n_inst}")
    print(f"simulated_ns = {tstop * 1e9:.1f}")
    print(f"instance_ns = {n_inst * tstop * 1e9:.0f}")
    print(f"sim_wall_s = {wall:.1f}")
    print(f"time_points = {len(t)}")
    print(f"settle_checks = {checks}")

    # phase error at the detector's pins
    try:
        tr, e = pll.pair_errors(pll.rising_edges(t, vref, vdd / 2), pll.rising_edges(t, vfb, vdd / 2),
                                trel)
    except ValueError as err:
        fail(str(err))
    np.savetxt(os.path.join(spice.env("SIGNOFF_DIR"), "phase_error.csv"), np.column_stack([tr, e]),
               delimiter=",", header="t_ref_s,error_ps", fmt="%.6e")
    if len(e) < WINDOW + 8:
        fail(f"{len(e)} comparisons, fewer than the window's {WINDOW}")
    print(f"first_phase_error_ps = {e[0]:.3f}")
    print(f"peak_phase_error_ps = {e[np.argmax(np.abs(e))]:.3f}")
    print(f"comparisons = {len(e)}")

    # fb's edge into the detector against the transistor divider's
    r20 = pll.rising_edges(t, vfb, 0.2 * vdd)
    r80 = pll.rising_edges(t, vfb, 0.8 * vdd)
    rise = [b - a for a in r20[r20 > trel] for b in r80[(r80 > a) & (r80 < a + 100e-12)][:1]]
    print(f"fb_rise_ps = {1e12 * np.mean(rise):.3f}")
    print(f"ref_lost_trips = {int(np.max(vlost[t > tlock]) > vdd / 2)}")
    print(f"pd_wide_end = {int(vwide[-1] > vdd / 2)}")

    # the window
    last = e[-WINDOW:]
    m1, m2 = np.mean(last[:WINDOW // 2]), np.mean(last[WINDOW // 2:])
    print(f"vctrl_final_v = {vctrl[-1]:.5f}")
    print(f"window_max_abs_ps = {np.max(np.abs(last)):.3f}")
    print(f"first_half_mean_ps = {m1:.3f}")
    print(f"second_half_mean_ps = {m2:.3f}")
    print(f"halves_agree = {int(abs(m1 - m2) <= AGREE_PS)}")
    print(f"phase_error_rms_ps = {np.std(last):.3f}")
    ok = abs(m1 - m2) <= AGREE_PS and np.max(np.abs(last)) <= pll.LOCK_PS
    if ok:
        print(f"# static_phase_error_ps from the settling run (the two-run rule): ring and divider "
              f"behavioural at {corner}, the pump side on transistors, {tstop * 1e9:.0f} ns")
        print(f"static_phase_error_ps = {abs(np.mean(last)):.3f}")
    else:
        print(f"# static_phase_error_ps not printed: the window's halves differ by {abs(m1 - m2):.2f} ps "
              f"or an error passes {pll.LOCK_PS:g} ps (not settled)")
    print(f"cpu_s = {pll.cpu_s():.0f}")
    print(f"wall_s = {time.time() - t_start:.0f}")
    if not ok:
        sys.exit(1)


if __name__ == "__main__":
    main()

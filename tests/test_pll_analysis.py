"""The loop, step and wake benches' arithmetic on made-up edges: pairing and lock; and the
cosim deck's vectors against the logic's wrapper (bench/cosim/)."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pll  # noqa: E402

T = 4e-9


def edges(n, error_ps):
    tr = 1e-9 + T * np.arange(n)
    return tr, tr + np.asarray(error_ps) * 1e-12


def test_rising_edges_interpolate():
    t = np.linspace(0, 1e-9, 11)
    v = np.where(t >= 0.45e-9, 0.7, 0.0)
    v[4], v[5] = 0.2, 0.5          # crosses 0.35 between 0.4 and 0.5 ns
    assert np.allclose(pll.rising_edges(t, v, 0.35), [0.45e-9])


def test_settles_and_stays():
    err = np.r_[np.linspace(200, 20, 30), np.full(80, 3.0)]
    tr, tf = edges(len(err), err)
    tr2, e = pll.pair_errors(tr, tf, 0.5e-9)
    start = pll.settled_run(e)
    assert start == 30 and np.allclose(e[start:], 3.0)


def test_a_late_slip_is_not_lock():
    err = np.r_[np.full(100, 2.0), [40.0], np.full(20, 2.0)]
    tr, tf = edges(len(err), err)
    assert pll.settled_run(pll.pair_errors(tr, tf, 0.5e-9)[1]) is None


def test_sign_fb_lagging_is_positive():
    tr, tf = edges(80, np.full(80, -5.0))
    _, e = pll.pair_errors(tr, tf, 0.5e-9)
    start = pll.settled_run(e)
    assert start == 0 and np.allclose(e, -5.0)


ROOT = Path(__file__).resolve().parents[1]


def vector(sv, name):
    """The signal names of `assign {..} = din` or `assign dout = rst_n ? {..}` in the wrapper."""
    text = (ROOT / "bench" / "cosim" / sv).read_text()
    if name == "din":
        m = re.search(r"assign \{([^}]*)\} = din;", text)
    else:
        m = re.search(r"assign dout = rst_n \? \{([^}]*)\}", text, re.S)
    return [re.sub(r"\[.*\]|~", "", x).strip() for x in m.group(1).split(",")]


def test_cosim_vectors_match_the_deck():
    """d_cosim maps the instance's first input node to din's most significant bit: the deck's
    bridges must list the wrapper's signals in the wrapper's order, the inverted ones through their
    own bridge and a B-source that turns each back (bench/cosim/core.sp)."""
    deck = (ROOT / "bench" / "cosim" / "core.sp").read_text()
    deck = re.sub(r"\n\+", " ", deck)
    actrl = re.search(r"^Actrl \[([^\]]*)\]\s*\[([^\]]*)\] ctrl", deck, re.M)
    ins, outs = actrl.group(1).split(), actrl.group(2).split()
    din = vector("bosring_cosim.sv", "din")
    assert din == ["clk_ref", "rst_n", "fb", "sleep", "pd_wide", "ref_lost", "band_in"]
    assert ins[:6] == ["d_ref", "d_rstn", "d_fb", "d_sleep", "d_pdw", "d_rlost"]
    assert ins[6:] == [f"d_bi{k}" for k in (4, 3, 2, 1, 0)]
    dout = vector("bosring_cosim.sv", "dout")
    assert dout == ["band", "band", "cp_en", "pfd_rst", "force_mid", "vtoi_fast", "ring_en", "div_rst",
                    "lock", "fail"]
    assert outs == ["d_b4", "d_b3", "d_b2", "d_b1", "d_b0", "d_cpen", "d_pfdrst", "d_force", "d_fast",
                    "d_ringen", "d_divrst", "d_lock", "d_fail"]
    adacn = re.search(r"^Adacn \[([^\]]*)\] \[([^\]]*)\] to_core_n", deck, re.M)
    inv = adacn.group(1).split()
    # the signals whose reset value is 1 cross inverted (band[4], pfd_rst, force_mid, ring_en,
    # div_rst; vtoi_fast crosses plain, so that the operating point is a settled V-to-I's): the wrapper's ~ and the deck's inverted signals' bridge must name the same ones,
    # and each of its outputs is turned back by a B-source onto the core's node
    for node in adacn.group(2).split():
        assert node.endswith("_c")
        assert re.search(rf"^B\w+\s+{node[:-2]}\s+0\s+v = vdd - v\({node}\)", deck, re.M), node
    # both bridges ramp alike: a dac_bridge with out_low above out_high steps its output
    for name in ("to_core", "to_core_n"):
        card = re.search(rf"^\.model {name} dac_bridge\((.*)\)", deck, re.M).group(1)
        assert "out_low=0 " in card and "out_high={vdd}" in card and "t_rise=20p t_fall=20p" in card
    text = (ROOT / "bench" / "cosim" / "bosring_cosim.sv").read_text()
    raw = []
    for r in re.search(r"assign dout = rst_n \? \{([^}]*)\}", text, re.S).group(1).split(","):
        w = re.search(r"\[(\d+):(\d+)\]", r)
        raw += [r.strip()] * ((int(w.group(1)) - int(w.group(2)) + 1) if w else 1)
    assert len(raw) == len(outs)
    assert [o for o, r in zip(outs, raw) if r.startswith("~")] == inv
    assert inv == ["d_b4", "d_pfdrst", "d_force", "d_ringen", "d_divrst"]
    assert vector("bosring_search.sv", "dout") == dout

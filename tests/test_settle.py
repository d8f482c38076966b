"""Settle bench arithmetic, the behavioural ring and divider, and the loop bench's sign check"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import pll     # noqa: E402
import settle  # noqa: E402

T = 4e-9
R1, C1, C2, KVCO = 5.54e3, 23e-12, 1.44e-12, 2.0e9


def test_linear_loop_first_cycle():
    # check one cycle against the kick's share between C2 and C1
    e0 = 10e-12
    dv = settle.ICP * e0 / C2
    tau = R1 * C1 * C2 / (C1 + C2)
    integral = dv * (C1 / (C1 + C2) * tau * (1 - np.exp(-T / tau)) + C2 / (C1 + C2) * T)
    e = settle.linear_cycles(e0, KVCO, R1, C1, C2, ncyc=2)
    assert e[0] == e0
    assert e[1] == pytest.approx(e0 - KVCO * integral / 16 / 250e6, rel=1e-6)


def test_linear_loop_corrects_either_sign():
    for e0 in (10e-12, -10e-12):
        e = settle.linear_cycles(e0, KVCO, R1, C1, C2)
        assert abs(e[1]) < abs(e[0]) and np.sign(e[1]) == np.sign(e0)
        assert abs(e[-1]) < 0.01e-12


def test_linear_loop_gain_moves_settling():
    slow = settle.linear_cycles(10e-12, KVCO / 2, R1, C1, C2)
    fast = settle.linear_cycles(10e-12, KVCO, R1, C1, C2)
    assert slow[3] > fast[3]


def test_settled_index():
    e = np.r_[np.full(50, 5.0), np.zeros(100)]
    assert settle.settled_index(e, 0.1) == 50
    assert settle.settled_index(e, 0.3) == 49
    assert settle.settled_index(np.zeros(100), 0.3) == 0
    assert settle.settled_index(np.linspace(10, 0, 80), 0.3) is None


def ramps(edges):
    """Corners of a 0..0.7 V square with 20 ps ramps rising at edges, high for 1 ns."""
    t = np.ravel([[x - 10e-12, x + 10e-12, x + 1e-9 - 10e-12, x + 1e-9 + 10e-12] for x in edges])
    v = np.tile([0.0, 0.7, 0.7, 0.0], len(edges))
    return t, v


def window(halves, n=100):
    tr = 1e-9 + T * np.arange(n)
    e = np.r_[np.zeros(n - 64), np.full(32, halves[0]), np.full(32, halves[1])]
    t_ref, v_ref = ramps(tr)
    t_fb, v_fb = ramps(tr + e * 1e-12)
    t = np.union1d(t_ref, t_fb)
    return t, np.interp(t, t_ref, v_ref), np.interp(t, t_fb, v_fb)


def test_window_settled_by_halves():
    for halves, ok in (((1.0, 1.2), True), ((1.0, 1.5), False), ((1.5, 1.0), False), ((12, 12), False)):
        settled, d = settle.window_settled(*window(halves), 0.7, 0.5e-9)
        assert settled == ok
        assert d == pytest.approx(abs(halves[0] - halves[1]), abs=1e-6)


def test_window_too_short_is_not_settled():
    t, vref, vfb = window((1.0, 1.0), n=64)
    assert settle.window_settled(t, vref, vfb, 0.7, 0.5e-9) == (False, None)


def test_output_stage_taken_from_div16(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div16 clk rst fb vdd vss\nN7 y4 x4 c4 vss nmos_lvt l=20n nfin=2\n"
                       "N14 fb y4 vss vss nmos_slvt l=20n nfin=2\nN15 fb y4 vdd vdd pmos_slvt l=20n nfin=4\n"
                       ".ends div16\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    path, n = settle.output_stage(str(tmp_path))
    text = Path(path).read_text()
    assert n == 2 and "N14 fb y4" in text and "N7" not in text


def test_output_stage_missing_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div16 clk rst fb vdd vss\nN7 y4 x4 c4 vss nmos_lvt l=20n nfin=2\n.ends div16\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SystemExit):
        settle.output_stage(str(tmp_path))


VTOI = """.subckt vtoi vctrl b0 ib fast pbias nbias vdd vss
NPin ib ib vdd vdd pmos_rvt l=20n nfin=1 m=6
Rf1 ib gp {3meg*rscale}
NNtv gv vctrl stv vss nmos_slvt l=20n nfin=1 m=8
Rtv   stv vss {5.5k*rscale}
NPv gv gv vdd vdd pmos_rvt l=20n nfin=1 m=8
NPcv nv gv vdd vdd pmos_rvt l=20n nfin=1 m=8
NPs nbias gv tb vdd pmos_rvt l=20n nfin=1 m=19
Cw_gv gv vss {cwire*cscale}
Cw_nv nv vss {cwire*cscale}
.ends vtoi
"""


def test_input_stage_taken_from_vtoi(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(VTOI)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    path, names = settle.input_stage(str(tmp_path))
    text = Path(path).read_text()
    assert names == ["NNtv", "Rtv", "NPv", "Cw_gv"]
    assert ".subckt vtoi_input vctrl vdd vss" in text and "NNtv gv vctrl stv vss" in text


def test_input_stage_reaching_a_port_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(VTOI.replace("Rtv   stv vss", "Rtv   stv ib"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SystemExit):
        settle.input_stage(str(tmp_path))


def test_ringdiv_period_duty_and_edge(tmp_path):
    # run the behavioural ring and divider alone: 16 / f, 25 % high, y4's fall as asked
    f0, kvco, dv, tf = 4e9, 2e9, 0.01, 8e-12
    deck = tmp_path / "ringdiv.sp"
    deck.write_text(f"""ringdiv_b alone
.include {ROOT}/ip/behav/ringdiv_b.sp
Vdd vdd 0 0.7
Vc vctrl 0 {0.35 + dv}
X1 vctrl y4 vdd 0 ringdiv_b f0={f0} v0=0.35 kvco={kvco} u0=0.5 tf={tf}
R1 y4 0 1meg
.tran 0.5p 30n 0 0.5p
.control
run
wrdata {tmp_path}/y4.dat v(y4)
quit
.endc
.end
""")
    r = subprocess.run(["ngspice", "-b", "-n", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                       env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert r.returncode == 0, r.stdout[-2000:]
    t, v = np.loadtxt(tmp_path / "y4.dat").T
    falls = pll.falling_edges(t, v, 0.35)
    rises = pll.rising_edges(t, v, 0.35)
    period = 16 / (f0 + kvco * dv)
    assert np.diff(falls) == pytest.approx(period, rel=1e-4)
    assert falls[0] == pytest.approx(0.5 * period, rel=1e-3)
    high = rises[rises > falls[0]][0] - falls[0]
    assert high == pytest.approx(0.25 * period, rel=1e-3)
    f80 = pll.falling_edges(t, v, 0.56)
    f20 = pll.falling_edges(t, v, 0.14)
    assert f20[0] - f80[0] == pytest.approx(tf, rel=0.03)


def test_correction_signs():
    t = np.linspace(0, 40e-9, 40001)
    tr = 1e-9 + T * np.arange(10)
    e = np.array([12.0, -6.0, 1.0, 3.0, 0, 0, 0, 0, 0, 0])
    vctrl = np.full_like(t, 0.35)
    for tk, ek in zip(tr, e):
        vctrl[t > tk] += 1e-5 * ek
    assert pll.correction_signs(t, vctrl, tr, e) == [True, True, True]
    assert pll.correction_signs(t, 0.7 - vctrl, tr, e) == [False, False, False]


def test_window_fb_edges_either_side():
    tr = 1e-9 + T * np.arange(64)
    t0, t1 = tr[0], tr[-1] + T
    for shift in (-3e-12, 0.0, 3e-12):
        assert pll.window_fb_edges(tr + shift, t0, t1) == 64
    assert pll.window_fb_edges(np.sort(np.r_[tr, tr[10] + T / 4]), t0, t1) == 65
    assert pll.window_fb_edges(np.delete(tr, 5), t0, t1) == 63

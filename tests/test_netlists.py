"""The leaves follow the plan's conventions (architecture, Blocks and Conventions): ports in the
plan's order; every device an ASAP7 FinFET named N..., l = 20n, a whole nfin and the mismatch
parameter (a device of M units, m=M, draws it divided by sqrt(M): the unit rule,
tests/test_unit_rule.py); ideal R and C scaled by the corner; every local net with its wire load
(M units' inner nets merged into one carry M times it); a reason beside every device."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = {
    "pfd": "ref fb rst up upb dn dnb vdd vss",
    "cp": "up upb dn dnb en ib vctrl vdum vdd vss",
    "ota": "inp inn out en ib vdd vss",
    "lpf": "vctrl vss",
    "vmid": "force vctrl vdd vss",
    "bias": "ibias ib_cp ib_ota ib_vtoi vdd vss",
    "vtoi": "vctrl b0 b1 b2 b3 b4 ib fast pbias nbias vdd vss",
    "ring": "pbias nbias en n0 n1 n2 n3 n4 vdd vss",
    "phase_buf": "in out vdd vss",
    "div16": "clk rst fb q4 vdd vss",      # q4: the lost-reference flop's clock (RV-22)
    "divload": "in vdd vss",
    "reflost": "clk dn lock cp_en en_cp ref_lost vdd vss",
    "pdwide": "up dn pfd_rst pd_wide vdd vss",      # the project's window flop (rtl/README.md)
}
# the kit's four flavours; sram (the weakest) serves pdwide's keepers
MODELS = {f"{t}_{v}" for t in ("nmos", "pmos") for v in ("rvt", "lvt", "slvt", "sram")}
MISMATCH = re.compile(r"\bdelvtrand=\{mm\*agauss\(0,sigvt,1\)(/sqrt\(\d+\))?\}")
WIRE = re.compile(r"\{(\d+\*)?cwire\*cscale\}")


def cards(name):
    """The subcircuit's cards, continuation lines joined, comments kept apart."""
    out = []
    for raw in (ROOT / "ip" / f"{name}.sp").read_text().splitlines():
        if raw.startswith("+") and out:
            out[-1] = (out[-1][0] + " " + raw[1:], out[-1][1])
        elif raw.strip() and not raw.startswith("*"):
            body, _, comment = raw.partition("$")
            out.append((body.strip(), comment.strip()))
    return out


@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports_in_plan_order(name):
    sub = [c for c, _ in cards(name) if c.lower().startswith(".subckt")]
    assert len(sub) == 1, f"{name}: one subcircuit a file"
    assert sub[0].split()[1:] == [name] + PORTS[name].split()


@pytest.mark.parametrize("name", sorted(PORTS))
def test_devices(name):
    for body, comment in cards(name):
        w = body.split()
        if body.startswith(".") or not w:
            continue
        kind = w[0][0].upper()
        if kind == "N":
            assert len(w) >= 9 and w[5] in MODELS, f"{name}: {body}"
            assert "l=20n" in w, f"{name}: l = 20n, the kit's one length: {body}"
            assert re.search(r"\bnfin=\d+\b", body), f"{name}: whole nfin: {body}"
            assert MISMATCH.search(body), f"{name}: mismatch parameter: {body}"
            assert comment, f"{name}: no reason beside {w[0]}"
        elif kind == "R":
            assert re.fullmatch(r"\{[\d.]+[kmeg]*\*rscale\}", w[3], re.I), f"{name}: {body}"
        elif kind == "C":
            scaled = re.fullmatch(r"\{[\d.]+[fpn]?\*cscale\}", w[3]) or WIRE.fullmatch(w[3])
            assert scaled, f"{name}: {body}"
        else:
            pytest.fail(f"{name}: a leaf holds devices, R and C only: {body}")


@pytest.mark.parametrize("name", sorted(PORTS))
def test_wire_load_on_every_local_net(name):
    ports = set(PORTS[name].split())
    nets, wired = set(), set()
    for body, _ in cards(name):
        w = body.split()
        if body.startswith(".") or not w:
            continue
        terminals = w[1:5] if w[0][0].upper() == "N" else w[1:3]
        nets.update(t for t in terminals if t not in ports)
        if w[0].startswith("Cw_") and WIRE.fullmatch(w[3]):
            wired.add(w[1])
    missing = sorted(nets - wired - {"0"})
    assert not missing, f"{name}: local nets without their wire load: {missing}"

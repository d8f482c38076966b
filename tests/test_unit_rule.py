"""The unit rule (architecture, Conventions; design review RV-13): M parallel identical units are
one instance with m=M, whose mismatch draw is the mean of M unit offsets,
delvtrand={mm*agauss(0,sigvt,1)/sqrt(M)}; a device without m draws the whole
delvtrand={mm*agauss(0,sigvt,1)}. Read from every leaf in ip/, no simulation."""
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = sorted((ROOT / "ip").glob("*.sp"))
PLAIN = "delvtrand={mm*agauss(0,sigvt,1)}"


def devices(path):
    """(subcircuit, card) for every device card (name N...), continuation lines joined and the
    comment after $ left off."""
    out, sub, cards = [], None, []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and cards:
            cards[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            cards.append(raw.partition("$")[0].strip())
    for card in cards:
        w = card.split()
        if w[0].lower() == ".subckt":
            sub = w[1]
        elif w[0].lower() == ".ends":
            sub = None
        elif w[0][0] in "Nn":
            out.append((sub, card))
    return out


ALL = [(p.name, sub, card) for p in LEAVES for sub, card in devices(p)]


def test_leaves_hold_devices():
    assert len(ALL) > 100, "ip/*.sp: too few device cards found; is the parser still right?"


@pytest.mark.parametrize("leaf,sub,card", ALL, ids=[f"{f}:{c.split()[0]}" for f, _, c in ALL])
def test_draw_follows_m(leaf, sub, card):
    draws = re.findall(r"\bdelvtrand=(\S+)", card)
    assert len(draws) == 1, f"{leaf}: one delvtrand a device: {card}"
    m = re.findall(r"(?<![\w.])m=(\S+)", card)
    assert len(m) <= 1, f"{leaf}: m given twice: {card}"
    if m:
        assert re.fullmatch(r"\d+", m[0]) and int(m[0]) > 1, \
            f"{leaf}: m is a whole number of units above 1 (no m for one unit): {card}"
        want = f"delvtrand={{mm*agauss(0,sigvt,1)/sqrt({int(m[0])})}}"
    else:
        want = PLAIN
    assert f"delvtrand={draws[0]}" == want, f"{leaf}: {card}\n  wants {want}"


@pytest.mark.parametrize("leaf", [p.name for p in LEAVES])
def test_no_separate_parallel_copies(leaf):
    """Units are one instance, never copies: no two devices of a subcircuit share drain, gate,
    source, bulk, model and size."""
    seen = Counter()
    for sub, card in devices(ROOT / "ip" / leaf):
        w = card.split()
        key = (sub, *(x.lower() for x in w[1:6]),
               *sorted(x for x in w[6:] if x.split("=")[0] in ("l", "nfin")))
        seen[key] += 1
    copies = [k for k, n in seen.items() if n > 1]
    assert not copies, f"{leaf}: parallel copies of one device (make them one instance, m=M): {copies}"


@pytest.mark.parametrize("leaf", [p.name for p in LEAVES])
def test_merged_nets_carry_their_units_wire(leaf):
    """A net that stands for M units' nets carries M times the wire load, {M*cwire*cscale}, and
    a device of m=M sits on it."""
    text = (ROOT / "ip" / leaf).read_text()
    for net, k in re.findall(r"^Cw_\S+\s+(\S+)\s+\S+\s+\{(\d+)\*cwire\*cscale\}", text, re.M):
        ms = {int(x) for sub, card in devices(ROOT / "ip" / leaf)
              if net in card.split()[1:5] for x in re.findall(r"(?<![\w.])m=(\d+)", card)}
        assert int(k) in ms, f"{leaf}: {net} carries {k} wire loads, but no device of m={k} is on it"

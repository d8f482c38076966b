# bosring: power by block

The core's supply power by block at 4.000 GHz, every lane buffer loaded (20 fF each), the loop
closed near lock, for the datasheet and the plan's budget table (bosring: architecture, Budgets).
The logic (bosring_ctrl) is not in the deck: its share is not measured here.

## The run

bench/blocks/power.sp holds the leaves of ip/bosring_core.sp connected exactly as there (the same
nodes, the same wire load on every local net, the 20 fF lane loads) with fb's 2 fF logic load of
the loop deck, but with every leaf on its own supply source at vdd; the ideal 10 uA ibias comes
from a source of its own, the chip's reference, counted apart. Ideal sources make the split
exact: the circuit is the core's, and the sum of the blocks is the whole less ibias. Each net's
wire load counts to its driver (the lane loads to the lane buffers, the ring nodes' to the ring,
fb's 2 fF to the divider); bias's PMOS copies feed the pump and the OTA from bias's supply, and
bias's NMOS sink takes ib_vtoi's 10 uA from the V-to-I's.

The state is the loop bench's near-lock start with ideal controls (bench/loop.sp's way): C1 and
C2 charged by .ic to the corner's locked vctrl, the ring and the divider started so that the first
fb edge meets the reference edge after the release, the detector and the pump released 40 ps
after a reference edge (4.55 ns); the run ends at 104.51 ns, and every supply's current is
averaged over its last 16 reference periods (40.51 to 104.51 ns, a reference edge at each end).
The driver, bench/blocks/power.py, finds the start: the band (the logic's search at vdd/2 on the
deck itself in open loop, unless given), then two open-loop runs at v0 and v0 + 20 mV for the
core's own frequency, its gain and the start-to-fb delay, then the closed run.

## This run: the V-to-I with its temperature part (issue 23), tt

Command, on commit bf248a7 (2026-12-23, ngspice-45, the machine shared with about ten other
simulations): `python3 bench/blocks/power.py tt`. The search on the deck kept band 10 (0.066% slow
at vdd/2); the open loop gave 4.00081 GHz at 0.35153 V, Kvco 2.224 GHz/V and vctrl_lock 0.35117 V;
the closed run took 335 s, 547 s for the whole driver. Over the window ph0 ran 3.99999 GHz (-3 ppm
over 240 periods), and the detector error stayed within -1.17 to -0.95 ps. The loop filter was
the one before its recomputation for this gain (R1 5.54 kOhm, C1 23 pF, C2 1.44 pF), which moves
no supply current.

| block | mW | share |
|---|---|---|
| ring | 1.3180 | 49.40% |
| lane buffers (5) with their 20 fF loads | 0.2900 | 10.87% |
| aux buffers (5) | 0.1136 | 4.26% |
| divider | 0.0037 | 0.14% |
| divider loads (4 divload) | 0.0042 | 0.16% |
| V-to-I | 0.7937 | 29.75% |
| bias (ibias apart) | 0.0203 | 0.76% |
| detector, window flop, lost-reference flop | 0.0032 | 0.12% |
| pump | 0.0673 | 2.52% |
| OTA | 0.0472 | 1.77% |
| vmid (off) | 0.0000 | 0.00% |
| ideal ibias, 10 uA | 0.0070 | 0.26% |
| whole core | 2.6682 | 100% |

The V-to-I takes 0.012 mW more than in the run below. Its input line carries about 0.045 mA at
25 C (was 0.022), and the temperature part's reference branch adds 0.015 mA. The sides were not
measured apart. Every plan line is still met.

## An earlier run: the ring with its power in units (issue 16), tt

Command, on commit 31f585b (2026-12-22, ngspice-45, the kit's models under PDK_ROOT = /opt/pdk,
the machine shared with about sixteen other simulations on its 8 cores):
`python3 bench/blocks/power.py tt --serial`. The search on the deck kept band 6 (0.070% slow at
vdd/2: band 15 4.864, band 7 4.100, band 3 3.683, band 5 3.894, band 6 3.997 GHz); the open loop
gave 4.00051 GHz at 0.35162 V, Kvco 2.0215 GHz/V and vctrl_lock 0.35137 V; the closed run
(`bench/blocks/run.sh bench/blocks/power.sp tt b0=0 b1=1 b2=1 b3=0 b4=0 vc0=0.351370 fref=2.5e+08
tring=4.508600e-09 trel=4.550000e-09 tavg=4.051000e-08 tstop=1.045100e-07 nph=240 nfb=14
tstep=1.97e-12 opstart=0`) took 677 s, 923 s for the whole driver (565 s of CPU). Over the window
ph0 ran 4.00000 GHz (+1 ppm over 240 periods), fb +1.25 ppm over 14; the detector error stayed
within -0.28 to -0.21 ps (first comparison -0.03 ps, peak 0.28); vctrl 0.351367 V at the window's
start, -0.008 mV over it.

mW over the last 16 reference periods (40.51 to 104.51 ns), and each block's share of the whole
core; the last column is the first ring's figure at tt (the run on commit 3cd6277, below).

| block | tt mW | tt % | first ring, tt mW |
|---|---|---|---|
| ring | 1.3181 | 49.61 | 0.0295 |
| lane buffers, five, with their 20 fF loads | 0.2900 | 10.92 | 0.2485 |
| aux buffers, five | 0.1136 | 4.28 | 0.0755 |
| divider (div16) | 0.0037 | 0.14 | 0.0037 |
| divider loads, four (divload) | 0.0041 | 0.16 | 0.0042 |
| V-to-I | 0.7821 | 29.44 | 2.9265 |
| bias (its mirrors; ibias apart) | 0.0203 | 0.76 | 0.0203 |
| detector (pfd) | 0.0028 | 0.11 | 0.0028 |
| window flop (pdwide) | 0.0002 | 0.01 | 0.0002 |
| lost-reference flop (reflost) | 0.0002 | 0.01 | 0.0002 |
| pump (cp) | 0.0673 | 2.53 | 0.0673 |
| OTA | 0.0472 | 1.78 | 0.0465 |
| vmid (off while locked) | 0.0000 | 0.00 | 0.0000 |
| **sum of the blocks** | 2.6497 | 99.74 | 3.4252 |
| ideal ibias, 10 uA from vdd (the chip's reference) | 0.0070 | 0.26 | 0.0070 |
| **whole core** | 2.6567 | 100.00 | 3.4322 |

The ring now carries half the core's power: its node load is its own switches and the next
stage's gates (ip/ring.sp), and the V-to-I's side diodes are a fraction of the ring's starve
devices (1:3.1 and 1:3.0, ip/vtoi.sp) where the first V-to-I ran 708 fins a side for a ring of
12-fin starve devices. The buffers gained 0.08 mW: their units (ip/phase_buf.sp, 12/15/24/30) load
the ring nodes and the lanes more than the first cut's 4/5/16/20 fins.

## Against the plan's budget (tt)

| the plan's line | budget, mW | measured, mW | what it holds here | state |
|---|---|---|---|---|
| ring | >= 1.2 | 1.3181 | the ring | within |
| buffers | 0.6 | 0.4037 | five lane buffers with their loads 0.2900, five aux buffers 0.1136 | within |
| divider | 0.3 | 0.0078 | div16 0.0037, four divloads 0.0041 | within |
| pump, OTA and bias | 0.3 | 0.1380 | pump 0.0673, OTA 0.0472, bias 0.0203, vmid 0.0000; the detector 0.0028 and its two flops 0.0005, which the plan gives no line of their own | within |
| V-to-I | <= 1 | 0.7821 | the V-to-I (0.8024 with the bias, as RV-13 counts it) | within |
| logic | 0.2 | not measured | not in this deck (SystemVerilog; no power run of the routed logic yet) | - |
| whole | <= 6 (specification <= 20) | 2.6567 without the logic | the core, the ideal ibias included | within |

The loop bench's whole-core figure (power_mw, vdd times its one supply's mean current over its
last 64 reference cycles) comes from the sign-off run; README and the datasheet give it.

## The first ring, for comparison

The tables of the first ring (single 12-fin starve devices, the V-to-I at 2.9 mW) are in this
page's history: at tt on commit 7c1b307 (2026-12-21) 3.3183 mW in all, on commit 3cd6277
(2026-12-22, with RV-16's OTA, the lost-reference flop and the V-to-I's fast start) 3.4322 mW, the
V-to-I 85% of it; at ss (125 C) 2.9211 and at ff (-40 C) 4.0784 mW on 7c1b307.

## What was not run

ss and ff on the ring in units (the first ring's ss and ff runs are the page's history); the
logic's power (not in the deck); other temperatures than tt's 25 C; mismatch (the nominal part,
mm = 0); the forced and standby states; the loop bench itself by this command (its power_mw comes
from the sign-off run).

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

Commands, on commit 7c1b307 (2026-12-21, ngspice-45, the kit's models under PDK_ROOT = /opt/pdk,
the machine shared with six to nine other simulations on its 8 cores):

| corner | command | band | locked vctrl, V | wall s (closed run) |
|---|---|---|---|---|
| tt, 0.70 V, 25 C | `python3 bench/blocks/power.py tt --band 7 --vctrl 0.3730 --serial` | 7, given (the loop bench's) | 0.37299 | 585 (440) |
| ss, 0.665 V, 125 C | `python3 bench/blocks/power.py ss --band 14 --vctrl 0.337208 --serial` | 14, from the search | 0.33721 | 733 (574) |
| ff, 0.735 V, -40 C | `python3 bench/blocks/power.py ff --band 5 --vctrl 0.33842 --serial` | 5, from the search | 0.33842 | 693 (519) |

The bands at ss and ff came from `python3 bench/blocks/power.py ss --serial` and `... ff
--serial` on commit 4228cee (the same circuit and start; the deck has since only gained its
operating-point starts): at vdd/2, ss band 14 ran 0.231% slow and ff band 5 1.554% fast, the
nearer of each bracketing pair; their vctrl is that run's step 2. At tt the open loop at 0.3730 V
ran 4.00003 GHz. At ff the closed run's operating point failed with KLU and converged with the
sparse solver (opstart 4; Design failures, Simulator and benches). Each closed run's own deck
command is printed by the driver (by hand at tt: `bench/blocks/run.sh bench/blocks/power.sp tt
b0=1 b1=1 b2=1 b3=0 b4=0 vc0=0.372985 fref=2.5e+08 tring=4.535090e-09 trel=4.550000e-09
tavg=4.051000e-08 tstop=1.045100e-07 nph=240 nfb=14 tstep=1.97e-12 opstart=0`).

## 4.000 GHz over the window

| corner | ph0 over 240 periods | fb over 14 periods | detector error in the window, ps | vctrl at the window's start, V; its drift over the window |
|---|---|---|---|---|
| tt | 3.99998 GHz, -5.3 ppm | -4.6 ppm | +0.77 to +1.14 | 0.372955; +0.033 mV |
| ss | 4.00001 GHz, +3.0 ppm | +3.0 ppm | -0.40 to -0.20 | 0.337232; -0.011 mV |
| ff | 4.00001 GHz, +2.7 ppm | +2.9 ppm | -0.61 to -0.42 | 0.338431; -0.008 mV |

Every corner within 6 ppm of 4.000 GHz, against the 0.2% the driver checks; the detector error
stayed within 1.2 ps from the first comparison on.

## Power by block

mW, and each block's share of the whole core.

| block | tt mW | tt % | ss mW | ss % | ff mW | ff % |
|---|---|---|---|---|---|---|
| ring | 0.0295 | 0.89 | 0.0258 | 0.88 | 0.0372 | 0.91 |
| lane buffers, five, with their 20 fF loads | 0.2485 | 7.49 | 0.2596 | 8.89 | 0.2408 | 5.90 |
| aux buffers, five | 0.0755 | 2.28 | 0.0706 | 2.42 | 0.0953 | 2.34 |
| divider (div16) | 0.0037 | 0.11 | 0.0037 | 0.13 | 0.0039 | 0.10 |
| divider loads, four (divload) | 0.0042 | 0.13 | 0.0045 | 0.16 | 0.0043 | 0.11 |
| V-to-I | 2.8403 | 85.60 | 2.4464 | 83.75 | 3.5712 | 87.57 |
| bias (its mirrors; ibias apart) | 0.0203 | 0.61 | 0.0192 | 0.66 | 0.0217 | 0.53 |
| detector (pfd) | 0.0028 | 0.08 | 0.0034 | 0.12 | 0.0032 | 0.08 |
| window flop (pdwide) | 0.0002 | 0.01 | 0.0002 | 0.01 | 0.0003 | 0.01 |
| pump (cp) | 0.0672 | 2.02 | 0.0633 | 2.17 | 0.0722 | 1.77 |
| OTA | 0.0191 | 0.57 | 0.0176 | 0.60 | 0.0210 | 0.51 |
| vmid (off while locked) | 0.0000 | 0.00 | 0.0001 | 0.00 | 0.0000 | 0.00 |
| **sum of the blocks** | 3.3113 | 99.79 | 2.9144 | 99.77 | 4.0710 | 99.82 |
| ideal ibias, 10 uA from vdd (the chip's reference) | 0.0070 | 0.21 | 0.0066 | 0.23 | 0.0073 | 0.18 |
| **whole core** | 3.3183 | 100.00 | 2.9211 | 100.00 | 4.0784 | 100.00 |

The V-to-I is 84 to 88% of the whole at every corner: its two side diodes run at the ring's
starve devices' density, 708 fins a side for the ring's 12 (about 2 mA a side at tt), while the
ring itself draws 0.03 mW. vmid is off while locked (force_mid low); forced it draws about 41 uA
(Design failures, Pump side), which this run does not show.

## Against the plan's budget (tt)

| the plan's line | budget, mW | measured, mW | what it holds here | state |
|---|---|---|---|---|
| ring | >= 1.2 | 0.0295 | the ring | **missed**: 2.5% of its planned power (design review of the plan, RV-13; the ring's redesign is pending under the jitter row) |
| buffers | 0.6 | 0.3241 | five lane buffers with their loads 0.2485, five aux buffers 0.0755 | within |
| divider | 0.3 | 0.0079 | div16 0.0037, four divloads 0.0042 | within |
| pump, OTA and bias | 0.3 | 0.1095 | pump 0.0672, OTA 0.0191, bias 0.0203, vmid 0.0000; the detector 0.0028 and its window flop 0.0002, which the plan gives no line of their own | within |
| V-to-I | <= 1 | 2.8403 | the V-to-I (2.8607 with the bias, as RV-13 counts it) | **over** by 1.84 mW |
| logic | 0.2 | not measured | not in this deck (SystemVerilog; no power run of the routed logic yet) | - |
| whole | <= 6 (specification <= 20) | 3.3183 without the logic | the core, the ideal ibias included | within |

## Against the loop bench's whole-core figure

The loop bench gave power_mw 3.319 mW at tt in the last sign-off (the run of ffdef2d: vdd times
its one supply's mean current over its last 64 reference cycles, the ideal ibias included, the
logic in Verilator drawing none). This deck's whole is 3.3183 mW, 0.0007 mW (0.02%) lower.

- This week's leaf changes: the same deck and driver on the leaves of ffdef2d (its ip/ exported
  into a scratch folder with this deck and bench/blocks/run.sh; the same command as tt above, the
  deck's first cut with fb over 15 periods, whose fb measure failed there as at tt, every power
  figure printed) gives 3.3182 mW. The divider's resizing adds 0.12 uW (3.54 to 3.66 uW); the pump,
  the V-to-I and divload in their unit-rule forms change nothing to 0.01 uW.
- The rest, 0.7 to 0.8 uW, is the state the two averaged and the table's rounding: the loop bench's
  window held a loop not yet settled in phase (its first comparison +41.8 ps at tt, the project's
  review table, RV-1) at its own locked vctrl, and the table rounds to 1 uW; here the whole moves
  2.2 uW a millivolt of vctrl (open loop at tt: 3.3158 mW at 0.373 V, 3.3593 at 0.393 V), so
  0.8 uW is 0.4 mV.

## Since this run: tt again on commit 3cd6277

The OTA was redesigned to carry the pump's mismatch current (design review RV-16, commit
dd26027), the lost-reference flop (ip/reflost.sp, RV-17) and the V-to-I's fast start (RV-18)
were added. The same deck and driver were run again at tt only, on commit 3cd6277 (2026-12-22,
the machine shared with four to six other simulations): `python3 bench/blocks/power.py tt`
(the search on the deck kept band 7, 1.109% slow at vdd/2; the open loop's vctrl_lock 0.37155 V;
the closed run 342 s; ph0 3.99998 GHz, -6.0 ppm; the detector error in the window +0.73 to
+1.13 ps).

| block | tt mW | tt % | against the first run |
|---|---|---|---|
| ring | 0.0295 | 0.86 | same |
| lane buffers, five, with their 20 fF loads | 0.2485 | 7.24 | same |
| aux buffers, five | 0.0755 | 2.20 | same |
| divider (div16) | 0.0037 | 0.11 | same |
| divider loads, four (divload) | 0.0042 | 0.12 | same |
| V-to-I | 2.9265 | 85.27 | +0.086: the fast start's copy diodes, 16 units where 2 stood (ip/vtoi.sp) |
| bias (its mirrors; ibias apart) | 0.0203 | 0.59 | same |
| detector (pfd) | 0.0028 | 0.08 | same |
| window flop (pdwide) | 0.0002 | 0.01 | same |
| lost-reference flop (reflost) | 0.0002 | 0.01 | new |
| pump (cp) | 0.0673 | 1.96 | +0.0001 |
| OTA | 0.0465 | 1.35 | +0.027: RV-16's output stage |
| vmid (off while locked) | 0.0000 | 0.00 | same |
| **sum of the blocks** | 3.4252 | 99.80 | |
| ideal ibias | 0.0070 | 0.20 | |
| **whole core** | 3.4322 | 100.00 | +0.114 |

Against the plan at tt: ring 0.0295 (plan >= 1.2, missed), buffers 0.3240 (0.6), divider 0.0079
(0.3), pump, OTA and bias with vmid, the detector and its two flops 0.1373 (0.3), V-to-I 2.9265
(<= 1, over by 1.93), the whole 3.432 without the logic (<= 6). ss and ff were not run again: the
table above them is the first run's, on 7c1b307.

## What was not run

The logic's power (not in the deck); ss and ff on the circuits of 3cd6277; other temperatures than
each corner's own; mismatch (the nominal part, mm = 0); the forced and standby states; the band
search at tt in the first run (band 7 given, the loop bench's, checked by the open loop at 4.00003
GHz; the run on 3cd6277 searched); the loop bench itself by these commands (its power_mw comes from
the sign-off run).
# Real-number models of bosring's blocks

SystemVerilog, one module a block, each written as its equations with the plan's names (the
architecture, "Frequency plan and loop" and "Blocks"). Every model takes its values as parameters.
Their defaults are the first loop's values at tt (Icp 50 uA, no mismatch, R1 4.9 kOhm, C1 26 pF,
C2 1.62 pF, a flat 2 nA leakage, no divider delay, N = 16, vdd 0.70 V), which the logic bench
uses. The model bench (`python3 bench/pll.py model`, bench/model/) fits them at every corner and
temperature from the blocks as they stand (below, "Fitted at every corner").

| file | block | equations |
|---|---|---|
| pfd.sv | detector and the window flop beside it | ref rising sets up (T_SKEW later if T_SKEW > 0), fb rising sets dn (-T_SKEW later if T_SKEW < 0), both high clears both T_RST later; pd_wide = 1 when a pulse is still high T_WIDE after it rose (200 ps by default, fitted at each corner by the model bench), 0 when a pulse ends narrower; pfd_rst clears all three |
| cp.sv | charge pump | i = Iup(v) with up alone, -Idn(v) with dn alone, Inet(v) = Iup - Idn with both on (the reset pulse), 0 with neither or en = 0; each a parabola in vctrl through three fitted points: a comparison delivers Iup (t_fb - t_ref) + Inet T_RST, so the loop settles at the static error -Inet T_RST / Icp (DR-3) |
| lpf.sv | loop filter, with the leakage off vctrl | C2 dv/dt = i - I_LEAK(v) - (v - v1)/R1 - g (v - v_th); C1 dv1/dt = (v - v1)/R1; solved exactly over each interval in which i and g hold (below); I_LEAK(v) a parabola through three fitted points |
| vmid.sv | vdd/2 preset | Thevenin source V_TH through RS while force_mid, open otherwise |
| ring.sv | banded ring with its V-to-I | f = speed x the parabola through the band's three table points, at vctrl held within [v_lo, v_hi]; stops low on en = 0; first rising edge FIRST periods after en rises (default half a period); far = 1 takes the far table |
| div16.sv | divider by N = 16 | n = rising clk edges since rst fell, mod 16; fb = 1 while n < 4 and q4 = 1 while n < 8 (the lost-reference flop's clock, RV-22), T_DIV after the clk edge: high in reset, first rising edge on the 16th clk edge (the design review, DR-4) |
| checks.sv | the loop's assertions and phase meter | e = t_fb - t_ref of each comparison; DR-1 vctrl inside the window while locked; DR-3 \|mean e\| <= 8 ps over each window of 256 comparisons once lock has held 512; DR-4 the first fb edge after a wake from standby within one ring period of reference edge j + 1 (after a lost reference's return the same error is printed, not asserted: it is set by the holdover's drift); DR-5 lock within 1 us of every wake; DR-6 no lock more than 100 ns after the last reference edge. Each counts and prints `ASSERT DR-n: ...` when it fires |
| ring_table.svh | tuning table | generated, see below |
| ring_table_far.svh | tuning table at the other temperature extreme | generated, see below |

## The filter's exact update

Between two events the pump current i and the vmid conductance g are constant, and the filter is
a linear system with a constant input, so it is advanced in closed form, never by steps:

- g = 0: the charge q = C1 v1 + C2 v grows by (i - I_LEAK) h; the difference d = v - v1 relaxes
  to (i - I_LEAK) tau / C2 with tau = R1 C1 C2 / (C1 + C2) (7.5 ns).
- g > 0: x = (v, v1) relaxes to v = v1 = v_th + (i - I_LEAK)/g as x(h) = x_eq + exp(A h)(x - x_eq),
  exp(A h) = p I + r A by Putzer's formula from A's two real roots.

The state is brought up to date at each change of i or g and at each edge of its tick input (the
bench ties it to the ring and the reference, whose next edges need vctrl). The pump's rails hold
v within 0 to vdd. I_LEAK = 2 nA off vctrl stands for the pump's off-state leakage, the V-to-I's
gate and vmid's off switches (the plan's droop budget allows 5 nA net); it tells in standby, where
nothing else moves the filter. A load input sets v and v1, as a transistor deck's .ic does.

## Why an event-driven loop in Verilator --timing

The models run in Verilator with --timing and real-valued delays: the ring schedules each of its
edges half a period ahead at the vctrl of that moment, the divider counts them, the detector and
pump switch on the real edge times of ref and fb, and the filter is exact between those events.
So the loop runs on the same edges as the RTL it closes around (the logic sees fb, pd_wide and
the reference as it would on silicon, including the DR-4 pairing of the first fb edge after a
wake with the second reference edge), and nothing is quantised to a time step: 1 fs resolution,
no integration error in the filter, vctrl read at most half a ring period old by the ring. A
per-comparison discrete-time loop would be faster, but would have to reimplement the divider's
reset, the detector's pairing of edges and the ring's stop and start that the logic's standby,
wake and realignment act on. At 4 GHz the event rate is about 10 per ns; the logic bench runs
about 110 us of simulated time a second of one core.

Verilator 5.046 reads `$realtime` as whole time units inside an arithmetic expression (`$realtime
* 1e-9` at 3.875 ns gives 3e-9); the models read it into a real first (now_s()). In the same
Verilator, blocking writes made after a delay (`#(T_RST)`) inside an `always @(posedge ...)` block
reached no other process's sensitivity list: the pump model kept its reset-pulse current after the
detector's pulses ended. The detector's reset now uses nonblocking writes (pfd.sv).

## The tuning table

model/ring_table.svh is generated by model/gen_ring_table.py from a ring-bench CSV with the
columns band,vctrl,f_ghz (every band at 0.20 V, vdd/2 and 0.50 V); the generator refuses a table
that is incomplete, whose points differ between bands, or whose bands are not monotonic at each
point. From the project's root:

    make -f model/Makefile model-table CSV=path/to/ring_tt_25.csv

The committed table is generated from model/ring_tt_25.csv, the ring bench's tuning CSV at tt,
25 C (bench/ring.py under `signoff sim signoff/bosring.toml ring --corner tt --at temp=25`,
2026-12-21, commit 4382de1: the V-to-I of the design review's RV-6, two periods a point): every
band at 0.20, 0.35 and 0.50 V, mid-rail from 3.163 GHz (band 0) to 6.227 GHz (band 31).
`make -f model/Makefile model-table` regenerates it
from that file. The model bench generates its own at each corner (above).

The ring also includes model/ring_table_far.svh, written by `gen_ring_table.py --far` with the
functions ring_table_far_v and ring_table_far_ghz, and runs from it while its far input is 1. The
committed one is generated from the same model/ring_tt_25.csv, so it holds the same data as the
near table (`make -f model/Makefile model-table` writes both). Every bench ties far to 0 except the
model bench's temp_keep scene, which moves the temperature under a kept band.

## Fitted at every corner

The model bench measures the leaves as they stand at its corner and temperature, writes
`model_fit.svh`, `ring_table.svh` and `ring_table_far.svh` into `$SIGNOFF_DIR/fit/` (each says it
is generated), and builds bench/model/tb.sv with that folder first on the include path (it checks
that the built ring runs from its own tables). It prints each value with its source, `# fit: name = value  (from ...)`:

| parameter | model | from |
|---|---|---|
| the ring table: 32 bands at 0.20 V, vdd/2, vdd - 0.20 V | ring.sv | bench/ring_sweep.sp through bench/ring.py's sweep(), one period a point from the first edge of any lane phase 200 ps after each step, 500 ps after the ring's start and after bands 7, 15 and 23 (the ring bench: two periods of ph0 from its first rising edge 200 ps after each step). 60.4 ns simulated against the ring bench's 206 ns; against one period from 600 ps after each step, 151 ppm rms at tt, 25 C and 146 at ss, 125 C (the earlier measure, ph0's first rising edge 150 ps after each step, 90.5 ns: 134 and 554 ppm, band 16 at 0.20 V 0.17 % slow and 0.53 % fast) |
| the far table: the same 32 bands at 125 C (-40 C when the run is at 125 C) | ring.sv | the same sweep with a .temp card after the header's, in its own run folder (runs/ring_far) |
| IUP, IDN, INET at the three points | cp.sv | bench/model/blocks_dc.sp: up alone, dn alone (vdum ideal), both on (vdum from the OTA), each pump on its own bias block |
| ILK at the three points | lpf.sv | blocks_dc.sp: the net current into vctrl in standby (pump tristated with the detector in reset, OTA on, vmid off, the V-to-I's input), at the run's temperature |
| RS, V_TH | vmid.sv | blocks_dc.sp: vmid forced, the current into vctrl at the three points, a straight-line fit |
| T_RST, T_SKEW | pfd.sv | bench/model/blocks_tran.sp: the detector driving its window flop, the lost-reference flop and its pump, ref and fb together: the time both outputs are high, and up's rise after dn's (vdd/2 crossings); the loop turns T_SKEW into static phase error one for one |
| T_WIDE | pfd.sv | bench/model/pdwide_tran.sp: the detector with its window flop, lost-reference flop and pump as the core connects them, ref leading fb by a delay that grows each cycle; up's width at vdd/2 midway between the widest pulse that leaves pd_wide at 0 and the narrowest that sets it, from a coarse ladder (20 ps a cycle) and a fine one across its bracket (2 ps); the flop's hysteresis is not modelled |
| T_DIV | div16.sv | blocks_tran.sp: the divider through its aux buffer from an ideal 4 GHz trapezoid, aux0's 16th rising edge to the first rising fb (the model ring's ck stands for aux0) |
| FIRST | ring.sv | the ring sweep's own start (bench/ring_sweep.sp): en rising to aux0's first rising edge, in periods of band 0 at 0.20 V, the sweep's first point |
| R1, C1, C2 | lpf.sv | ip/lpf.sp times the corner's rscale, cscale |

A ring table that is not monotonic is written as measured (gen_ring_table.py --measured) and named
in the bench's output: the search then meets the step as a real part would.

## From the transistor benches' start (step and wake)

The step and wake benches compare a transistor deck of the whole core, the logic in Verilator
through d_cosim, with the models run from the same start (the architecture, "Benches and
models"). bench/model/tb_start.sv is that model run: bosring_ctrl and the host's register writes
(bench/cosim/cfg_loader.sv, as the decks run them) closed around the fitted models, with the
decks' timeline: the reference's rising edges at 0.51 ns + k / fref (a step moves every edge from
t_step on), rst_n rising at 2.0 ns, sleep high from 0 and falling at t_wake (or low throughout:
the loop bench's case), C1 and C2 at v0 at t = 0 (lpf.sv's load). It prints every comparison of
checks.sv's phase meter with its reference edge, the lock flag's rise, the wake, and vctrl at the
end; checks.sv judges wakes from the start (ARM_AT_START), since the logic starts in standby.

bench/model/start.py (importable by bench/pll.py) fits the models for one band, builds and runs
tb_start, and compares two responses (compare(), defined in its docstring). Its fit is the model
bench's, cheaper: the ring only at the band and its neighbours, and at three points 30 mV apart
about the start's vctrl, not across the window, since a wake integrates the ring's frequency
error: at tt, band 7, the window's parabola (0.20, 0.35, 0.50 V) is 0.17% slow at the locked
0.376 V and its slope 1.81 GHz/V against the local 2.04 GHz/V, and one millivolt of start (0.05%
of frequency) moves the wake's peak error by 12 to 29%. About 40 s of one core at tt (58 s
before the model bench's sweep took one period from the first edge of any lane), where the model
bench's measurements take about 280 s (its ring sweep of 96 points 253 s, the block decks 29 s; design
run of commit 84c9909, `signoff sim signoff/bosring.toml model --corner tt --at temp=25`, beside about
eight other jobs on the 8 cores); a run of 600 ns takes 15 ms.

## What the models leave out

Noise and jitter (model/jitter.py), the charge the switches inject at each edge (the detector
and pump are modelled by their currents, reset pulse and skew only), the ring's start-up delay beyond half a period, the divider's 20 ps
recovery after reset, and the ring's speed beyond the three table points (a parabola, held
inside 0.15 V to vdd - 0.15 V).

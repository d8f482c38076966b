# The flow bench

bosring_ctrl (rtl/) taken from RTL to a routed block by the stock OpenROAD flow on the asap7
platform ($FLOW_HOME, OpenROAD-flow-scripts), then timed by OpenSTA at the kit's slow and fast
Liberty corners (the architecture, "Benches and models": flow). A command bench with no corners
in signoff/bosring.toml:

    signoff sim signoff/bosring.toml flow      # works in $SIGNOFF_DIR
    make flow                                  # the same, and the layout's picture to doc/plots
    bench/flow/run.sh                          # by hand: works in build/flow/

| file | what it is |
|---|---|
| run.sh | the bench: the flow a make target a step, OpenSTA at each corner, the picture, the figures |
| config.mk | the flow's design configuration (ORFS variables, each with its reason) |
| bosring_ctrl.sdc | the constraints, read by the flow and by OpenSTA |
| sta.tcl | OpenSTA at one corner on the routed netlist and its extracted parasitics |
| layout_png.py | the routed block's picture from the final GDS, KLayout through $PYTHON_EXE |

## What it runs

1. **Yosys** (the flow's synthesis, `SYNTH_HDL_FRONTEND = slang`: read_slang, then ORFS's synth
   script), mapped at the slow corner (`CORNER = WC`; asap7's default is the fast one).
2. **The flow**, one make target a step: floorplan, place, cts, route (global and detailed),
   finish (fill, OpenRCX extraction, the final report, the merged GDS). Every step after synthesis
   times and repairs at both corners (`CORNERS = slow fast`, the platform's WC and BC NLDM files),
   hold with a 20 ps margin.
3. **OpenSTA** (`sta`, bench/flow/sta.tcl) on 6_final.v and 6_final.spef, once with the slow
   Liberty alone and once with the fast Liberty alone, clocks propagated. One corner a session, as
   sign-off times a block: asap7's fast SIMPLE library (library name ..._FF_nldm_250407) has XOR,
   XNOR and half-adder arcs that the slow one lacks, so a two-corner session (the flow's own) maps
   them imperfectly (STA-1111 warnings in every flow log).
4. **KLayout** draws the routed block from 6_final.gds (routing layers M2 to M6).

The flow runs on two cores at most (`NUM_CORES`): sign-off runs one job a core beside it.
Nothing is copied into the repository or out of $FLOW_HOME; everything the flow writes stays in
the work folder.

## What it prints, and where each figure is read

| figure | read from |
|---|---|
| failures | each step's make exit and its own outputs (an absent result or report fails the step; a step after a failed one counts as failed); "Executing SLANG frontend" in the synthesis log; each OpenSTA run: its exit, every `sta:` line present, check_setup clean, no loaded net without parasitics; the picture |
| setup_slack_ps | the worse of `report_worst_slack -max` in sta_slow.log and sta_fast.log (setup, recovery and the SDC's bounds) |
| hold_slack_ps | the worse of `report_worst_slack -min` in the two (hold and removal) |
| drc_violations | `violation type:` entries in detailed route's report, reports/.../5_route_drc.rpt; it must agree with the route log's last `Number of violations` (DRT-0199), or the step fails |
| electrical_violations | pins that `report_check_types -max_slew`, `-max_capacitance` and `-max_fanout` `-violators` list, slow and fast added |
| wall_s, cpu_s | the bench's own wall clock, and the CPU of the bench and every tool it ran |

Comment lines give each step's time, Yosys's check, the design area, each corner's figures, the
latest arrival at the analog outputs from the clk_ref port, and the flow's own final report
(its two-corner session) beside them. The bench exits non-zero when a figure could not be made.

## The constraints (bosring_ctrl.sdc)

All times in ps, capacitances in fF (asap7's Liberty units).

- **clk_ref**: 3571 ps (280 MHz, the fastest reference).
- **fb**: 2100 ps (476 MHz = 1.7 x 280 MHz). fb is the ring over 16; the ring bench's highest
  figure, 7.516 GHz (band 31 at vdd - 0.20 V, ff, -40 C), gives fb 470 MHz, reached in the search.
- **The domains are asynchronous, and said so crossing by crossing**, not with a clock group: in
  OpenSTA a clock group removes every path between the two clocks, and with it the bound that a
  Gray crossing needs (Design failures, "The logic's flow"). Each crossing that "bosring_ctrl: the
  logic" lists ("Clock domains") gets `set_max_delay -ignore_clock_latency` (its data path only)
  and `set_false_path -hold`:
  - fb's 6-bit Gray count into clk_ref (u_lock.u_gray), and the reference's 3-bit Gray count into
    fb (u_watch.u_gray): 2100 ps, the faster clock's period, so that one code's bits land within
    one period and a first flop never takes a mix of two codes;
  - the loss flag ref_lost_fb into u_watch.u_lost (D and its asynchronous set) and into the
    asynchronous clear of cp_en and lock: 2100 ps. Its release is not timed and need not be: the
    sequencer holds both cleared flops' D at 0 (HOLD) until lost_ref falls two reference edges
    later, and u_lost's second flop still holds its set value for one more edge;
  - rst_n (both reset synchronisers, D tied to 1): 2100 ps; sleep and pd_wide (each into its own
    two-flop synchroniser on clk_ref): 3571 ps. These three have no clock; an input delay of 0 on
    clk_ref only lets their paths be timed at all (check_setup lists them otherwise).
  A crossing the RTL gains later and this file does not list is timed as a synchronous path
  between the two periods and fails visibly.
- **Register bus**: cfg_we, cfg_addr, cfg_wdata in, cfg_rdata out, 30% of the clk_ref period
  (1071 ps) for the host on each side, least delays 0.
- **Analog outputs** (band, cp_en, pfd_rst, force_mid, ring_en, div_rst, lock, fail): output delay
  0 on clk_ref, so they are timed to settle within their cycle; the bench prints their worst
  arrival from the clk_ref port.
- Inputs driven by BUFx2, outputs loaded with 5 fF, fanout limited to 16 (slew and capacitance
  limits are Liberty's), 5% derates early and late on cells and nets.

## Flow settings (config.mk)

- `SYNTH_HDL_FRONTEND = slang`: the RTL is SystemVerilog that Yosys's own reader does not take.
- `CORNER = WC`; `CORNERS = slow fast` with `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)`.
- `CORE_UTILIZATION = 30`, `PLACE_DENSITY = 0.45`: 2,347 cells after synthesis (276 flops),
  342 um^2 of cells in a 33.7 um square after the flow's buffers, ties and taps. The denser start
  (40%, 0.60) routed as cleanly and no faster.
- `CTS_CLUSTER_SIZE = 16`: the tree's leaves within the SDC's fanout limit (the default gave
  leaves of up to 21 sinks).
- `HOLD_SLACK_MARGIN = 20` (ps): hold repaired with some margin at the fast corner.

## Time

Detailed route is most of it: about 870 s of CPU for 2,960 nets in four iterations (612, 49, 2 and
0 violations), the first two about 5.5 minutes of CPU each on two threads. Global route with its
repairs takes about 120 to 140 s, every other step 6 to 40 s (each starts OpenROAD and reads ten
Liberty files), OpenSTA a few seconds a corner. With about five jobs on the machine the flow took
13.9 minutes; in `signoff sim` beside other jobs (load 9 to 12 on 8 cores) the bench took 1,269
to 1,403 s of wall and 1,256 to 1,365 s of CPU in four runs: loaded, its wall time is its CPU
time. 1.5 times that is past the 30 minutes the plan allows a run, so the bench's `minutes` is 30,
a third over its slowest loaded run (Design failures, "The logic's flow").

## Last run

`make flow` on commit 75fb2f7, 2026-12-21 (the next commit adds comments to config.mk only):
OpenROAD 26Q2, Yosys 0.69 (read_slang), OpenSTA 3.1.0, ORFS in /opt/orfs/flow (platform asap7,
NLDM, RVT), KLayout 0.30.12 (Python module). The earlier runs of the same flow gave the same
figures and the same picture.

| figure | value | limit | read from |
|---|---|---|---|
| failures | 0 | 0 | every step's make exit and outputs, both OpenSTA runs, the picture |
| setup_slack_ps | 917.47 | >= 0 | sta_slow.log (fast: 1190.28): cfg_addr to cfg_rdata, the register bus's read with 30% of the period outside on each side |
| hold_slack_ps | 22.37 | >= 0 | sta_fast.log (slow: 48.44): u_watch.u_lost, first to second flop |
| drc_violations | 0 | 0 | 5_route_drc.rpt (and 0 in the route log's last iteration) |
| electrical_violations | 0 | 0 | report_check_types at slow and at fast (the flow's own final report: 0 too) |
| wall_s, cpu_s | 1403, 1347 | 30 minutes | the bench |

Beside them: the fb domain's worst setup slack is 1685.9 ps of its 2100 ps at slow (a 414 ps
path in the watchdog's idle counter), so its timing does not hang on fb's exact top frequency;
the analog outputs arrive 258.6 to 387.6 ps after the clk_ref port's edge at slow and 129.1 to
186.4 ps at fast (the clock tree's latency, a flop and the output buffer; the logic bench's models
take 20 ps); 342 um^2 of cells in a 33.7 um square.

The routed block (doc/plots/logic_layout.png, made by bench/flow/layout_png.py from that run's
6_final.gds; routing M2 pale, M3 red, M4 green, M5 orange, M6 purple; the wide M5 and M6 stripes
are the power grid):

![routed bosring_ctrl](../../doc/plots/logic_layout.png)

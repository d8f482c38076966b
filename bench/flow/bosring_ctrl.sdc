# bosring_ctrl's constraints for the flow bench (bench/flow/run.sh): the stock OpenROAD flow on
# asap7 and the bench's own OpenSTA runs read this one file. asap7's Liberty is in ps and fF, so
# every time here is in ps and every capacitance in fF. The clock domains and their crossings are
# those of "bosring_ctrl: the logic" ("Clock domains"); every exception below names the crossing
# it serves.
current_design bosring_ctrl

# ---- clocks ----------------------------------------------------------------------------------
# clk_ref: the reference, 220 to 280 MHz, timed at its fastest. (The flow's synthesis takes the
# first period in this file as its target.)
set clk_period 3571
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]

# fb: the divider's output, ring / 16, clocking its own domain (lock_detect's Gray counter,
# ref_watch's watchdog). Fastest in the search, at the top band: the ring bench's highest figure,
# 7.516 GHz (ff, -40 C, band 31 at vdd - 0.20 V), gives fb 470 MHz, 1.7 times the fastest
# reference; timed at 1.7 x 280 MHz = 476 MHz.
set fb_period 2100
create_clock -name fb -period $fb_period [get_ports fb]

# The two clocks have no phase relation, so no setup or hold check between them means anything.
# They are not declared as clock groups: in OpenSTA a clock group removes every path between
# the two, and with it the bound that each crossing below needs (a Gray code's bits must arrive
# within one period, or a first flop can catch a mix of two codes). Instead each crossing gets
# its own bound, set_max_delay -ignore_clock_latency (data path only), with no hold check
# (set_false_path -hold). A crossing that the RTL gains later, not listed here, is timed as a
# synchronous path between unrelated periods and fails visibly.

# ---- fb to clk_ref -----------------------------------------------------------------------------
# lock_detect: fb's 6-bit Gray count into its two-flop synchroniser (u_lock.u_gray). One bit
# changes an fb edge, so the bits must land within one fb period: bound fb_period.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] \
  -to [get_cells u_lock.u_gray.meta*]
set_false_path -hold -from [get_clocks fb] -to [get_cells u_lock.u_gray.meta*]

# ref_watch: the loss flag ref_lost_fb (an fb-domain flop) sets the two flops of its own
# synchroniser (u_watch.u_lost) and clears cp_en and lock asynchronously: the reference that
# clocks them has stopped. Its release is not timed: the first reference edge with lost_ref
# (the synchroniser's output, set at once) sends the sequencer to HOLD, where cp_en's and lock's
# D are 0, and lost_ref keeps it there until two reference edges after the release; u_lost's
# second flop holds its set value for one edge more than the first. Bound fb_period: the loss
# acts within one fb cycle of the watchdog's flop. (OpenSTA times no path on through a
# flop's clear arc, so the ports cp_en and lock need no exception of their own.)
set lost_cells [get_cells {u_watch.u_lost.* u_seq.cp_en* u_seq.lock*}]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to $lost_cells
set_false_path -hold -from [get_clocks fb] -to $lost_cells

# ---- clk_ref to fb -----------------------------------------------------------------------------
# ref_watch: the reference's 3-bit Gray count into its two-flop synchroniser in the fb domain
# (u_watch.u_gray). One bit changes a reference edge; bound by the faster clock's period.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk_ref] \
  -to [get_cells u_watch.u_gray.meta*]
set_false_path -hold -from [get_clocks clk_ref] -to [get_cells u_watch.u_gray.meta*]

# ---- asynchronous inputs -------------------------------------------------------------------------
# rst_n, sleep and pd_wide have no clock. Each is given an input delay of 0 on clk_ref only so that
# its paths are constrained at all (an input with no clock starts no timed path); the bounds below
# replace the setup check, and no hold check is made.
set async_in [get_ports {rst_n sleep pd_wide}]
set_input_delay 0 -clock clk_ref $async_in

# rst_n: asserted asynchronously into both reset synchronisers (u_rst_ref on clk_ref, u_rst_fb on
# fb), whose D is 1: the release reaches each domain through its own two flops. Bound by the
# faster clock's period: the reset acts within one fb cycle.
set_max_delay $fb_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# sleep and pd_wide: levels, each into its own two-flop synchroniser on clk_ref (u_sleep,
# u_lock.u_wide). Bound: one reference period.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {sleep pd_wide}]
set_false_path -hold -from [get_ports {sleep pd_wide}]

# ref_lost: a level from the lost-reference flop beside the detector (design review RV-17), into
# its two-flop synchroniser on fb (u_watch.u_pd); the reference may have stopped, so it is given
# its input delay of 0 on fb. Bound: one fb period, as the loss acts within one fb cycle.
set_input_delay 0 -clock fb [get_ports ref_lost]
set_max_delay $fb_period -ignore_clock_latency -from [get_ports ref_lost]
set_false_path -hold -from [get_ports ref_lost]

# ---- the register bus, on clk_ref ------------------------------------------------------------------
# The host writes on the rising clk_ref edge ("bosring_ctrl: the logic", "Register map"): its own
# flops on the same reference launch cfg_we, cfg_addr and cfg_wdata, and it takes cfg_rdata (a
# plain read of cfg_addr) on the next edge. 30% of the period is the host's on each side; the
# least input delay is 0 (the host's clock-to-output counted as nothing, for hold).
set io_budget [expr {0.3 * $clk_period}]
set cfg_in [get_ports {cfg_we cfg_addr* cfg_wdata*}]
set_input_delay -max $io_budget -clock clk_ref $cfg_in
set_input_delay -min 0 -clock clk_ref $cfg_in
set_output_delay -max $io_budget -clock clk_ref [get_ports cfg_rdata*]
set_output_delay -min 0 -clock clk_ref [get_ports cfg_rdata*]

# ---- outputs to the analog blocks ----------------------------------------------------------------
# band, cp_en, pfd_rst, force_mid, vtoi_fast, ring_en, div_rst, lock, fail: each from a flop on clk_ref,
# taken by the analog blocks as levels. Timed to settle within the reference cycle that their
# edge starts (output delay 0); the bench prints their worst delay from the clk_ref port.
set analog_out [get_ports {band* cp_en pfd_rst force_mid vtoi_fast ring_en div_rst lock fail}]
set_output_delay 0 -clock clk_ref $analog_out

# ---- drive, load and electrical limits -------------------------------------------------------------
# Inputs driven by the platform's small buffer (the flow's own ABC driver); every output loaded
# with 5 fF (a few switch gates of the analog blocks and their wire, as the architecture's few fF
# of logic input on fb). Slew and capacitance limits are Liberty's (320 ps); fanout is limited
# here, so that the reset and enable nets are built as buffer trees.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]
set_max_fanout 16 [current_design]

# On-chip variation: 5% on cells and nets, early and late, as sign-off asks of a block.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

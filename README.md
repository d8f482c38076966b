# bosring

bosring is a 4 GHz five-phase clock IP for the receive side of a multi-lane serial link: an
integer-N charge-pump PLL (N = 16, reference 220 to 280 MHz) on the ASAP7 predictive FinFET kit,
whose five buffered ring phases, 72 degrees (50 ps) apart, feed the lanes' phase interpolators.
It finds its band once at power-up and is meant to sleep and wake within 1 us. Every analog block
is a hand-written ngspice subcircuit in `ip/`, one leaf a file; the logic that calibrates, locks,
sleeps and wakes it is SystemVerilog in `rtl/`.

```
  ibias 10 uA --[bias]--ib_cp, ib_ota, ib_vtoi
                                           force_mid
                                              |
  ref --+-->[pfd]--up,upb--->[cp]--+--vctrl--+--[vmid]         band[4:0], ring_en
        |    |  --dn,dnb--->  | en |        |                       |
        |   rst              vdum--[ota]   [lpf]   vctrl-->[vtoi]--pbias,nbias-->[ring]
        |                                                                 n0 n1 n2 n3 n4
        |             lane [phase_buf] x5: n0 n2 n4 n1 n3 --> ph0..ph4 (0..288 deg, 20 fF each)
        |             aux  [phase_buf] x5: aux0 --> [div16] --> fb ; aux1..4 --> [divload]
        +--> [bosring_ctrl] (SystemVerilog, on ref) <-- fb, sleep, rst_n, pd_wide, cfg bus
               --> band[4:0] cp_en pfd_rst force_mid ring_en div_rst lock fail
```

## Results

The last sign-off: `signoff run signoff/bosring.toml`, run by .ci/run in a clean clone of commit
ffdef2d on 2026-12-21 (its spec/table.md, as printed below). It ended in **SIGNOFF FAIL**: its spec check ended OPEN
(every row missed or not measured stands in signoff/pending with its reason), and its faults
check failed because the planted fault div16_first_edge_8's patch no longer applied to the
divider's changed comment lines; the patch is rebased in commit 8c9476b, and on a clean clone of it
the patched copy fails its deck (`bench/blocks/run.sh bench/blocks/div16_first_edge.sp tt`:
first fb edge on the 8th clk edge, "DR-4 miss", exit 1) while the clean copy passes (16th, exit
0); signoff's faults check itself was not rerun (it asks a whole clean run of the spec first).
The whole .ci/run took 97.5 minutes; pytest 52 passed. Met on the schematic: the range rows at every corner and temperature; the reference spur
and the pump's window mismatch at every corner and temperature; the closed loop with its logic in
Verilator through d_cosim on a 50 ps reference step (the real-number model within 7.0 to 8.3% of
the transistors) and on a wake from standby (wake_relock 52 to 172 ns, the model within 5.5 to
7.9%) at every corner; power at tt (3.32 mW); relock after 100 us of standby and the
models' assertions at every corner and temperature; the stretch rows phase_margin and cold_lock;
the three logic rows; fixed_code_drift at tt and ff. Missed: the loop from reset with the logic
(tt and ss: the logic's lock flag rises at tt, but ALIGN releases the divider on a running ring,
so the first comparison is up to a ring period off and 64 cycles within 10 ps do not fit in the
bench's 385 ns; docs/plots/lock_tt.png; at ff the run passed 45 minutes), so locks_typical,
loop_locks and static_phase_error (0.52 to 1.54 ps from a near-lock start in the previous loop
bench, not printed here); the phases rows (spacing 16.5 to 36.2 ps, duty 30 to 65%, 2 untuned
seeds at tt; at ff two seeds find no operating point); the jitter estimate at ss (the ring's own
devices); fixed_code_drift at ss; the stretch rows jitter_all and static_error_seeds. The flow
rows are the next issue's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest band at vctrl = 0.20 V reaches down to 3.52 GHz | at most 3.52 | 3.1904 | GHz | ff temp=125 | 2.5845 | 3.1904 | met on the schematic |
| highest band at vctrl = vdd - 0.20 V reaches up to 4.48 GHz | at least 4.48 | 5.4251 | GHz | ss temp=125 | 5.4251 | 7.5161 | met on the schematic |
| adjacent bands overlap: least (f_high(b) - f_low(b+1)) / f_low(b+1) over all b | at least 1 | 7.936 | % | ss temp=125 | 7.936 | 11.39 | met on the schematic |
| reference spur at 250 MHz: locked pump and filter, ripple times the ring's gain | at most -35 | -89.65 | dBc | ff temp=125 | -119.95 | -89.65 | met on the schematic |
| up and down currents within 10% of each other at vctrl = 0.20 V and vdd - 0.20 V | at most 10 | 7.065 | % | ss | 1.664 | 7.065 | met on the schematic |
| static phase error estimate of a real part: (Iup - Idn) / Icp x reset pulse + detector skew at both window ends, worst of 20 seeds of 15 mV sigma per device | at most 8 | 13.675 | ps | ss | 10.19 | 13.675 | missed on the schematic (stretch) |
| worst \|adjacent-phase spacing - 50 ps\| at 4.000 GHz, 20 seeds of 15 mV sigma threshold offset per device | at most 3 |  | ps |  |  |  | not measured |
| least duty cycle of any phase at its 20 fF load, same seeds | at least 45 |  | % |  |  |  | not measured |
| greatest duty cycle of any phase at its 20 fF load, same seeds | at most 55 |  | % |  |  |  | not measured |
| seeds of the 20 whose ring cannot be set to 4.000 GHz by band and vctrl inside the control window (a part that cannot reach the range) | at most 0 |  |  |  |  |  | not measured |
| transistor loop at typical settles from its start: detector phase error within 10 ps for 64 reference cycles (1 = yes) | at least 1 | 0 |  | tt | 0 | 0 | missed on the schematic |
| transistor loop with the logic in Verilator through d_cosim locks from reset at 250 MHz, band register loaded from the corner's ring measurement: phase_locked and the logic's lock flag (1 = yes) | at least 1 |  |  |  |  |  | not measured |
| \|mean reference-to-feedback edge offset\| at the detector over 64 locked reference cycles, no trim | at most 8 |  | ps |  |  |  | not measured |
| real-number model against the transistor loop, logic through d_cosim, on a 50 ps reference phase step from the same start: worst of peak error, settling time and trajectory | at most 20 | 8.27 | % | tt | 7.011 | 8.27 | met on the schematic |
| real-number model against the transistor loop, logic through d_cosim, on a wake from standby from the same start: worst of peak error, settling time and trajectory | at most 20 | 7.943 | % | tt | 5.513 | 7.943 | met on the schematic |
| transistor loop woken by the logic from standby, filter holding its charge: time to within 10 ps of final phase | at most 1000 | 172 | ns | ff | 52 | 172 | met on the schematic |
| supply power of the locked transistor loop at 4 GHz, all five buffers loaded | at most 20 | 3.319 | mW | tt | 3.319 | 3.319 | met on the schematic |
| random-jitter estimate, 10 kHz to 125 MHz, from .noise and the impulse sensitivity function | at most 4 | 9.1558 | ps rms | ss | 9.1558 | 9.1558 | missed on the schematic |
| random-jitter estimate at every corner | at most 4 | 9.1558 | ps rms | ss | 8.2772 | 9.1558 | missed on the schematic (stretch) |
| wake after 100 us of standby to within 10 ps of final phase, worst of 220, 250 and 280 MHz | at most 1000 | 110.7 | ns | ss temp=125 | 28.6 | 110.7 | met on the schematic |
| assertions of the real-number models that fired in every model run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| least phase margin over every band and 220 to 280 MHz | at least 50 | 54.69 | deg | ff | 54.69 | 61.64 | met on the schematic (stretch) |
| reset to lock, band search included, worst of 220, 250 and 280 MHz | at most 20 | 8.954 | us | ff | 7.287 | 8.954 | met on the schematic (stretch) |
| failed checks of the logic bench on the real-number models | at most 0 | 0 |  | tt | 0 | 0 | met |
| band search with the model ring's bands all short of the target, and all beyond it: both end in the failure flag | at least 2 | 2 |  | tt | 2 | 2 | met |
| lock flags raised in those two cases | at most 0 | 0 |  | tt | 0 | 0 | met |
| Yosys, OpenSTA and the stock ASAP7 OpenROAD flow steps that failed | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic at the reference clock's 280 MHz | at least 0 |  | ps |  |  |  | not measured |
| worst hold slack of the routed logic | at least 0 |  | ps |  |  |  | not measured |
| detailed-route DRC violations of the logic | at most 0 |  |  |  |  |  | not measured |
| slew, capacitance and fanout violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| band searched at -40 or 125 C and kept: vctrl for 3.52, 4.0 and 4.48 GHz stays inside the window at the other extreme | at least 0 | -58.7 | mV | ss | -58.7 | 126.4 | missed on the schematic |

Plots: docs/plots/tuning_tt.png (bench/plot_tuning.py on that run's ring bench at tt, 25 C),
docs/plots/lock_tt.png (bench/pll.py in that run's loop bench at tt) and docs/plots/pn_ss.png
(phase noise by source, model/jitter.py in that run's model bench at ss, 125 C; an estimate).
CI's wall time for that run was 44 minutes on 8 cores: ring bench 234 to 287 s a corner and
temperature, pump bench 284 to 332 s, model bench 206 to 675 s (the four runs with the jitter
estimate 395 to 675 s), loop bench 1489 to 1834 s a corner, drift 252 to 291 s, logic 99 s.

## Two commands

On a fresh machine with the tools below:

    make lock    # the main job: the transistor loop with its logic at typical (250 MHz, 4 GHz),
                 # from reset to lock; prints the row locks_typical, met or missed, and plots the
                 # lock transient, docs/plots/lock_tt.png (signoff sim signoff/bosring.toml loop --corner tt)
    make test    # what .ci/run calls: signoff run signoff/bosring.toml and the project's own tests

Both start with `make deps`, which installs the Python packages of requirements.txt into the
Python that runs them. `make lock` takes about 40 minutes on one core of the slower of this
workplace's machines (2326 s at tt in a design run with about eight jobs beside it): the band from
the ring deck, the real-number model fitted at the corner (it finds the filter's starting charge
and, from the same start, how long the deck must run), then about 350 ns of the whole core with
the logic in Verilator through d_cosim: from reset, FORCE, ALIGN (the ring stopped), ACQUIRE and
the logic's lock flag (docs/review.md, RV-1 and RV-14). `make logic` runs the logic bench alone
(about 3 minutes); `make flow` the logic through Yosys, OpenSTA and the ASAP7 OpenROAD flow (about
23 minutes); `make search` the logic's band search on transistors once at tt (hours); `make
wireload` every transistor bench at twice the wire load and docs/wireload.md (a second whole run).
The datasheet is docs/datasheet.md; the core's power by block, docs/power.md.

## Tools the project needs

- `signoff`, the machine's sign-off command: `signoff run signoff/bosring.toml` from the project's
  root runs every bench at every corner and judges every row of the specification. Only a last
  line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that fails stands on
  the pending list, `signoff/pending`, with its reason.
- ngspice 45 with the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG through OSDI), Verilator 5 and
  Yosys with read_slang (the logic bench), OpenROAD with OpenSTA and the OpenROAD flow scripts'
  asap7 platform under `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE` (the flow bench and
  its picture), Python 3, and from PyPI numpy, scipy, control, matplotlib and pytest (`make deps`
  installs them).

## Layout

| folder | what |
|---|---|
| `ip/` | the leaves (pfd pdwide cp ota lpf vmid bias vtoi ring phase_buf div16 divload), `bosring_core.sp` connecting them, and `behav/`, the behavioural pfd, pump, oscillator and divider |
| `bench/` | benches: `ring.py` with `ring_sweep.sp` and `ring.sp` (tuning, range, overlap, DR-1), `pump.py` with `pump_loop.sp` and `pump_spe.sp` (the transistor detector, pump and filter locked around the behavioural oscillator at the ring's gain: spur, window mismatch, static error estimate nominal and over 20 seeds), `pll.py` (the loop, step and wake benches: the whole core with the logic in Verilator through d_cosim, `cosim/core.sp` with the logic's wrapper and the host's register writes in `cosim/`, the open-loop deck `loop.sp`; `make search`; and the model bench, `model/`: the blocks measured at the corner, the models fitted and run with the RTL in Verilator, and `model/start.py`, the model from the step and wake benches' own start), `phases.py` with `phases.sp` (spacing, duty and tuned seeds over 20 fixed seeds), `noise/` (the jitter estimate's decks), `drift.py` (fixed-code drift over temperature), `logic/` (the logic bench: lint, Yosys and the cases in Verilator), `flow/` (the flow bench: Yosys, the ASAP7 OpenROAD flow through detailed route, OpenSTA at the slow and fast Liberty, the routed block's picture), `wireload.py` (the wire-load report's generator), `behav_loop.sp`/`.py` (the behavioural loop and the block swaps); `blocks/` holds each block's design deck (`blocks/run.sh DECK CORNER`) |
| `signoff/` | `bosring.limits.toml` (the locked corners and rows, an equal copy), `bosring.toml` (cells and benches), `pending` |
| `docs/` | `datasheet.md`, `review.md` (the design review, finding by finding), `failures.md`, `power.md` (power by block), `wireload.md` (the doubled wire loads, from `make wireload`), `plots/` |
| `rtl/` | bosring_ctrl, the logic, in SystemVerilog (seq, band_search, lock_detect, ref_watch, regs, sync); its README holds the register map and the rules it keeps |
| `model/` | the real-number models of the blocks (SystemVerilog, for Verilator; fitted at each corner by the model bench, with their assertions in `checks.sv`), the generator of the ring's tuning table, and `jitter.py`, the random-jitter estimate (impulse sensitivity function and .noise, shaped by the loop; an estimate) |
| `tests/` | the project's own tests (netlist conventions, the loop bench's arithmetic and the cosim deck's vectors, the model comparison's arithmetic, the behavioural loop, the divider's first edge, the Python prerequisites) and `faults/`, the planted faults' patches |

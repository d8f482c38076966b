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
        |   rst  [reflost]   vdum--[ota]   [lpf]   vctrl-->[vtoi]--pbias,nbias-->[ring]
        |        dn,fb,lock:                                 fast          n0 n1 n2 n3 n4
        |        en_cp, ref_lost
        |             lane [phase_buf] x5: n0 n2 n4 n1 n3 --> ph0..ph4 (0..288 deg, 20 fF each)
        |             aux  [phase_buf] x5: aux0 --> [div16] --> fb ; aux1..4 --> [divload]
        +--> [bosring_ctrl] (SystemVerilog, on ref) <-- fb, sleep, rst_n, pd_wide, ref_lost, cfg bus
               --> band[4:0] cp_en pfd_rst force_mid vtoi_fast ring_en div_rst lock fail
```

## Results

The last sign-off: `signoff run signoff/bosring.toml`, run by .ci/run in a clean clone of commit
40b58b4 (the logic's repairs after a reset while asleep, at its register limits and at the range's
edge, and the lost-reference flop sampling at the divider's q4) on 2026-12-23 with an empty HOME
(its spec/table.md, as printed below; .ci/run from 15:14 UTC, its spec check 3731 s beside a second job). It ended in
**SIGNOFF OPEN**: spec 32 of 33, the one row open being the project's own fixed_code_drift, which
stands in signoff/pending with its reason; the planted faults' check passed (5 of 5); pytest 444
passed. Met on the schematic: every row of the specification at every corner. The static phase
error comes from the settle bench, the settling run of the specification's two-run rule (the pump
side on transistors, the ring, buffers and divider behavioural and fitted at the corner): 0.132 ps
at tt, 1.246 at ss, 0.005 at ff. The loop bench's from-reset transistor deck, the rule's
transistor run, locks at every corner with the logic's lock flag. The range rows at every corner
and temperature (the nearest, range_low at ff, -40 C: 3.410 GHz against 3.52); the reference spur,
the pump's window mismatch and the project's row static_error_window_ends (4.70 to 7.03 ps); the
phases rows (spacing 1.47 to 1.83 ps, duty 46.5 to 49.3%, no untuned seed of 20); the jitter
estimate at ss (2.64 ps rms) and the stretch row jitter_all; the model against the transistors on
a 50 ps reference step (3.3 to 7.0%) and on a wake (2.6 to 16.7%; wake_relock 24 to 164 ns); power
at tt (2.66 mW, bosring: power by block); relock after 100 us of standby and the models'
assertions; the stretch rows phase_margin and cold_lock; the three logic rows; the five flow rows;
holdover_droop (3.92 to 5.82 mV) and the project's rows holdover_trip_margin (1.69 ns least),
wake_after_reset_asleep (6.24 to 7.27 us) and cold_lock_reset_phase (3 of 3 everywhere). Missed:
fixed_code_drift at tt and ss (-72.9 and -147.5 mV; +0.4 mV at ff) and the stretch row
static_error_seeds (18.4 ps at ss, -40 C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest band at vctrl = 0.20 V reaches down to 3.52 GHz | at most 3.52 | 3.4101 | GHz | ff temp=-40 | 2.7515 | 3.4101 | met on the schematic |
| highest band at vctrl = vdd - 0.20 V reaches up to 4.48 GHz | at least 4.48 | 5.3391 | GHz | ss temp=125 | 5.3391 | 7.4288 | met on the schematic |
| adjacent bands overlap: least (f_high(b) - f_low(b+1)) / f_low(b+1) over all b | at least 1 | 7.559 | % | ss temp=125 | 7.559 | 12.006 | met on the schematic |
| reference spur at 250 MHz: locked pump and filter, ripple times the ring's gain | at most -35 | -89.42 | dBc | ff temp=125 | -106.99 | -89.42 | met on the schematic |
| up and down currents within 10% of each other at vctrl = 0.20 V and vdd - 0.20 V | at most 10 | 6.352 | % | ss temp=125 | 1.507 | 6.352 | met on the schematic |
| static phase error estimate of a real part: (Iup - Idn) / Icp x reset pulse + detector skew at both window ends, worst of 20 seeds of 15 mV sigma per device | at most 8 | 18.444 | ps | ss temp=-40 | 8.62 | 18.444 | missed on the schematic (stretch) |
| worst \|adjacent-phase spacing - 50 ps\| at 4.000 GHz, 20 seeds of 15 mV sigma threshold offset per device | at most 3 | 1.83 | ps | ff | 1.466 | 1.83 | met on the schematic |
| least duty cycle of any phase at its 20 fF load, same seeds | at least 45 | 46.495 | % | ff | 46.495 | 47.559 | met on the schematic |
| greatest duty cycle of any phase at its 20 fF load, same seeds | at most 55 | 49.28 | % | ss | 49.011 | 49.28 | met on the schematic |
| seeds of the 20 whose ring cannot be set to 4.000 GHz by band and vctrl inside the control window (a part that cannot reach the range) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| transistor loop at typical settles from its start: detector phase error within 10 ps for 64 reference cycles (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| transistor loop with the logic in Verilator through d_cosim locks from reset at 250 MHz, band register loaded from the corner's ring measurement: phase_locked and the logic's lock flag (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| \|mean reference-to-feedback edge offset\| at the detector over 64 locked reference cycles, no trim (settling run: oscillator and divider behavioural, fitted at the corner) | at most 8 | 1.246 | ps | ss | 0.005 | 1.246 | met on the schematic |
| real-number model against the transistor loop, logic through d_cosim, on a 50 ps reference phase step from the same start: worst of peak error, settling time and trajectory | at most 20 | 7.011 | % | tt | 3.304 | 7.011 | met on the schematic |
| real-number model against the transistor loop, logic through d_cosim, on a wake from standby from the same start: worst of peak error, settling time and trajectory | at most 20 | 16.682 | % | tt | 2.568 | 16.682 | met on the schematic |
| transistor loop woken by the logic from standby, filter holding its charge: time to within 10 ps of final phase | at most 1000 | 164 | ns | ff | 24 | 164 | met on the schematic |
| supply power of the locked transistor loop at 4 GHz, all five buffers loaded | at most 20 | 2.6568 | mW | tt | 2.6568 | 2.6568 | met on the schematic |
| random-jitter estimate, 10 kHz to 125 MHz, from .noise and the impulse sensitivity function | at most 4 | 2.6447 | ps rms | ss | 2.6447 | 2.6447 | met on the schematic |
| random-jitter estimate at every corner | at most 4 | 2.6447 | ps rms | ss | 2.4752 | 2.6447 | met on the schematic (stretch) |
| wake after 100 us of standby to within 10 ps of final phase, worst of 220, 250 and 280 MHz | at most 1000 | 117.8 | ns | tt temp=125 | 4.5 | 117.8 | met on the schematic |
| assertions of the real-number models that fired in every model run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| least phase margin over every band and 220 to 280 MHz | at least 50 | 55.3 | deg | ff | 55.3 | 61.24 | met on the schematic (stretch) |
| reset to lock, band search included, worst of 220, 250 and 280 MHz | at most 20 | 8.95 | us | ff | 7.104 | 8.95 | met on the schematic (stretch) |
| failed checks of the logic bench on the real-number models | at most 0 | 0 |  | tt | 0 | 0 | met |
| band search with the model ring's bands all short of the target, and all beyond it: both end in the failure flag | at least 2 | 2 |  | tt | 2 | 2 | met |
| lock flags raised in those two cases | at most 0 | 0 |  | tt | 0 | 0 | met |
| Yosys, OpenSTA and the stock ASAP7 OpenROAD flow steps that failed | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the reference clock's 280 MHz | at least 0 | 932.76 | ps | tt | 932.76 | 932.76 | met |
| worst hold slack of the routed logic | at least 0 | 24.04 | ps | tt | 24.04 | 24.04 | met |
| detailed-route DRC violations of the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| slew, capacitance and fanout violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| band searched at -40 or 125 C and kept: vctrl for 3.52, 4.0 and 4.48 GHz stays inside the window at the other extreme | at least 0 | -147.5 | mV | ss | -147.5 | 0.4 | missed on the schematic |
| RV-21: power-up asleep, 10 us, a wake with no band written: search and lock, from the wake | at most 20 | 7.27 | us | tt temp=125 | 6.238 | 7.27 | met on the schematic |
| RV-23: cold locks at 220 MHz with reset held 10, 11 and 12 cycles that reach lock | at least 3 | 3 |  | tt temp=-40 | 3 | 3 | met on the schematic |
| locked offset of the nominal part at both window ends: net charge into vctrl a reference cycle at zero phase, over Icp | at most 8 | 7.025 | ps | ss temp=125 | 4.695 | 7.025 | met on the schematic |
| RV-17: droop on C1 from a lost reference while locked, the lost-reference flop opening the pump (fb from the transistor divider at 3.52 and 4.48 GHz, the worse) | at most 10 | 5.8178 | mV | ff | 3.9165 | 5.8178 | met on the schematic |
| RV-22: the least reference lag behind fb that sets ref_lost while locked (a false holdover), fb and q4 from the transistor divider at 3.52 and 4.48 GHz, the smaller | at least 1 | 1.6897 | ns | ss | 1.6897 | 1.7324 | met on the schematic |

Plots: doc/plots/tuning_tt.png (bench/plot_tuning.py on the ring bench at tt, 25 C) and
doc/plots/lock_tt.png (bench/pll.py in the loop bench at tt), from the design run of 31f585b
(the same figures as the run above); doc/plots/pn_ss.png (phase noise by source, model/jitter.py
in the model bench at ss, 125 C; an estimate) from the model bench on the ring-noise fix
(`signoff sim build/design.toml model`, the same figures); doc/plots/logic_layout.png (the flow
bench) from the .ci/run of 2a50b41 (the logic of this issue). The whole .ci/run took 50
minutes on 8 cores (its spec check 2701 s) on the faster of this workplace's two machine kinds:
ring bench 191 to 221 s a corner and temperature, pump 160 to 170 s, phases 338 to 410 s, settle 489
to 561 s (234 instances, 462.5 to 534.5 ns simulated), loop 1066 to 1281 s, step 1070 to 1271 s,
wake 898 to 1047 s (357 instances), model 134 to 308 s, drift 112 to 126 s, holdover 72 to 75 s,
logic 73 s, flow 520 s, the planted faults 240 s: every run within two-thirds of its limit on this
machine (the loop, step and wake not on the slower one: signoff/pending, loop-step-cpu).
How each figure moves at twice the wire load: the wire-load report (`make wireload`'s
benches on 31f585b, its model and holdover benches again on f329e67's ring-noise fix): every row
met at cwire stays met but model_agreement at ff (49.6%, its settling-time term) and
static_error_window_ends at ss, 125 C (8.28 ps), pending wireload-restart. The settle bench is
not in that report: it was not run at twice the wire load.

## Two commands

On a fresh machine with the tools below:

    make lock    # the main job: the transistor loop with its logic at typical (250 MHz, 4 GHz),
                 # from reset to lock; prints the row locks_typical, met or missed, and plots the
                 # lock transient, doc/plots/lock_tt.png (signoff sim signoff/bosring.toml loop --corner tt)
    make test    # what .ci/run calls: signoff run signoff/bosring.toml and the project's own tests

Both start with `make deps`, which installs the Python packages of requirements.txt into the
Python that runs them. `make lock` takes about 40 minutes on one core of the slower of this
workplace's machines (2326 s at tt in a design run with about eight jobs beside it) and about 20
minutes on the faster (1160 s at tt in the sign-off run above): the band from
the ring deck, the real-number model fitted at the corner (it finds the filter's starting charge
and, from the same start, how long the deck must run), then about 350 ns of the whole core with
the logic in Verilator through d_cosim: from reset, FORCE, ALIGN (the ring stopped), ACQUIRE and
the logic's lock flag (Design review findings, RV-1 and RV-14). `make logic` runs the logic bench alone
(about 3 minutes); `make flow` the logic through Yosys, OpenSTA and the ASAP7 OpenROAD flow (about
23 minutes); `make search` the logic's band search on transistors once at tt (hours); `make
wireload` every transistor bench at twice the wire load and writes doc/wireload.md (a second whole run). `make crossings` runs each leaf's shortest bench once at the four crossings of the ranges (ss at -40 C; ff at 0.665 V, 125 C; ss with R and C at 0.8; ff with R and C at 1.2) and writes doc/crossings.md (about 15 minutes, three simulations at a time; not in CI).
The datasheet is doc/datasheet.md, the core's power by block doc/power.md, and the design review's
findings, each with the run that covers it, doc/design_review.rst.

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
| `ip/` | the leaves (pfd pdwide reflost cp ota lpf vmid bias vtoi ring phase_buf div16 divload), `bosring_core.sp` connecting them, and `behav/`, the behavioural pfd, pump, oscillator and divider, and the ring with its buffers and divider in one block for the settle bench |
| `bench/` | benches: `ring.py` with `ring_sweep.sp` and `ring.sp` (tuning, range, overlap, DR-1), `pump.py` with `pump_loop.sp` and `pump_spe.sp` (the transistor detector, pump and filter locked around the behavioural oscillator at the ring's gain: spur, window mismatch, static error estimate nominal and over 20 seeds), `pll.py` (the loop, step and wake benches: the whole core with the logic in Verilator through d_cosim, `cosim/core.sp` with the logic's wrapper and the host's register writes in `cosim/`, the open-loop deck `loop.sp`; `make search`; and the model bench, `model/`: the blocks measured at the corner, the models fitted and run with the RTL in Verilator, and `model/start.py`, the model from the step and wake benches' own start), `phases.py` with `phases.sp` (spacing, duty and tuned seeds over 20 fixed seeds), `settle.py` with `settle.sp` and `settle_div.sp` (the static phase error by the two-run rule's settling run: the pump side on transistors, the ring, buffers and divider behavioural, `ip/behav/ringdiv_b.sp`, fitted at the corner, fb through the divider's own output stage), `noise/` (the jitter estimate's decks), `drift.py` (fixed-code drift over temperature), `logic/` (the logic bench: lint, Yosys and the cases in Verilator), `flow/` (the flow bench: Yosys, the ASAP7 OpenROAD flow through detailed route, OpenSTA at the slow and fast Liberty, the routed block's picture), `wireload.py` (the wire-load report's generator), `crossings.py` (`make crossings`: each leaf's shortest bench at the ranges' crossings), `behav_loop.sp`/`.py` (the behavioural loop and the block swaps); `blocks/` holds each block's design deck (`blocks/run.sh DECK CORNER`) |
| `signoff/` | `bosring.limits.toml` (the locked corners and rows, an equal copy), `bosring.toml` (cells and benches), `pending` |
| `doc/` | `datasheet.md`, `design_review.rst` (the design review's findings, one row each, with the fix and the run that covers it), `failures.md` (the design failures), `power.md` (power by block), `wireload.md` (the doubled wire loads, from `make wireload`), `crossings.md` (the crossings, from `make crossings`), `plots/` |
| `rtl/` | bosring_ctrl, the logic, in SystemVerilog (seq, band_search, lock_detect, ref_watch, regs, sync); its README holds the register map and the rules it keeps |
| `model/` | the real-number models of the blocks (SystemVerilog, for Verilator; fitted at each corner by the model bench, with their assertions in `checks.sv`), the generator of the ring's tuning table, and `jitter.py`, the random-jitter estimate (impulse sensitivity function and .noise, shaped by the loop; an estimate) |
| `tests/` | the project's own tests (netlist conventions, the loop bench's arithmetic and the cosim deck's vectors, the model comparison's arithmetic, the behavioural loop, the divider's first edge, the Python prerequisites) and `faults/`, the planted faults' patches |

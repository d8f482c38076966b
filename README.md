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
9c04d78 on 2026-12-24 with an empty HOME, alone on an 8-core machine: SIGNOFF PASS (spec 35 of
35), 117.8 minutes in all (its spec check 6184 s, the planted faults 715 s, 6 of 6 caught). Its
first runs, the ring's (258 to 300 s), were about as fast as on the faster kind, but later ones ran
1.4 to 2.3 times as long as in the run of fe223dd (loop 2323 to 2498 s, step 2479 to 2832, wake
2096 to 2509) for the same simulated time and instances, and the spec runs summed 47,995 s of one
core against 26,403; one ring run alone right after it took 356 s at tt, 25 C (251 s before the
run of fe223dd), the slower machine's time. So the machine slowed during the run; the decks are
unchanged (pending loop-step-cpu). Every figure equals that run's but the routed logic's slacks
(857.61 and 22.42 ps, the logic changed by one gate) and the new row logic_reset_icarus (0).
Its spec/table.md is printed below. Every row of the specification is met on the schematic at
every corner, and the project's rows. The band kept over temperature holds with 76.6 mV to spare
at worst (ff; 82.9 at tt, 79.9 at ss), and on the models with 64.7 mV (ff, 125 C). The static
phase error comes from the settle bench, the settling run of the specification's two-run rule:
1.37 ps at ss at worst. The range rows keep 0.44 GHz (range_low at ff, 125 C: 3.078 GHz) and
0.72 GHz (range_high at ss, 125 C: 5.203 GHz). The phases rows give spacing 1.72 to 1.77 ps, duty
46.7 to 49.5% and no untuned seed of 20. The jitter estimate at ss is 2.77 ps rms, and power at tt
is 2.67 mW. The model agrees with the transistors within 7.01% on a reference step and 16.7% on a
wake. Missed: the stretch row static_error_seeds (18.4 ps at ss, -40 C). The band kept over the
supply range is not a row (pending drift-supply: -1.3 mV at ss).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest band at vctrl = 0.20 V reaches down to 3.52 GHz | at most 3.52 | 3.0783 | GHz | ff temp=125 | 2.5868 | 3.0783 | met on the schematic |
| highest band at vctrl = vdd - 0.20 V reaches up to 4.48 GHz | at least 4.48 | 5.2027 | GHz | ss temp=125 | 5.2027 | 6.6799 | met on the schematic |
| adjacent bands overlap: least (f_high(b) - f_low(b+1)) / f_low(b+1) over all b | at least 1 | 7.59 | % | ss temp=125 | 7.59 | 14.433 | met on the schematic |
| reference spur at 250 MHz: locked pump and filter, ripple times the ring's gain | at most -35 | -88.17 | dBc | ff temp=125 | -109.33 | -88.17 | met on the schematic |
| up and down currents within 10% of each other at vctrl = 0.20 V and vdd - 0.20 V | at most 10 | 6.352 | % | ss temp=125 | 1.507 | 6.352 | met on the schematic |
| static phase error estimate of a real part: (Iup - Idn) / Icp x reset pulse + detector skew at both window ends, worst of 20 seeds of 15 mV sigma per device | at most 8 | 18.444 | ps | ss temp=-40 | 8.62 | 18.444 | missed on the schematic (stretch) |
| worst \|adjacent-phase spacing - 50 ps\| at 4.000 GHz, 20 seeds of 15 mV sigma threshold offset per device | at most 3 | 1.768 | ps | ff | 1.721 | 1.768 | met on the schematic |
| least duty cycle of any phase at its 20 fF load, same seeds | at least 45 | 46.704 | % | ff | 46.704 | 47.569 | met on the schematic |
| greatest duty cycle of any phase at its 20 fF load, same seeds | at most 55 | 49.539 | % | ff | 49.33 | 49.539 | met on the schematic |
| seeds of the 20 whose ring cannot be set to 4.000 GHz by band and vctrl inside the control window (a part that cannot reach the range) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| transistor loop at typical settles from its start: detector phase error within 10 ps for 64 reference cycles (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| transistor loop with the logic in Verilator through d_cosim locks from reset at 250 MHz, band register loaded from the corner's ring measurement: phase_locked and the logic's lock flag (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| \|mean reference-to-feedback edge offset\| at the detector over 64 locked reference cycles, no trim (settling run: oscillator and divider behavioural, fitted at the corner) | at most 8 | 1.37 | ps | ss | 0.14 | 1.37 | met on the schematic |
| real-number model against the transistor loop, logic through d_cosim, on a 50 ps reference phase step from the same start: worst of peak error, settling time and trajectory | at most 20 | 7.011 | % | tt | 6.552 | 7.011 | met on the schematic |
| real-number model against the transistor loop, logic through d_cosim, on a wake from standby from the same start: worst of peak error, settling time and trajectory | at most 20 | 16.682 | % | tt | 7.146 | 16.682 | met on the schematic |
| transistor loop woken by the logic from standby, filter holding its charge: time to within 10 ps of final phase | at most 1000 | 56 | ns | ss | 4 | 56 | met on the schematic |
| supply power of the locked transistor loop at 4 GHz, all five buffers loaded | at most 20 | 2.6683 | mW | tt | 2.6683 | 2.6683 | met on the schematic |
| random-jitter estimate, 10 kHz to 125 MHz, from .noise and the impulse sensitivity function | at most 4 | 2.7666 | ps rms | ss | 2.7666 | 2.7666 | met on the schematic |
| random-jitter estimate at every corner | at most 4 | 2.7666 | ps rms | ss | 2.5211 | 2.7666 | met on the schematic (stretch) |
| wake after 100 us of standby to within 10 ps of final phase, worst of 220, 250 and 280 MHz | at most 1000 | 84 | ns | ff temp=125 | 4.5 | 84 | met on the schematic |
| assertions of the real-number models that fired in every model run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| least phase margin over every band and 220 to 280 MHz | at least 50 | 55.27 | deg | ff | 55.27 | 61.46 | met on the schematic (stretch) |
| reset to lock, band search included, worst of 220, 250 and 280 MHz | at most 20 | 8.277 | us | ff | 7.104 | 8.277 | met on the schematic (stretch) |
| failed checks of the logic bench on the real-number models | at most 0 | 0 |  | tt | 0 | 0 | met |
| band search with the model ring's bands all short of the target, and all beyond it: both end in the failure flag | at least 2 | 2 |  | tt | 2 | 2 | met |
| lock flags raised in those two cases | at most 0 | 0 |  | tt | 0 | 0 | met |
| Yosys, OpenSTA and the stock ASAP7 OpenROAD flow steps that failed | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the reference clock's 280 MHz | at least 0 | 857.61 | ps | tt | 857.61 | 857.61 | met |
| worst hold slack of the routed logic | at least 0 | 22.42 | ps | tt | 22.42 | 22.42 | met |
| detailed-route DRC violations of the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| slew, capacitance and fanout violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| band searched at -40 or 125 C and kept: vctrl for 3.52, 4.0 and 4.48 GHz stays inside the window at the other extreme | at least 0 | 76.6 | mV | ff | 76.6 | 82.9 | met on the schematic |
| the logic's reset test in Icarus: build errors, a run not ended, and samples with any output or register read-back unknown while rst_n is low or in the 400 cycles after its release | at most 0 | 0 |  | tt | 0 | 0 | met |
| RV-21: power-up asleep, 10 us, a wake with no band written: search and lock, from the wake | at most 20 | 7.27 | us | ff temp=125 | 6.238 | 7.27 | met on the schematic |
| RV-23: cold locks at 220 MHz with reset held 10, 11 and 12 cycles that reach lock | at least 3 | 3 |  | tt temp=-40 | 3 | 3 | met on the schematic |
| band searched at one temperature and kept through standby: the wake at the other extreme relocks with vctrl inside the window | at least 0 | 64.7 | mV | ff temp=125 | 64.7 | 140.6 | met on the schematic |
| locked offset of the nominal part at both window ends: net charge into vctrl a reference cycle at zero phase, over Icp | at most 8 | 7.025 | ps | ss temp=125 | 4.695 | 7.025 | met on the schematic |
| RV-17: droop on C1 from a lost reference while locked, the lost-reference flop opening the pump (fb from the transistor divider at 3.52 and 4.48 GHz, the worse) | at most 10 | 5.3149 | mV | ff | 3.5203 | 5.3149 | met on the schematic |
| RV-22: the least reference lag behind fb that sets ref_lost while locked (a false holdover), fb and q4 from the transistor divider at 3.52 and 4.48 GHz, the smaller | at least 1 | 1.6897 | ns | ss | 1.6897 | 1.7324 | met on the schematic |

The sign-off's CPU was cut again in a second round (doc/sim_cost.md): the ring, drift, pump,
phases and holdover benches, the model bench's far-temperature ring and the loop, step and wake
benches' work before their decks, each figure within a stated tolerance of the run above. The
.ci/run of 32aa5e9 with those cuts took 101 minutes on a slower and uneven machine (spec check
5355 s against 6184, 40,356 core-seconds against 46,724) and ended in SIGNOFF FAIL on the flow's
five rows alone: `make test` then ran the tests beside the sign-off under make -j2, which reached
the flow's own make (Design failures). Every other row passed there. The commits after it run the
tests after the sign-off, and the flow bench on two threads; run alone on them, it gave the five
figures above (905 s). No whole .ci/run was made on those commits.

Plots: doc/plots/tuning_tt.png (bench/plot_tuning.py on the ring bench's tuning_tt_25.csv),
doc/plots/lock_tt.png (the loop bench at tt) and doc/plots/pn_ss.png (phase noise by source,
model/jitter.py in the model bench at ss, 125 C; an estimate), all three from the .ci/run of
708d221; doc/plots/logic_layout.png (the flow bench) from the .ci/run of 9c04d78. The .ci/run of fe223dd took 64.7 minutes on the faster machine kind, against 108
for 708d221 on the same kind and 110.9 for 5df64cb on a machine 1.19 times slower. Its spec runs
summed 26,403 s of one core (bench by bench in doc/sim_cost.md), against about 33,200 in the run of
708d221 (from its benches' ranges) and about 40,800 in the review's run of 5df64cb. Each bench's
limit is three times its longest run there, but the whole-core decks' 60 minutes, which a machine
two times slower would fill to more than two-thirds (pending loop-step-cpu). The commits after
fe223dd change documents and raise the time limits of the ring, pump, drift and wake benches to
that rule (12, 12, 19 and 53 minutes in the run).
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
Python that runs them. `make lock` takes about 25 minutes on one core of the faster 8-core
machine kind (1444 to 1531 s a corner in the .ci/run of f0f9f03) and about twice that on a machine
two times slower: the band from
the ring deck, the real-number model fitted at the corner (it finds the filter's starting charge
and, from the same start, how long the deck must run), then about 350 ns of the whole core with
the logic in Verilator through d_cosim: from reset, FORCE, ALIGN (the ring stopped), ACQUIRE and
the logic's lock flag (Design review findings, RV-1 and RV-14). `make logic` runs the logic bench alone
(about 3 minutes); `make reset` the logic's reset test in Icarus Verilog (bench/logic/reset.sh, under a second); `make flow` the logic through Yosys, OpenSTA and the ASAP7 OpenROAD flow (about
23 minutes); `make search` the logic's band search on transistors once at tt (hours); `make
wireload` every transistor bench at twice the wire load and writes doc/wireload.md (a second whole run). `make crossings` runs each leaf's shortest bench once at the four crossings of the ranges (ss at -40 C; ff at 0.665 V, 125 C; ss with R and C at 0.8; ff with R and C at 1.2) and writes doc/crossings.md (about 15 minutes, three simulations at a time; not in CI).
The datasheet is doc/datasheet.md, the core's power by block doc/power.md, the design review's
findings, each with the run that covers it, doc/design_review.rst, and where the sign-off's time
goes, bench by bench, doc/sim_cost.md.

## Tools the project needs

- `signoff`, the machine's sign-off command: `signoff run signoff/bosring.toml` from the project's
  root runs every bench at every corner and judges every row of the specification. Only a last
  line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that fails stands on
  the pending list, `signoff/pending`, with its reason.
- ngspice 45 with the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG through OSDI), Verilator 5 and
  Yosys with read_slang (the logic bench), Icarus Verilog 13 (the reset test), OpenROAD with OpenSTA and the OpenROAD flow scripts'
  asap7 platform under `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE` (the flow bench and
  its picture), Python 3, and from PyPI numpy, scipy, control, matplotlib and pytest (`make deps`
  installs them).

## Layout

| folder | what |
|---|---|
| `ip/` | the leaves (pfd pdwide reflost cp ota lpf vmid bias vtoi ring phase_buf div16 divload), `bosring_core.sp` connecting them, and `behav/`, the behavioural pfd, pump, oscillator and divider, and the ring with its buffers and divider in one block for the settle bench |
| `bench/` | benches: `ring.py` with `ring_sweep.sp` and `ring.sp` (tuning, range, overlap, DR-1), `pump.py` with `pump_loop.sp` and `pump_spe.sp` (the transistor detector, pump and filter locked around the behavioural oscillator at the ring's gain: spur, window mismatch, static error estimate nominal and over 20 seeds), `pll.py` (the loop, step and wake benches: the whole core with the logic in Verilator through d_cosim, `cosim/core.sp` with the logic's wrapper and the host's register writes in `cosim/`, the open-loop deck `loop.sp`; `make search`; and the model bench, `model/`: the blocks measured at the corner, the models fitted and run with the RTL in Verilator, and `model/start.py`, the model from the step and wake benches' own start), `phases.py` with `phases.sp` (spacing, duty and tuned seeds over 20 fixed seeds), `settle.py` with `settle.sp` and `settle_div.sp` (the static phase error by the two-run rule's settling run: the pump side on transistors, the ring, buffers and divider behavioural, `ip/behav/ringdiv_b.sp`, fitted at the corner, fb through the divider's own output stage), `noise/` (the jitter estimate's decks), `drift.py` (fixed-code drift over temperature), `logic/` (the logic bench: lint, Yosys and the cases in Verilator; the reset test in Icarus, `reset.sh` with `reset_tb.sv`), `flow/` (the flow bench: Yosys, the ASAP7 OpenROAD flow through detailed route, OpenSTA at the slow and fast Liberty, the routed block's picture), `wireload.py` (the wire-load report's generator), `crossings.py` (`make crossings`: each leaf's shortest bench at the ranges' crossings), `behav_loop.sp`/`.py` (the behavioural loop and the block swaps); `blocks/` holds each block's design deck (`blocks/run.sh DECK CORNER`) |
| `signoff/` | `bosring.limits.toml` (the locked corners and rows, an equal copy), `bosring.toml` (cells and benches), `pending` |
| `doc/` | `datasheet.md`, `design_review.rst` (the design review's findings, one row each, with the fix and the run that covers it), `failures.md` (the design failures), `power.md` (power by block), `wireload.md` (the doubled wire loads, from `make wireload`), `crossings.md` (the crossings, from `make crossings`), `plots/` |
| `rtl/` | bosring_ctrl, the logic, in SystemVerilog (seq, band_search, lock_detect, ref_watch, regs, sync); its README holds the register map and the rules it keeps |
| `model/` | the real-number models of the blocks (SystemVerilog, for Verilator; fitted at each corner by the model bench, with their assertions in `checks.sv`), the generator of the ring's tuning table, and `jitter.py`, the random-jitter estimate (impulse sensitivity function and .noise, shaped by the loop; an estimate) |
| `tests/` | the project's own tests (netlist conventions, the loop bench's arithmetic and the cosim deck's vectors, the model comparison's arithmetic, the behavioural loop, the divider's first edge, the Python prerequisites) and `faults/`, the planted faults' patches |

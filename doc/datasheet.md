# bosring: datasheet

Measured figures are the worst of the sign-off run of commit fe223dd (`signoff run
signoff/bosring.toml`, by .ci/run in a clean clone, 2026-12-24; SIGNOFF PASS, spec 34 of 34), each with the corner and
temperature where it fell, copied from that run's spec/values.csv. Everything else is a design constant, a limit of the
specification, or a figure of an earlier run, named where it stands. Every transistor figure is
pre-layout (schematic, wire loads modelled); how each moves at twice the wire load is in the
wire-load report (bosring: how every margin moves when the wire loads double).

## 1. What it is

bosring is a 4 GHz five-phase clock IP for the receive side of a multi-lane serial link: an
integer-N charge-pump PLL (N = 16) whose five buffered ring phases, 72 degrees (50 ps at 4 GHz)
apart, feed the lanes' phase interpolators. A reference of 220 to 280 MHz gives 3.52 to
4.48 GHz. It finds its band once at power-up and is meant to sleep and wake within 1 us without
searching again. The analog core is hand-written SPICE; the control logic (bosring_ctrl) is
synthesisable SystemVerilog on the reference clock.

| | |
|---|---|
| Process | ASAP7 predictive 0.7 V FinFET kit (BSIM-CMG models), ngspice 45; pre-layout |
| Supply | one supply, vdd = 0.665 to 0.735 V, ground vss |
| Temperature | -40 to 125 C |
| Corners signed off | tt (0.70 V, 25 C, R and C nominal), ss (0.665 V, 125 C, R and C +20%), ff (0.735 V, -40 C, R and C -20%); rows marked "at -40, 25, 125 C" run each corner at all three temperatures |
| Mismatch | 15 mV sigma threshold offset per device, in the benches that loop over 20 seeds |
| Resistors, capacitors | ideal, 20% spread with the corner; every local net carries 0.15 fF of wire |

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

Blocks: pfd (two reset flops, five-gate reset delay, alike input buffers on ref and fb), pdwide
(the detector's window flop: last pulse wider than about 200 ps), cp (50 uA current-steering
pump, tristate), ota (holds the pump's dump node at vctrl), lpf (R1, C1, C2), vmid (presets vctrl
to vdd/2), bias (mirrors ibias), vtoi (V-to-I with five band legs), ring (five current-starved
stages, stoppable), phase_buf (ten: five lane, five aux), div16 (four TSPC stages), divload
(dummy divider inputs on aux1 to aux4).

## 2. Signals

The integrator connects the pins marked "chip". The pins marked "internal" run between the logic
and the core inside the IP.

### Core (bosring_core)

| pin | dir | domain | connect | what it does |
|---|---|---|---|---|
| ref | in | clk_ref | chip | reference clock, 220 to 280 MHz; the same net as the logic's clk_ref |
| ibias | in | analog | chip | 10 uA flows into this pin from the chip's reference current |
| ph0 | out | analog | chip | lane phase 0 deg, from ring node n0; 20 fF load |
| ph1 | out | analog | chip | lane phase 72 deg, from n2; 20 fF load |
| ph2 | out | analog | chip | lane phase 144 deg, from n4; 20 fF load |
| ph3 | out | analog | chip | lane phase 216 deg, from n1; 20 fF load |
| ph4 | out | analog | chip | lane phase 288 deg, from n3; 20 fF load |
| vctrl | out | analog | observation only | the loop filter's node; any load on it is a load on the loop |
| vdd, vss | - | supply | chip | 0.665 to 0.735 V, and ground |
| b0..b4 | in | clk_ref | internal | band[4:0] from the logic: the V-to-I's band legs, which set the ring's band |
| cp_en | in | clk_ref | internal | 1: pump on; 0: pump output switches open (filter holds); the lost-reference flop opens them too (ref_lost) |
| pfd_rst | in | clk_ref | internal | 1: detector held reset (up = dn = 0), pd_wide cleared |
| force_mid | in | clk_ref | internal | 1: vmid pulls vctrl to vdd/2 |
| ring_en | in | clk_ref | internal | 0: ring stopped in one known state |
| div_rst | in | clk_ref | internal | 1: divider held reset; its first rising fb edge comes on the 16th ring edge after release |
| fb | out | fb | internal | the divided clock (ring / 16), to the detector and the logic |
| pd_wide | out | asynchronous | internal | 1 when the last detector pulse (up or dn) was wider than about 200 ps |
| fast | in | clk_ref | internal | 1: the V-to-I's gate filters shorted, so its fixed mirrors settle within 0.3 to 0.8 us of power-up (vtoi_fast; design review RV-18) |
| lock | in | clk_ref | internal | the logic's lock flag: arms the lost-reference flop; 0 clears it |
| ref_lost | out | asynchronous | internal | 1: while locked, dn was still high at fb's falling edge (a reference edge missed); the pump is opened at once (design review RV-17) |

The phases come from a five-stage ring, so each phase lags the one before it by 72 deg (50 ps at
4 GHz). The loop aligns fb, not a lane phase, with ref at the detector; the delay from ref to
ph0 is not specified.

### Logic (bosring_ctrl)

| pin | dir | domain | connect | what it does |
|---|---|---|---|---|
| clk_ref | in | clk_ref | chip | the reference, as ref above; clocks the logic |
| rst_n | in | asynchronous | chip | active low; asserts at once, released on each domain's own clock through two flops |
| sleep | in | asynchronous | chip | 1: standby; synchronised by two flops |
| cfg_we | in | clk_ref | chip | register write strobe, taken on the rising clk_ref edge |
| cfg_addr[3:0] | in | clk_ref | chip | register address |
| cfg_wdata[15:0] | in | clk_ref | chip | write data |
| cfg_rdata[15:0] | out | clk_ref | chip | read data: a plain (combinational) read of cfg_addr |
| lock | out | clk_ref | chip | 1: locked (LOCKED state); cleared asynchronously when the reference is lost; also to the core's lock |
| fail | out | clk_ref | chip | 1: band search or acquisition failed (FAIL state) |
| fb | in | fb | internal | from the core; counted in its own domain (Gray counter, two-flop synchroniser) |
| pd_wide | in | asynchronous | internal | from the core; synchronised by two flops |
| ref_lost | in | asynchronous | internal | from the core's lost-reference flop; two fb flops, then the watchdog's loss at once (lock and cp_en cleared, STATUS.ref_lost set) |
| band[4:0] | out | clk_ref | internal | to b4..b0 |
| cp_en, pfd_rst, force_mid, ring_en, div_rst | out | clk_ref | internal | to the core; each straight from a flop; cp_en is also cleared asynchronously on a lost reference |
| vtoi_fast | out | clk_ref | internal | to the core's fast, from a flop: 1 in RESET and FORCE, and at least 384 cycles once raised |

## 3. Key parameters

Measured figures are the worst over the conditions given (least against a lower limit, largest
against an upper one), from the run named at the top. The bench column names the bench of that
run; "model" means the real-number models fitted to the transistor blocks at each corner and run
with the RTL in Verilator.

| parameter | min | typ | max | unit | condition | specification | bench |
|---|---|---|---|---|---|---|---|
| reference frequency | 220 | 250 | 280 | MHz | square, 0 to vdd, 20 ps edges | 220 to 280 | design range |
| output frequency | 3.52 | 4.00 | 4.48 | GHz | 16 x reference, locked | 3.52 to 4.48 | design (N = 16) |
| lowest band at vctrl = 0.20 V | | | 3.078 (ff temp=125) | GHz | every corner at -40, 25, 125 C | <= 3.52 | ring |
| highest band at vctrl = vdd - 0.20 V | 5.203 (ss temp=125) | | | GHz | same | >= 4.48 | ring |
| overlap of adjacent bands | 7.59 (ss temp=125) | | | % | same | >= 1 | ring |
| phases | | 5 | | | ph0..ph4 at 0, 72, 144, 216, 288 deg | 5, 72 deg apart | design |
| adjacent-phase spacing | | 50 | | ps | 4.000 GHz | 50 | design |
| spacing error, \|spacing - 50 ps\| | | | 1.77 (ff) | ps | 4.000 GHz, 20 seeds, every corner | <= 3 | phases |
| duty cycle, any phase | 46.70 (ff) | | 49.54 (ff) | % | 20 fF load, same seeds | 45 to 55 | phases |
| seeds that cannot be set to 4.000 GHz | | | 0 (every corner) | of 20 | band and vctrl inside the window | 0 | phases |
| static phase error, no trim | | 0.140 (tt) | 1.370 (ss) | ps | \|mean ref-to-fb offset\| at the detector, 64 locked cycles, every corner; the two-run rule's settling run (ring and divider behavioural, fitted at the corner; 0.023 at ff); the from-reset transistor loop reads 0.701 at tt | <= 8 | settle |
| static phase error of a real part (stretch) | | | 18.44 (ss temp=-40) | ps | estimate from pump currents and reset pulse, 20 seeds, both window ends | <= 8 (stretch) | pump |
| random jitter, 10 kHz to 125 MHz | | | 2.767 (ss) | ps rms | ss; an estimate from .noise and the impulse sensitivity function; reference noise not included | <= 4 | model |
| random jitter, every corner (stretch) | | | 2.767 (ss) | ps rms | as above | <= 4 (stretch) | model |
| reference spur | | | -88.17 (ff temp=125) | dBc | 250 MHz, every corner at -40, 25, 125 C | <= -35 | pump, with the ring's gain |
| locked offset at the window ends, nominal part | | | 7.025 (ss temp=125) | ps | net charge a reference cycle at zero phase over Icp, vctrl = 0.20 V and vdd - 0.20 V, every corner at -40, 25, 125 C | <= 8 (the project's row) | pump |
| pump up/down mismatch | | | 6.352 (ss temp=125) | % | vctrl = 0.20 V and vdd - 0.20 V, every corner at -40, 25, 125 C | <= 10 | pump |
| power | | 2.668 (tt) | | mW | tt, locked at 4 GHz, five lane buffers loaded; the 10 uA reference included, the logic not | <= 20 | loop (transistors) |
| cold lock, band search included | | | 8.28 (ff) | us | from reset, default registers, worst of 220, 250, 280 MHz, every corner | <= 20 (stretch) | model |
| relock after 100 us of standby | | | 84.0 (ff temp=125) | ns | to within 10 ps of final phase, worst of 220, 250, 280 MHz, every corner at -40, 25, 125 C | <= 1000 | model |
| relock after a short standby | | | 56 (ss) | ns | to within 10 ps of final phase, transistor loop woken by the logic, filter at its locked charge less a short standby's droop, 250 MHz, every corner | <= 1000 | wake (transistors) |
| holdover droop, reference lost while locked | | 4.21 (tt) | 5.31 (ff) | mV | on C1 and C2's charge 10 ns after the missing edge, the lost-reference flop opening the pump; 3.52 and 4.48 GHz, the divider's own fb and q4 | <= 10 | holdover |
| lost-reference trip margin | 1.690 (ss) | 1.716 (tt) | | ns | least reference lag behind fb that sets ref_lost while locked, 4.48 GHz (2.18 to 2.22 ns at 3.52 GHz in the design runs of commit dd17a59) | >= 1 (the project's row) | holdover |
| phase margin | 55.27 (ff) | | | deg | every band, 220 to 280 MHz, every corner | >= 50 (stretch) | model |

Design constants (not measured):

| item | value |
|---|---|
| feedback divider N | 16 |
| pump current Icp | 50 uA (5 x the bias's 10 uA) |
| loop filter | R1 5.07 kOhm in series with C1 25.1 pF, C2 1.57 pF across; ideal, 20% spread with the corner |
| crossover, design | 5 MHz at 250 MHz; zero at fc/4, pole at 4 fc |
| VCO gain used for the filter | 1.985 GHz/V (band 10 at tt, 25 C, the band nearest 4 GHz at mid-rail, ring bench design run on commit bf248a7, with the V-to-I's temperature part) |
| bands | 32, band[4:0], monotonic; reset value 16 |
| control window | vctrl from 0.20 V to vdd - 0.20 V; the search measures at vdd/2 |
| lock test | K windows of W reference cycles in a row with \|fb count - W\| <= 1 and no detector pulse wider than about 200 ps |

Other rows of the sign-off (how the figures above are checked):

| row | figure | specification |
|---|---|---|
| transistor loop at tt settles from its start (10 ps, 64 cycles) | 1 | 1 |
| transistor loop with the logic locks from reset at 250 MHz, every corner | 1 at tt, ss and ff | 1 |
| model against transistors, 50 ps reference step | 7.01 % (tt; 6.55 ss, 7.01 ff), stepped 0.9 to 1.8 ps from the settled error | <= 20 |
| model against transistors, wake from standby | 16.68 % (tt; 7.15 ss, 12.60 ff) | <= 20 |
| model assertions fired | 0, every corner and temperature | 0 |
| logic bench failures | 0 | 0 |
| bands all short, all beyond: both end in FAIL | 2 | 2 |
| lock flags raised in those cases | 0 | 0 |
| wake after a power-up asleep (no band written): search and lock, from the wake | 7.27 us (tt, ss and ff at -40, 25, 125 C: 6.24 to 7.27; design runs) | <= 20 (the project's row) |
| cold locks at 220 MHz with reset held 10, 11, 12 cycles that lock | 3, every corner and temperature (design runs) | 3 (the project's row) |
| band kept over temperature stays in the window (the project's own row) | 76.6 mV (ff; 82.9 tt, 79.9 ss) | >= 0 |
| the same on the models: search at one temperature extreme, sleep, wake at the other (the project's own row) | 64.7 mV (ff, 125 C; up to 140.6, every corner at -40, 25, 125 C) | >= 0 |
| band kept over the supply range, 0.665 to 0.735 V | -1.3 mV (ss; +29.2 tt, +36.8 ff) | not a row (pending drift-supply) |
| lock point's shift per 10 mV of vdd | -15.25 mV (ss; -7.28 tt, -4.40 ff) | none |

## 4. Modes

From bosring_ctrl: the logic, "States". STATUS.STATE gives the state; the outputs to the core in
each:

| code | state | cp_en | pfd_rst | force_mid | ring_en | div_rst | lock | fail |
|---|---|---|---|---|---|---|---|---|
| 0 | RESET | 0 | 1 | 1 | 1 | 1 | 0 | 0 |
| 1 | FORCE | 0 | 1 | 1 | 1 | 0 | 0 | 0 |
| 2 | SEARCH | 0 | 1 | 1 | 1 | 0 | 0 | 0 |
| 3 | ALIGN | 0 | 1 | 0 | 0 | 1 | 0 | 0 |
| 4 | ACQUIRE | 1 | 0 | 0 | 1 | 0 | 0 | 0 |
| 5 | LOCKED | 1 | 0 | 0 | 1 | 0 | 1 | 0 |
| 6 | STOP (standby, edge k) | 0 | 1 | 0 | 1 | 0 | 0 | 0 |
| 7 | STANDBY (edge k + 1) | 0 | 1 | 0 | 0 | 1 | 0 | 0 |
| 8 | WAKE | 1 | 0 | 0 | 1 | 0 | 0 | 0 |
| 9 | HOLD (reference lost) | 0 | 1 | 0 | 1 | 0 | 0 | 0 |
| 10 | FAIL | 0 | 1 | 1 | 1 | 0 | 0 | 1 |

Durations below are the logic's own counts at 250 MHz (4 ns a cycle) with the default registers,
not measurements; the measured times are the rows of section 3. Until lock is 1 the lanes must
not use the phases: in FORCE and SEARCH the ring runs at whatever band is under trial, and while
ring_en is 0 (ALIGN, STANDBY) the phases stand still at ph0, ph1, ph2 = 1 and ph3, ph4 = 0 (the
ring's stop state n0 = 1, n1 = 0, n2 = 1, n3 = 0, n4 = 1).

- **Reset.** rst_n low puts every output in RESET's state at once: pump off, detector reset,
  vctrl forced to mid-rail, ring running, divider held in reset, band 16. After rst_n rises and
  its synchroniser releases the logic, RESET lasts 4 cycles (16 ns), then FORCE; or, with sleep
  held high through reset, STOP and STANDBY. vtoi_fast is high from reset for at least 384
  cycles (1.37 us at 280 MHz), however short RESET and FORCE are, so the V-to-I finishes its fast
  start. band then holds its reset value 16, so a wake with no band written runs FORCE and
  SEARCH, a cold start.
- **Starting on a stored band.** To wake on a band found before a reset (and skip the search),
  hold sleep high through reset, write CTRL with BAND_OVR = 1 and BAND = the stored band while
  STATUS.STATE reads 7 (STANDBY), and release sleep no sooner than 384 reference cycles after
  rst_n rose (1.54 us at 250 MHz). The wake then runs on that band with no search and raises lock
  within 1 us, as any wake does (logic bench, rv21_power_up_asleep_band_written: 776 ns at
  250 MHz). A wake sooner than that runs on a V-to-I still in its fast start and may lock later.
- **Band search: FORCE, SEARCH.** FORCE waits TFORCE cycles (default 300, 1.2 us) for vmid to
  bring vctrl to vdd/2, with the ring running and the divider released. SEARCH then tries bands
  from 16 down the bits: each trial waits TBAND cycles (16) and counts fb over M reference cycles
  (128). After five trials the kept band c and c + 1 bracket the target; the one not yet measured
  is measured, and the nearer to M is kept. At most six trials of TBAND + M cycles and a few
  cycles each: about 880 cycles, 3.5 us. If the kept band misses the target by more than
  FAIL_THR/256 of M (every band short, or every band beyond), it is an end band whose vctrl range
  may still reach the target: it gets one acquisition, and FAIL follows if that acquisition
  times out (band 0 at ff, -40 C and 220 MHz runs about 4.3% fast at mid-rail and locks at
  0.27 V). With
  CTRL.BAND_OVR set, FORCE goes straight to ALIGN on CTRL.BAND and no search runs.
- **ALIGN and ACQUIRE.** ALIGN turns force_mid off and stops the ring (ring_en low) with the
  divider and detector in reset for 2 cycles (8 ns); then ring_en, div_rst, pfd_rst and cp_en are
  released together on one reference edge, as on a wake, so the first fb edge is the 16th ring
  edge from a stopped ring and meets the next reference edge. ACQUIRE judges windows of W cycles
  (256), the first one beginning one cycle after the release; K windows in a row (2) that pass
  the lock test raise lock: at least 1 + K x W = 513 cycles (2.05 us). Not locked within
  Tacq = 256 x TACQ + (K + 1) x W cycles (2816, 11.26 us; the extra window is the one that fails
  while the loop pulls in): FORCE and SEARCH again; a second failed
  acquisition on the same band, or a fourth since the last lock or search request, ends in FAIL.
  By these counts a cold start reaches lock no sooner than about 1700 cycles (6.8 us) after
  reset; the measured worst is the cold-lock row, 8.28 us (ff).
- **LOCKED.** lock = 1. Windows of W go on; one with |count - W| >= 2, or any detector pulse
  wider than about 200 ps, drops lock and returns to ACQUIRE (Tacq counting again).
- **Standby and wake.** sleep = 1 passes a two-flop synchroniser; on edge k (STOP) the pump turns
  off and the detector resets, on edge k + 1 (STANDBY) the ring stops and the divider resets:
  about 4 cycles (16 ns) from sleep's rise. The band code, the charge on C1 and C2, the bias, the
  V-to-I and the OTA stay on. Once STOP is entered STANDBY is always reached, however short the
  sleep. On sleep = 0, again through the synchroniser, WAKE releases ring_en, div_rst, pfd_rst and
  cp_en together on one edge j, and the first fb edge meets reference edge j + 1. Lock then waits
  128 cycles of settling and one window of 64 that passes both tests: the lock flag comes
  194 cycles after the wake, 0.78 us at 250 MHz (0.88 us at 220 MHz, 0.69 us at 280 MHz). A
  failed window goes to ACQUIRE with Tacq counting from the wake. The phase is within 10 ps of
  its final value after at most 164 ns (ff; transistors, short standby) and 135.7 ns (ss, 125 C; model,
  100 us of standby). Sleep during FORCE or SEARCH, before a band is kept, wakes into FORCE and
  searches again. FAIL ignores sleep.
- **Holdover on a lost reference (HOLD).** The watchdog, clocked by fb, sees no reference edge for
  8 fb cycles (32 ns at 4 GHz) and clears cp_en and lock at once, asynchronously, and sets
  STATUS.REF_LOST. Before that, the lost-reference flop beside the detector has opened the pump
  within a reference period of the missing edge: it samples DN at the fall of the divider's q4,
  half a reference period after fb rises, and DN still high there means the reference edge never
  came. A reference lagging fb by less than 1.69 ns (4.48 GHz; 2.18 ns at 3.52 GHz) never trips
  it. The filter holds its charge and the ring keeps running from it, so the phases
  go on near their last frequency, unlocked. Until cp_en falls the detector holds DN, so vctrl
  moves first (pending list, `holdover-return-dr4`). When the reference returns the logic passes
  STOP and STANDBY (one cycle) and wakes as above. A loss during FORCE or SEARCH searches again
  after the return. REF_LOST stays set until written 1.
- **Failure (FAIL).** fail = 1, lock = 0, pump off, force_mid on (vctrl at mid-rail), ring running
  on the last band. Held until the host writes CTRL.SEARCH_REQ, which clears the failure memory
  and restarts at FORCE.

CTRL.SEARCH_REQ restarts at FORCE from any state but RESET (in STANDBY, STOP or HOLD it is taken
at the wake).

## 5. Registers

From bosring_ctrl: the logic, "Register map" and "Rules the logic keeps". Writes land on the
rising clk_ref edge with cfg_we high. Values out of range are clamped as they are written and
read back as clamped. cfg_rdata is a plain read of cfg_addr. Undefined addresses (0x4 to 0x7,
0xA to 0xF) read 0 and ignore writes. Each register is written whole: a write of CTRL also
writes BAND_OVR and BAND.

| addr | name | bits | field | range | reset |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | SEARCH_REQ: 1 restarts at FORCE (reads 0) | - | 0 |
| | | 1 | BAND_OVR: FORCE goes straight to ALIGN on BAND; a write with it set loads BAND onto band[4:0] at once in FORCE, STANDBY and FAIL | - | 0 |
| | | 6:2 | BAND | 0 to 31 | 16 |
| 0x1 | SEARCH (word 0) | 3:0 | M_LOG2: M = 2^M_LOG2 | 6 to 8 (M = 64, 128, 256) | 7 (128) |
| | | 7:4 | FAIL_THR: a kept band past FAIL_THR/256 of M gets one acquisition, then FAIL | floor to 15; floor 10 at M = 64, 8 at 128, 7 at 256 | 10 (3.9%) |
| | | 15:8 | TBAND: settling cycles before each count | 4 to 255 | 16 |
| 0x2 | SEARCH (word 1) | 15:0 | TFORCE, cycles | 4 to 1023 | 300 (1.2 us at 250 MHz) |
| 0x3 | LOCK | 3:0 | W_LOG2: W = 2^W_LOG2 | 5 to 10 | 8 (256) |
| | | 7:4 | K: windows in a row for lock | 1 to 8 | 2 |
| | | 11:8 | TACQ: Tacq = 256 x TACQ + (K + 1) x W cycles | 1 to 15 | 8 |
| 0x8 | STATUS (word 0) | 3:0 | STATE (section 4) | read only | |
| | | 8:4 | BAND: band[4:0] | read only | |
| | | 9 | LOCK | read only | |
| | | 10 | FAIL | read only | |
| | | 11 | REF_LOST: the reference was lost; set at once, held until written 1 | write 1 to clear | 0 |
| 0x9 | STATUS (word 1) | 11:0 | COUNT: fb count of the last window or search trial | read only | |

- Clamping: M_LOG2 0 reads 6, 15 reads 8; W_LOG2 0 reads 5, 15 reads 10; K 0 reads 1, 15 reads 8;
  TFORCE 0 reads 4, 0xFFFF reads 1023. FAIL_THR below its floor reads the floor of the M written
  in the same word (a write of 0x1006 reads 0x10A6). The floor, ceil(256 x (2% + 1/M)), passes
  the nearest band when the target lies between two bands (half the largest band step plus one
  count of M).
- A count's length is latched when its window or trial starts, so a write lands on the next one:
  each fb window latches its length (M, W, or 64 after a wake); a search latches M and FAIL_THR
  when it begins; an acquisition latches W, K and TACQ when it begins (ALIGN's release, a wake, a
  loss of lock), and in LOCKED each window takes W afresh. A write on the edge that begins a
  window, search or acquisition reaches the one after it.
- TBAND and TFORCE are waits, read live: a write ends a running wait at the new length, or at
  once if it is already past it.
- TFORCE's floor of 4 cycles serves a start whose vctrl is at mid-rail already; the default brings
  vctrl to mid-rail from a rail.

## 6. Power by block

The plan's budget at tt, 4 GHz, buffers loaded (bosring: architecture, "Budgets"), against the
power deck (bosring: power by block): bench/blocks/power.sp, every leaf on its own supply,
`python3 bench/blocks/power.py tt` on commit bf248a7 (the V-to-I with its temperature part, the
filter before its recomputation), tt, locked at 4.000 GHz (band 10).

| block | plan, mW | tt, mW | share |
|---|---|---|---|
| ring | >= 1.2 (its noise and mismatch need it) | 1.3180 | 49.4% |
| lane buffers, five, with their 20 fF loads | 0.6 with the aux buffers | 0.2900 | 10.9% |
| aux buffers, five | (above) | 0.1136 | 4.3% |
| divider and its four dummy loads | 0.3 | 0.0078 | 0.3% |
| V-to-I | <= 1 with the bias | 0.7937 | 29.7% |
| bias (ibias apart) | (above) | 0.0203 | 0.8% |
| pump | 0.3 with the OTA and bias | 0.0673 | 2.5% |
| OTA | (above) | 0.0472 | 1.8% |
| detector, window flop and lost-reference flop | no line | 0.0033 | 0.1% |
| vmid (off while locked) | no line | 0.0000 | 0.0% |
| logic | 0.2 | not measured | - |
| ideal ibias, 10 uA | - | 0.0070 | 0.3% |
| whole core | <= 6 (specification: <= 20) | 2.6682 | 100% |

Every line is within the plan. The loop bench's power_mw at tt, the whole core's one supply over
its last 64 reference cycles, is 2.668 mW in the sign-off run. The logic runs in Verilator in
every bench, so its power is in no transistor figure; standby power is not measured; ss and ff
were not run on this ring by the power deck (the first ring's are on that page's history).

## 7. Plots

![tuning curves](plots/tuning_tt.png)

Tuning curves: frequency of each of the 32 bands against vctrl from 0.20 to 0.50 V at tt, 25 C,
the range 3.52 to 4.48 GHz shaded (ring bench). From the design run of commit 31f585b (the same
figures as the sign-off run).

![lock transient](plots/lock_tt.png)

Lock transient: vctrl, and the detector's ref-to-fb error each reference cycle with the 10 ps
band shaded, for the transistor loop with its logic from reset at tt, 250 MHz (loop bench).
From the design run of commit 31f585b (the same figures as the sign-off run).

![phase noise by source](plots/pn_ss.png)

Phase noise by source at ss, 125 C, offset from 4 GHz: ring devices, V-to-I and bias, pump and
OTA, filter R1, and their sum, with the integrated jitter in the title; an estimate (model
bench). From the model bench on the ring-noise fix (the same figures as the sign-off run).

![routed logic](plots/logic_layout.png)

The logic, bosring_ctrl, routed by the stock ASAP7 OpenROAD flow (routing M2 to M6; the wide M5
and M6 stripes are the power grid; flow bench). From the sign-off run of commit 7a2ade9.

## 8. Integration

- **ibias.** 10 uA from the chip's reference current flows into ibias. Every bench drives it from
  an ideal source; a reference current with its own noise or error is not simulated.
- **Reference.** A square wave from 0 to vdd with 20 ps edges, 220 to 280 MHz, into both ref and
  clk_ref. Every bench uses an ideal source: the reference's own jitter is not in the jitter
  estimate, and other edge rates are not characterised.
- **Lane loads.** Each phase drives 20 fF (20% spread with the corner) plus 0.15 fF of wire, as
  the benches load it. Heavier lane wiring is outside what was run; keep the five loads alike,
  since the spacing and duty rows assume equal loads.
- **Supply.** One vdd, 0.665 to 0.735 V, for the whole core. Supply noise and ramp are not
  simulated: every bench starts from its operating point on an ideal supply.
- **Power-up.** The defaults work: hold rst_n low while the supply, ibias and the reference come
  up, release it, and wait for lock (STATUS word 0, or the lock output). The V-to-I's filtered
  mirrors start at the rails; vtoi_fast shorts their filters for at least 384 reference cycles
  (1.37 us at 280 MHz) whatever TFORCE is, and they come within 1% in 0.22 to 0.72 us (the
  V-to-I's start deck, every corner). The
  model bench's cold lock starts from this power-up state (7.3 to 9.0 us at every corner). The
  sequence is not simulated as a whole on transistors.
- **A known band.** To skip the search, write CTRL with BAND_OVR = 1 and BAND = b
  (data = (b << 2) | 0x2, for band 7: 0x001E) before FORCE ends (TFORCE cycles after the reset's
  release). A failed acquisition on that band searches regardless. A part woken with a stored
  band: hold sleep high through reset (the logic comes up in STANDBY), write CTRL with BAND_OVR
  and the band (loaded at once in STANDBY), then drop sleep: a wake, no search. That path assumes
  the filter still holds the band's charge; from power-off use FORCE with BAND_OVR instead. Note
  that a SEARCH_REQ written with BAND_OVR = 1 goes from FORCE to ALIGN on BAND and does not search.
- **Sleep and wake.** Raise sleep for standby and drop it to wake; qualify the lane clocks with
  lock. After a lost reference, clear STATUS.REF_LOST by writing 0x0800 to address 0x8.
- **After FAIL.** Write CTRL.SEARCH_REQ (0x0001). A fail that repeats means the part cannot reach
  the target frequency in any band inside the control window.
- **The logic's timing.** The flow bench takes bosring_ctrl through Yosys and the stock ASAP7
  OpenROAD flow and times it with OpenSTA at the kit's slow and fast Liberty (The flow bench,
  "The constraints"): clk_ref at 280 MHz (3571 ps); fb at 476 MHz (2100 ps), asynchronous to
  clk_ref, each crossing bounded on its own; the register bus with 30% of the clk_ref period
  (1071 ps) outside on each side, so the host drives cfg_we, cfg_addr and cfg_wdata from clk_ref
  and reads cfg_rdata on it; inputs driven by BUFx2, outputs loaded with 5 fF. rst_n, sleep and
  pd_wide are synchronised inside; lock and fail come from clk_ref flops (lock is also cleared
  asynchronously), so a host on another clock synchronises them. Results: flow steps failed
  0, worst setup slack 857.61 ps, worst hold slack 22.42 ps, detailed-route DRC violations 0,
  slew, capacitance and fanout violations 0 (flow bench of the .ci/run of 9c04d78, after the
  logic's one-gate change of that commit; every other figure of this datasheet is the same in both
  runs). The reset test in Icarus Verilog (bench/logic/reset.sh) reads every output and
  register known as rst_n falls, while it is low and for 400 reference cycles after (same run).
- **Not provided.** There is no layout of the analog core: every transistor figure is pre-layout,
  with wire loads modelled as 0.15 fF on every local net. How each margin moves when those wire
  loads double is the wire-load report's subject (bosring: how every margin moves when the wire
  loads double, made by `make wireload`'s benches on commit 31f585b, the ring in units, with the
  model and holdover benches run again on the ring-noise fix of f329e67). There every row met at
  cwire stays met but two: the step's model agreement at ff reads 49.6% on its settling-time term
  (121 ns on transistors, 61 in the model; peak 0.2%, trajectory 1.8%) and the locked offset at the
  window ends reaches 8.28 ps at ss, 125 C; the range rows keep 0.11 GHz (low) and 0.85 GHz (high)
  of margin, power rises to 2.67 mW at tt (section 9, `wireload-restart`). No GDS, abstract or timing view of the analog core is delivered; the
  logic's routed block is a flow-bench result, and its GDS is not committed.

## 9. Known issues and open items

From the project's pending list (signoff/pending), one entry each, with the figures of the
sign-off run named at the top. Rows of the specification first.

- **A band kept over the supply range (`drift-supply`).** A band searched at 0.735 V and kept at
  0.665 V needs 0.4663 V for 4.48 GHz at ss, 1.3 mV past the window's top (+29.2 mV of margin at
  tt, +36.8 at ff). The lock point moves -15.3 mV per 10 mV of vdd at ss (-7.3 at tt, -4.4 at ff).
  For the integrator: a supply that drifts from the top to the bottom of its range after the
  search can leave a part at ss at the window's edge. Write CTRL.SEARCH_REQ after such a move to
  search again. Over temperature alone the kept band holds with 76.6 mV or more to spare.
- **Static error of a real part (stretch `static_error_seeds`).** 18.4 ps at ss, -40 C; 8.6 to
  18.4 ps over the nine corner and temperature points (pump bench, 20 seeds) against 8 ps: the
  pump's up and down currents differ by 10 to 15% (sigma) under mismatch.
- **Jitter (`jitter`, stretch `jitter_all`).** Both met: the jitter row at ss (2.77 ps rms: the
  ring 1.32, V-to-I and bias 2.38, pump 0.17, filter 0.43; an estimate), 2.64 ps at tt and 2.52 at
  ff: jitter_all is met. `phase_margin` (least 55.3 deg) and `cold_lock` (worst 8.28 us) are met.

Blocks, benches and review cases:

- **Pump at the window ends (`rv15-window-ends`, `pump-spe-ss`).** The pump's output switches are
  single devices whose conduction moves with vctrl; with the OTA that holds the dump node under
  load and the pump's PMOS units at a lower density the nominal part's locked offset is 4.70 to
  7.03 ps at both window ends at every corner and temperature, within the row's 8 ps (section 3),
  against the plan's 4 ps. Complementary switches
  were tried and not kept: they pass the dump node's error to vctrl, and a real part's offset grew.
- **OTA offset over parts (`ota-offset-seeds`).** The OTA holds the dump node within 2.8 mV of
  vctrl while carrying 15 uA (nominal part, every corner and temperature), but its random offset
  is 23 to 36 mV sigma under 15 mV a device; that error reaches vctrl through the pump's switches.
- **Return of a lost reference (`holdover-return-dr4`).** The lost-reference flop opens the pump
  within a reference period of the missing edge (holdover droop 3.1 to 5.8 mV on transistors,
  the row holdover_droop); after the return the logic realigns as on a wake, and the model's
  first comparison then is 13.7 ps off at tt; DR-4's assertion judges wakes only.
- **Window flop threshold (`pdwide-open`).** The pulse-width test's threshold is 157.5 to
  242.5 ps over corners and temperatures, 15 to 23 ps lower once pd_wide is 1 (its design deck);
  seeds run at tt only. The models use one 200 ps threshold.
- **Bias and V-to-I noise (`review-case-3`).** 2.38 ps at ss in the jitter estimate (model bench, the run of 708d221; 2.26 before the temperature part),
  1.77 ps by the V-to-I's own noise deck, against the plan's 1 ps: its side diodes, now a fraction
  of the ring's starve devices (0.78 mW), run at their density. The jitter row is met.
- **Preset time (`vmid-preset-time`).** vmid cannot bring C1 to within 5 mV of mid-rail in the
  plan's 0.3 us (R1 C1 alone is 127 ns); FORCE needs about 1 us. TFORCE counts reference cycles:
  the default 300 is 1.07 us at 280 MHz, 1.36 us at 220 MHz; it may be raised to 1023.
- **Detector reset pulse and skews (`pfd-reset-pulse`).** The reset pulse is 25.3 ps at ff to
  48.4 ps at ss against the plan's 30 to 45 ps; up/upb and dn/dnb skews reach 2.1 and 3.2 ps
  against 1 ps (pump bench). These enter the static phase error.
- **Pump current over corners (`cp-current-ss`).** Icp is 43.4 uA at ss, -40 C and 53.6 uA at ff,
  125 C (pump bench) against 50 uA +-10%; the loop's bandwidth and phase margin move with it.
- **Dummy divider load (`divload-charge`).** The dummy load on aux1 to aux4 takes 1.32 times the
  divider's clock charge at tt, so ring node n0 sees less load than the other four: a systematic
  part of the phase spacing.
- **At twice the wire load (`wireload-restart`).** Two rows break there: the step's model agreement
  at ff (49.6%, its settling-time term: the error settles near the 10 ps band's edge) and the
  locked offset at the window ends at ss, 125 C (8.28 ps against 8). A restart path that tracks
  corner and load, and a pump whose switches conduct alike at the window's ends, are not built.
- **Transistor bench time (`loop-step-cpu`).** The loop and step decks ran 1228 to 1436 s a run
  in the .ci/run named at the top, on the faster machine kind; on a machine two times slower they
  would keep less than a third of their 60 minutes. No effect on the part.
- **Model ring fit (`model-ring-window-fit`), seed draws in a design deck (`ring-seeds-deck`).**
  Bench and model matters: the model bench's ring table is 0.17 to 0.2% off in frequency at the
  lock point and its Kvco 10 to 11% low, which enters the model's phase margin, bandwidth and
  jitter estimate; one design deck would draw the same part for every seed under the sign-off
  header. No direct effect on the part.

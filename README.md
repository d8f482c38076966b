# bosring

bosring is a 4 GHz five-phase clock IP for the receive side of a multi-lane serial link: an
integer-N charge-pump PLL (N = 16, reference 220 to 280 MHz) on the ASAP7 predictive FinFET kit,
whose five buffered ring phases, 72 degrees (50 ps) apart, feed the lanes' phase interpolators.
It finds its band once at power-up and is meant to sleep and wake within 1 us. Every analog block
is a hand-written ngspice subcircuit in `ip/`, one leaf a file.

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
        +--> [bosring_ctrl] (SystemVerilog, on ref; not built yet) <-- fb, sleep, rst_n, cfg bus
               --> band[4:0] cp_en pfd_rst force_mid ring_en div_rst lock fail
```

## Results

RESULTS_TABLE

## Two commands

On a fresh machine with the tools below:

    make lock    # the main job: the transistor loop locking at typical (250 MHz, 4 GHz), with its
                 # plot, docs/plots/lock_tt.png (signoff sim signoff/bosring.toml loop --corner tt)
    make test    # what .ci/run calls: signoff run signoff/bosring.toml and the project's own tests

`make lock` takes about 45 minutes on one core (the loop deck's cost is in docs/review.md, DR-8).

## Tools the project needs

- `signoff`, the machine's sign-off command: `signoff run signoff/bosring.toml` from the project's
  root runs every bench at every corner and judges every row of the specification. Only a last
  line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that fails stands on
  the pending list, `signoff/pending`, with its reason.
- ngspice 45 with the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG through OSDI), Python 3 with numpy,
  and from PyPI scipy, control, matplotlib and pytest (.ci/run installs them).

## Layout

| folder | what |
|---|---|
| `ip/` | the leaves (pfd cp ota lpf vmid bias vtoi ring phase_buf div16 divload), `bosring_core.sp` connecting them, and `behav/`, the behavioural pfd, pump, oscillator and divider |
| `bench/` | benches: `ring.sp`/`ring.py` (tuning, range, overlap, DR-1), `loop.sp`/`pll.py` (the transistor loop), `drift.py` (fixed-code drift over temperature), `behav_loop.sp`/`.py` (the behavioural loop and the block swaps); `blocks/` holds each block's design deck (`blocks/run.sh DECK CORNER`) |
| `signoff/` | `bosring.limits.toml` (the locked corners and rows, an equal copy), `bosring.toml` (cells and benches), `pending` |
| `docs/` | `review.md` (the design review, finding by finding), `failures.md`, `plots/` |
| `rtl/` | the logic's description; the logic is not built yet |
| `tests/` | the project's own tests (netlist conventions, the loop bench's arithmetic, the behavioural loop) |

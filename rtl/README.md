# bosring_ctrl: the logic (not built yet)

The control logic is SystemVerilog on the reference clock, as the plan lays it out (architecture,
"Logic: bosring_ctrl"): a start-up sequencer, the band search, lock and loss-of-lock detection,
a small register block, standby, and divider realignment on a wake. None of it is written yet;
until it is, the loop bench (bench/loop.sp) drives the controls from ideal sources in the order
the logic's states would. The rows that need it stand in signoff/pending.

Rules the logic must keep, beyond the plan's text, each from a review case:

- Lock is not judged by frequency count alone (second review of the plan, case 2). A window of W
  reference cycles whose fb count is within one of W is not enough: a band just short of the
  target, with vctrl at its limit, counts W - 1 or W in every window while the loop slips a
  whole cycle every few hundred. Lock also requires that no detector pulse (up or dn) is wider
  than 200 ps in any reference cycle of the window; a wider pulse in a window drops lock (loss
  of lock), as a count off by two or more does.
- After a wake, lock stays low until the settling budgeted in the plan (0.8 us at the slowest
  loop) has passed and one window of 64 has then met both tests above.
- The band search and these tests are checked in the logic bench, with a model ring whose top
  band is 0.3% short of the target (slipping) as well as the plan's bands well short and beyond.

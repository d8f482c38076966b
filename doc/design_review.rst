Second review of the plan: cases that held
==========================================

Cases from the second review of the plan (read from the plan and the specification, nothing
simulated then), each checked here with the shortest simulation that shows it. Only the cases
that held for the plan are entered. The project's own review table, finding by finding, is
docs/review.md.

1. A band kept over temperature runs out of control window
----------------------------------------------------------

The band is searched once, at power-up, and kept. The plan leaves 45 mV (1.4% of frequency) of
the half-window for drift, and no block limits how far a fixed band moves with temperature.
Shown by bench/drift.py (in `signoff run signoff/bosring.toml`, 2026-12-20): at each corner's
process and supply the band is searched at -40 or 125 C, as the logic does, for 3.52, 4.0 and
4.48 GHz, then kept at the other extreme, where the vctrl that holds the target is found from
the ring bench's f(vctrl). Margin to the window (negative: outside it):

- tt: searched at -40 C, kept at 125 C: -43, -43, -32 mV; searched at 125 C, kept at -40 C:
  +2, -25, -17 mV.
- ss: -43, -289, -757 mV; +49, -124, -186 mV.
- ff: -87, -85, -75 mV; -36, -49, -31 mV.

The ring, starved lightly and biased from a V-to-I whose slvt device follows temperature, moves
by some 5% (tt, ff) to 13% (ss) at a fixed band between -40 and 125 C, against the 1.4% the plan
leaves. The case holds; it stays open on the pending list with the row's figure.

The case is kept as a row of the project's own configuration: ``fixed_code_drift``
(``drift.window_margin_mv >= 0``, bench/drift.py): at every corner the band is searched at one
temperature extreme for 3.52, 4.0 and 4.48 GHz and kept, and at the other extreme the vctrl that
holds the target must lie inside 0.20 V .. vdd - 0.20 V.

2. Lock judged by count alone stays high while the loop slips
-------------------------------------------------------------

With W = 256 and a band whose top is 0.3% short of the target, each window counts 255 or 256 fb
edges, so ``|count - W| <= 1`` holds in every window while the phase slips a whole reference
cycle about every 333 cycles. After a wake, one window of 64 accepts 1.5% and raises lock at
0.3 us, before the plan's own 0.8 us of settling. This holds by the plan's arithmetic; nothing
could be simulated, as the logic is not built. The rule is now in the logic's description
(rtl/README.md): lock also needs every detector pulse in the window under 200 ps, and after a
wake lock waits out the 0.8 us settling; the case stands on the pending list until the logic and
its bench exist.

3. Bias and V-to-I noise is left out of the jitter budget
---------------------------------------------------------

The ring's current is mirrored from the 10 uA reference through the bias block and the V-to-I;
every device on that path adds current noise that the ring turns into frequency noise, and the
plan's budget counts only the ring, the pump and the filter.

Shown at ss (125 C) by bench/blocks/vtoi_noise.sp, a .noise run of bias and vtoi feeding a
replica of one ring starve device: nbias carries 12.4 nV/rtHz at 1 MHz and 10 nV/rtHz at
10 MHz. At the starve device's gm/I of 12.8 per volt that is 1.6e-7 of its current per rtHz, the
same order as the case's 1.5e-7, and from the N side alone. By the case's arithmetic (f x 0.7,
the ring's d ln f / d ln I, times that; phase variance Sf pi / (2 fc) at 5 MHz) it is about
10 ps rms against the 4 ps limit. The case holds.

Filtering the 10 uA mirror line into vtoi (16 kOhm and 100 pF, 100 kHz, now in vtoi) takes the
bias chain's part out: 41 to 31 nV/rtHz at 100 kHz, but only 12.6 to 12.4 nV/rtHz at 1 MHz. The
rest is the V-to-I's own mirrors and the nbias and pbias diodes. Scaling every vtoi device and
current ten times (same current density, so the same bias voltages and ring) cut it to
4.0 nV/rtHz at 1 MHz (measured, in a copy; 1.6 mW more), still about 3 ps by the same
arithmetic for the N side alone. The case stays open on the pending list: the fix the budget
needs (a filtered fixed path beside a small unfiltered vctrl path, or a larger and quieter V-to-I)
goes with model/jitter.py, which must count bias and V-to-I noise.

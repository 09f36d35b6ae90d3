Phase offset, attempt 6: the word logic's clock behind a buffer
===============================================================

Target: as in attempt 1, now judged by the phase_detector bench against the eye centre at the
sampler input. The bench holds the clock at three fixed phases for one period of its 128-bit
pattern each, folds ``pad_rx`` against ``ref`` over every bit for the eye centre, measures
each sampler's aperture at the corner, and takes the worse of the even and odd samplers with
the zeros of both word phases pooled.

Design before the change: attempt 5's variant A, now in the tree. With the bench in its final
form, run by hand with its sign-off settings on 2026-12-21 (schematic, wire = 1), it measured
+7.47 ± 0.42 ps (even sampler) and +2.45 ps (odd) at tt, +7.19 ± 0.72 and -0.18 ps at ss, and
+6.55 ± 0.39 and +2.90 ps at ff; gain 9.84, 10.49 and 12.59 mV/ps a word; no overlapping UP and
DN. ``ckdb`` rose 2.9, 4.4 and 2.3 ps short of a UI after ``ckd``, and the even sampler's
aperture was 2.1, 3.0 and 1.4 ps longer than the odd one's, so the even sampler decided 4 to
7 ps after the odd one while the detector's zero sits between them. The cause is the
detector's word logic, whose eight clock pins sit on ``ckd`` and none on ``ckdb``: at tt
``ckd`` rose in 12.6 ps from 20 to 80 % against 6.9 ps for ``ckdb``, and with the logic tied
off both rose in 6.9 ps and ``ckdb``'s lag fell to 0.1 ps (a 3.4 ns run of the bench's deck).

Change: the logic takes its clock through one kit buffer (BUFx2), so that ``ckd`` carries one
buffer input in place of the eight clock pins. The two flops that retime the divider's ``ck3``
and ``ck1g5`` take them through two more buffers each, because behind the clock buffer they
sampled ``ck3`` as it changed and the logic made no decision.

Runs, schematic, wire = 1, 2026-12-21:

- The clock buffer with the two retiming flops left on ``ckd``, bench run by hand: +3.36 ±
  0.45 ps (even) and +2.03 ps (odd) at tt, +5.20 ± 0.35 and +2.63 ps at ss; gain 10.68 and
  9.23 mV/ps a word; no overlaps. At ff the bench found no decision in its locating window (a
  fault of the bench, since mended) and gave no figure.
- The change as described, through ``signoff sim`` (phase_detector bench at tt, ss and ff):
  +3.09 ± 0.42 and +2.73 ps at tt, +4.96 ± 0.22 and +4.03 ps at ss, +4.73 ± 0.35 and
  +4.47 ps at ff; ``ckdb`` 0.2, 0.6 and 0.2 ps short of a UI; apertures 10.20 and 10.07 ps,
  13.58 and 13.28 ps, 7.93 and 7.85 ps; gain 10.34, 9.58 and 12.37 mV/ps a word; no overlaps.
  The same figures came from runs by hand at ss and ff before it.

Result: row phase_offset is met at tt (+3.1 ps) and missed at ss (+5.0 ps) and ff (+4.7 ps),
where it was +7.2 and +6.6 ps before the change. The change stays in the tree, because every
row of the bench is met or better than before at every corner.

What the runs show: the two samplers now decide within 1 ps of each other at every corner, so
the duty cycle item of the offset budget holds. What is left is common to both samplers, and
the zeros of the two word phases differ by up to 4 ps at ss and ff, so that the worse of them
alone would read +6.8 and +7.1 ps there. A delay from ``ckd`` to the detector's latch clocks
longer by about 1.5 ps at ss and ff, without moving tt by more than 1 ps, would bring every
corner inside 4 ps; it was not tried.

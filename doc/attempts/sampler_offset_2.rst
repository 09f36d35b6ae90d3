Sampler offset, attempt 2: a half-step segment in cal mode
==========================================================

Target: as in attempt 1.

Change
------

The trim search ends on the code whose threshold with cal set lies just below zero, so the
residual in normal mode lies between minus one local step and zero. A 1-fin segment on the
ref side, switched on through ``calb`` only while cal is set, lowers the cal-mode threshold by
about half a step (one fin of imbalance against two fins a code). The search then stops on
the code whose normal-mode threshold lies just below half a step, and the residual moves
towards the middle of the step. A 1-fin dummy on the in side, never on, keeps the loads on
``gin``, ``gref``, ``xn`` and ``xp`` equal. The four new devices follow the latch, so every
earlier device keeps its draw of each seed. The netlist is otherwise that of attempt 1.

A fixed segment that is always on would move the threshold in both modes alike and could not
centre the result, and a smaller step would not fit the spread. The untrimmed offsets reach
78 to 84 mV at 25 mV sigma, and 31 steps of about 5 mV give close to +-80 mV against the
architecture's +-70 mV.

The bench was changed with the circuit, without touching the residual's definition, the
seeds, the sigma or the trim search:

- The untrimmed offset is bisected from +-128 mV in 5 steps (8 mV) in place of +-96 mV in 4
  (12 mV), so the seed of attempt 1 beyond -84 mV at ss is measured.
- The residual is bisected from -20 to +12 mV in 8 steps in place of -28 to +4 mV, the same
  0.125 mV, because centred residuals can be positive.

Runs
----

``build/trim/run_bench.sh <corner> half half``, 2026-12-22, into ``build/trim/runs/half_tt``,
``half_ss`` and ``half_ff``. The ck-to-q delay was taken with the nominal sampler at code 16
and the input alternating 20 mV either side of the reference
(``build/trim/speed.py``, folders ``build/trim/speed/<variant>_<corner>``).

.. list-table:: Figures against the first run
   :header-rows: 1

   * - Figure
     - tt first
     - tt
     - ss first
     - ss
     - ff first
     - ff
   * - worst residual (mV)
     - 15.6
     - 9.7
     - 21.8
     - no figure
     - 16.5
     - 6.6
   * - residuals (mV)
     - -15.6 to 0
     - -9.7 to +1.4
     - -21.8 to 0
     - no figure
     - -16.5 to 0
     - -6.6 to +0.3
   * - seeds with a residual
     - 30
     - 30
     - 30
     - no figure
     - 30
     - 30
   * - untrimmed sigma (mV)
     - 24.7
     - 25.5
     - 26.4
     - no figure
     - 26.3
     - 25.1
   * - largest untrimmed (mV)
     - 66.0
     - 76.0
     - 78.0
     - no figure
     - 78.0
     - 84.0
   * - trim codes
     - 10 to 25
     - 7 to 29
     - 11 to 24
     - no figure
     - 9 to 24
     - 6 to 28
   * - CPU s
     - 264.6
     - 283.7
     - 247.9
     - not printed
     - 262.3
     - 270.5

.. list-table:: ck-to-q delay of the nominal sampler, rising and falling q (ps)
   :header-rows: 1

   * - Corner
     - First run
     - Attempt 2
   * - tt
     - 32.4, 38.4
     - 34.1, 41.7
   * - ss
     - 44.4, 52.0
     - 46.3, 56.4
   * - ff
     - 25.7, 31.3
     - 26.5, 32.9

What the runs show:

- At ff every residual is within 8 mV. At tt 26 of the 30 seeds lie within 3 mV, and the worst
  are seeds whose search ends below a carry that mismatch has widened: seed 18 at code 15
  (-9.7 mV) and seed 15 at code 11 (-6.8 mV). Seed 29, -11.3 mV at code 15 in attempt 1, now
  ends on code 16 at +0.3 mV.
- The residuals reach only +1.4 mV, where half a step would allow +2.5 mV, because the cal
  mode's threshold sits 1 to 2 mV above the normal mode's. The shift that balances the worst
  residual is therefore larger than half a step.
- The ss run failed on seed 7. Its residual search at 0 mV, 0.64 mV from its threshold, had q
  still falling half a period after ck rose. The deck had read a 1 and moved the input, while
  the bench, reading later, saw a 0. The first run's sampler had settled within 0.45 periods,
  so the slower regeneration comes from the heavier source nodes of attempt 1.
- The decision is 1 to 4 ps slower than in the first run at 20 mV on the input, partly
  because the two thresholds at code 16 differ by 5 mV.
- The input load grows by one gate fin on each of ``gin`` and ``gref`` (47 against 46 fins of
  pmos_lvt).

Not met: tt stays above 8 mV and ss gave no figure.

Sampler offset, attempt 3: a one-step segment in cal mode
=========================================================

Target: as in attempt 1.

Change
------

The cal-mode segment of attempt 2 and its dummy grow from 1 to 2 fins, with their source
loads scaled alike. With cal set the threshold then sits about one normal step lower than in
normal mode, less the 1 to 2 mV by which cal mode reads high. The search stops on the code
whose normal-mode threshold lies just below that shift, so a normal step leaves a residual
between about -1 and +4 mV. A carry that mismatch has widened to s leaves at worst s minus the
shift below zero, so the shift of one step is the largest that keeps a normal step's
residual clear of 8 mV and the one that best covers the widened carries seen in attempt 2.

The bench now reads each decision later, because the slower regeneration of attempt 2 made the
deck and the bench disagree at ss. The deck reads q and moves the inputs 0.7 periods after
each clock source edge in place of 0.6, the bench reads q 0.65 periods after ck rises in place
of 0.55, and the run ends 0.9 periods after the last edge in place of 0.75. The inputs still
have 0.3 periods, ten of their time constants, to settle before the next edge.

Runs
----

``build/trim/run_bench.sh <corner> step step``, 2026-12-22, into ``build/trim/runs/step_tt``,
``step_ss`` and ``step_ff``, and nominal thresholds at tt in ``build/trim/step/step_tt``.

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
     - 9.3
     - 21.8
     - 9.3
     - 16.5
     - 5.5
   * - residuals (mV)
     - -15.6 to 0
     - -9.3 to +4.7
     - -21.8 to 0
     - -9.3 to +3.7
     - -16.5 to 0
     - -5.5 to +2.9
   * - seeds within 4 mV
     -
     - 27
     -
     - 29
     -
     - 29
   * - seeds with a residual
     - 30
     - 30
     - 30
     - 30
     - 30
     - 30
   * - untrimmed sigma (mV)
     - 24.7
     - 26.6
     - 26.4
     - 31.3
     - 26.3
     - 25.1
   * - largest untrimmed (mV)
     - 66.0
     - 84.0
     - 78.0
     - 108.0
     - 78.0
     - 84.0
   * - trim codes
     - 10 to 25
     - 8 to 29
     - 11 to 24
     - 7 to 30
     - 9 to 24
     - 6 to 29
   * - CPU s
     - 264.6
     - 347.3
     - 247.9
     - 324.1
     - 262.3
     - 325.2

What the runs show:

- At ss and tt one seed alone exceeds 8 mV: seed 18, which ends on code 15 at -9.3 mV at both
  corners. Its carry from 15 to 16 is at least 14 mV wide, about three normal steps, because
  the 16-fin segment's own shift enters only that step and the bench gives a 16-fin device
  the same sigma as a 1-fin one. At ff the same seed ends at -5.5 mV.
- The nominal steps are smooth but not equal across the range: 9.0 mV from code 7 to 8,
  5.1 mV from 15 to 16 and 4.0 mV from 23 to 24 at tt. The offset follows the ratio of the
  two sides' widths, so the step grows where the in side is narrow.
- The untrimmed spread grew with the trim segments' weight. Seed 23 sits at -108 mV at ss and
  still trims to code 30, with +1.4 mV left.
- The CPU time of every corner is over the 300 s budget. The decks of this attempt took 2954
  time points and about 10,250 iterations each at tt, against 2941 and 10,200 in attempt 2,
  which took 283.7 s, so most of the rise from 284 to 347 s is the machine's load, not the
  circuit. The later read adds 0.15 periods to the run.
- The input load is two gate fins more than the first run on each of ``gin`` and ``gref``
  (48 against 46 fins of pmos_lvt).

Not met: seed 18 leaves 9.3 mV at tt and ss, and the CPU budget was exceeded at every corner.

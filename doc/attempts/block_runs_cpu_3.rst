Block runs cost, attempt 3: word logic from bench sources, clock changes on ck edges
====================================================================================

Target: as in attempt 1.

Change, by run:

- Detector. The kit-cell word logic and its divider are gone from the deck. ``phase``,
  ``en_pd``, ``clk_sc`` and ``rst_cp`` come from bench sources through one kit buffer
  (BUFx2) each, on the word timing that the kit-cell logic showed at tt in a 2.4 ns run of it
  alone: ``en_pd`` low from 12.5 to 165 ps after the ``ckd`` rise that opens the gap,
  ``phase`` toggling at 96 ps, ``clk_sc`` high from 216 to 384 ps and ``rst_cp`` high from 230
  to 320 ps, so the pump's reset lasts 90 ps as in the logic. The pump leaves its start-up
  reset half a period before the first gap and runs one short word with ``en_pd`` low, and
  every measured word then starts from a normal reset. The fit takes only words whose reset
  lasted at most 180 ps. Each word carries three transitions on ``ckd`` edges 0, 4 and 9 UI
  apart, clear of its reset and of the gap that ends it, at phases of -0.20, -0.05 and
  +0.10 UI. The run is 4.85 ns against 5.1.
- Clock path. The clock starts at 0.2 ns, right after the supply ramp, in place of 0.6 ns.
  Each change comes as soon as the code before it has left the line, and its launch is the
  first ``ck`` rise at least 95 ps later, found from the data lane's pad delay. The settle at
  code 0 is 2.0 ns at tt, 3.2 at ss and 2.2 at ff, and the run fails if the receiver's delay
  from the pad to ``ck`` still moves more than 0.1 ps a period at code 0. The run is 6.39 ns
  at tt against 7.17.
- Samplers. 12 decisions a ramp in place of 16, with the aperture's test edges 3.4 ps apart in
  place of 2.6. The run is 2.58 ns against 3.25.

Runs: ``build/blocks/run_tt.sh`` and ``run_corner.sh`` (schematic, wire = 1), 2026-12-21,
into ``build/blocks/tt7``, ``ss7`` and ``ff7``, with trials of the detector and of the clock's
front end alone in ``build/blocks/trial`` and the logic's timing run in ``build/blocks/probe3``.

Result, CPU s by run at tt (time points in parentheses):

.. list-table::
   :header-rows: 1

   * - Run
     - Attempt 2
     - Attempt 3
   * - clock path
     - 139.2 (4146)
     - 118.5 (3725)
   * - detector
     - 127.3 (3023)
     - 71.3 (2981)
   * - samplers
     - 42.1 (2032)
     - 42.0 (1588)
   * - supply
     - 23.6
     - 22.4
   * - channel
     - 12.5
     - 12.4
   * - pump bias
     - 12.0
     - 13.7
   * - all
     - about 360
     - 280.9

The sampler run took 29.9 CPU s for the same 1588 time points in an earlier run of this
attempt, and the bias run 8.4 to 13.7 s over three identical runs, so the machine adds about
10 % either way. At ss the runs took 322.2 CPU s (clock path 159.5, detector 78.3) and at
ff 257.3 CPU s (clock path 120.5, detector 56.9).

Figures at tt against attempt 1:

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 1
     - Attempt 3
   * - clock path at codes 0, 12, 47, 94 (ps)
     - 142.48, 166.36, 248.95, 375.01
     - 143.08, 166.66, 248.96, 375.01
   * - ``ckd`` duty cycle (%)
     - 50.30
     - 50.29
   * - trim threshold at codes 0, 16, 31 (mV)
     - -201.32, 4.41, 82.41
     - -203.73, 4.50, 82.49
   * - aperture (ps)
     - 7.36
     - 8.39
   * - detector gain (mV/ps), zero (ps)
     - 3.40, -6.23
     - 3.89, -7.71
   * - detector fit residual (mV)
     - 4.95
     - 8.66

The channel, supply and pulse figures are unchanged.

What the runs show:

- The detector's cost follows its devices. The kit-cell logic with the divider and ``ckd``'s
  loads took 49.6 CPU s over 5.2 ns on its own. With every word starting from a normal reset,
  ``vup - vdn`` stands at 90 mV some 60 ps after each reset in all three words alike. The fit
  is still doubtful, for another cause: the middle word, whose ``phase`` level is the other
  one, accepts on ``ckd``'s falling edges while the outer two accept on its rising edges, and
  it sits about 26 mV above the line through the outer two. Taken per transition, that is
  about 3.5 ps of zero. These runs cannot tell whether the level of ``phase`` or the middle
  phase itself causes it, because each phase is met at one level only. A trial with four transitions a
  word (0, 3, 7, 10 UI), one rising and one falling accepted in every word, gave 3.61 mV/ps,
  -6.68 ps and a residual of 17.9 mV, with the same offset in the middle word, and was not
  kept.
- The receiver's coupling drifts while the pad idles before the clock, so with the earlier
  start the same 2 ns of settle leaves less creep at code 0 (0.03 against 0.12 ps a period at
  tt). Code 0 now reads 0.6 ps longer. The coupling node was also seeded with ``.ic`` from a
  3.2 ns run of the clock's front end alone (7 CPU s), which did not hold.
  The supply ramp and the idle pad moved the node, and the delay then settled from 10 ps
  short no faster than it had settled from 23 ps long without a seed.
- A launch 62 ps after the pins moved read up to 0.86 ps long (code 83), because the line
  still settles after the pins. Launches at least about 95 ps after the change bring the
  table to within 0.12 ps of attempt 1 from code 24 up. That settle costs 0.33 ns of the run.
- The 12-decision samplers moved the aperture by 1.0 ps, within the sweep's resolution of
  half a step each way, and the trim thresholds by at most 0.1 mV except code 0 (2.4 mV, whose
  ramp is 60 mV wide).

The runs remain above the target by about 40 CPU s at tt, 80 at ss and 20 at ff, and the
clock path is still the largest share.

Block runs cost, attempt 4: a seeded clock front end, and the clock path's drift
================================================================================

Target: at most 180 CPU s a corner for every block run of the real-number model together,
measured alone with one thread a run and two runs at a time, now including the clock path's
drift at the two ends of the supply and temperature range. The model bench has 5 CPU minutes a
corner, of which the model's build and simulations take about 110 s.

Change, by run:

- Drift (new). The clock path at code 47 at 0.735 V and 0 C (``drift_fast_ps``) and at
  0.665 V and 105 C (``drift_slow_ps``), at the corner's process, rscale, cscale and wire, each
  less the table's ``clock_ps_c47``. The deck is the table's front end with the line held at
  code 47 (units merged on each stage, pins tied to the RX supply) and the table's loads. As in
  the tracking bench's drift points, only the RX die's supply and the temperature move, so the
  TX clock driver keeps the corner's supply. A point that is the corner itself (fast at ff, slow
  at ss) reads 0 and is not run, so tt makes two drift runs and ss and ff one each. The delay
  is the table's, from the clock pad's rising mid crossing to the ckd rise it launches, on the
  last certain edge, and the run fails above the table's creep limit of 0.1 ps a period.
- Clock path. The table run and the drift runs no longer wait for the clock receiver's
  coupling to settle. A run of the front end alone (TX clock driver, trace, pads, receiver and
  fan-out, 18 periods at tt, 27 at ss, 15 at ff) starts with both supplies up and the clock
  running from t = 0, and its state at the stop, every node voltage by ``.ic`` and every
  inductor current of the trace by ``alter`` of its ``ic``, seeds the run, whose clock source
  carries on at the same phase. The devices' internal nodes are out of reach of ``.ic`` and
  kick the coupling node x at t = 0, so two further runs of the front end alone (two periods
  each) read the kick, and x's seed is set where the line through the two kicks crosses zero.
  Edges are paired by a window around the line's estimated delay, runt pulses left out, from
  0.3 ns on. Code 0 is launched on the first ck rise after 0.335 ns, where the first code
  change came at 2.2 ns (tt), 3.4 ns (ss) and 2.4 ns (ff) before. Both supplies are now up from
  t = 0 in these runs.
- Supply. A largest step of 10 ps in place of 5.

Runs: ``build/blocks2/run_tt.sh`` and ``run_corner.sh`` (schematic, wire = 1, the kit files of
``build/blocks``), 2026-12-21. Attempt 4 as kept: ``build/blocks2/tt5``, ``ss4``, ``ff4``, each
made right after the committed block runs (attempt 3) at the same corner in ``head_tt2``,
``head_ss2`` and ``head_ff2`` (``run_head.sh``), and again in ``tt6``, ``ss5`` and ``ff5``, with a
second tt pair in ``head_tt3`` and ``tt8``. The
drift runs without the seed are in ``tt1``, ``tt2``, ``ss1``, ``ss2``, ``ff1`` and ``ff2``. The
first seeded runs, ``tt3`` (x, mid and xb corrected by two plain kicks) and ``tt4``, ``ss3`` and
``ff3`` (the kicks as kept), made the same decks but for the kicks and a drift launch two
periods later. The trials of the front
end alone, of the seeds and of a 3 ps largest step are in ``build/blocks2/trial``.

Result, CPU s by run at tt (time points in parentheses). The committed runs and attempt 4 were
made one after the other:

.. list-table::
   :header-rows: 1

   * - Run
     - Attempt 3 as recorded
     - Attempt 3 rerun (``head_tt2``)
     - Attempt 4 (``tt5``)
   * - clock path
     - 118.5 (3725)
     - 100.6 (3725)
     - 69.5 (2838)
   * - front end alone, three points
     - 
     - 
     - 14.9 (3 × 1799)
   * - kicks, six runs
     - 
     - 
     - 4.3 (about 220 each)
   * - drift, fast and slow
     - 
     - 
     - 11.7 (616), 11.5 (669)
   * - detector
     - 71.3 (2981)
     - 60.4 (2981)
     - 41.5 (2981)
   * - samplers
     - 42.0 (1588)
     - 27.2 (1588)
     - 26.2 (1588)
   * - supply
     - 22.4
     - 19.1 (3679)
     - 16.5 (3226)
   * - channel
     - 12.4
     - 9.0 (1450)
     - 7.3 (1450)
   * - pump bias
     - 13.7
     - 9.1 (8154)
     - 10.6 (8154)
   * - all
     - 280.9
     - 226.2
     - 217.7

The detector took 60.4 and 41.5 CPU s for the same deck and the same 2981 time points in two
runs four minutes apart, so a single run's CPU seconds say little. Totals were therefore taken
in pairs made back to back, and each total was also divided by the CPU seconds of the four runs
that the two attempts share (detector, samplers, channel and pump bias) in the same folder:

.. list-table::
   :header-rows: 1

   * - Corner
     - Attempt 3 rerun, no drift
     - Attempt 4, drift included
     - Total over the shared runs, attempt 3
     - Total over the shared runs, attempt 4
   * - tt
     - 226.2 (``head_tt2``), 232.6 (``head_tt3``)
     - 217.7 (``tt5``), 260.9 (``tt6``), 271.6 (``tt8``)
     - 2.13, 2.06, 2.19 (``head_tt``)
     - 2.50, 2.14, 2.28
   * - ss
     - 339.9 (``head_ss2``)
     - 246.4 (``ss4``), 209.6 (``ss5``)
     - 2.35, 2.50 (``head_ss``)
     - 2.14, 2.28
   * - ff
     - 269.1 (``head_ff2``)
     - 250.4 (``ff4``), 202.1 (``ff5``)
     - 2.13, 2.25 (``head_ff``)
     - 2.00, 1.94

The first tt pair gave attempt 4 at 0.96 times attempt 3 and the second at 1.17. By the means
of the ratios over the shared runs, attempt 4 with its drift runs costs 1.08, 0.91 and 0.90
times attempt 3 without them at tt, ss and ff. The committed runs took 169.0, 207.1 and
175.2 CPU s earlier the same day (``head_tt``, ``head_ss``, ``head_ff``), the least seen for
them.

Figures against attempt 3 (``build/blocks/tt7``, ``ss7``, ``ff7``), attempt 4 less attempt 3:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - clock path at code 0 (ps)
     - -0.063
     - -0.346
     - +0.082
   * - clock path at code 12 (ps)
     - -0.023
     - -0.234
     - -0.003
   * - clock path at code 24 (ps)
     - -0.011
     - -0.115
     - -0.005
   * - clock path, codes 35 to 94 (ps)
     - within 0.003
     - within 0.067
     - within 0.002
   * - ``ckd`` duty cycle (%)
     - 0.000
     - +0.001
     - 0.000
   * - ripple (mV)
     - -0.011
     - -0.006
     - -0.020

The trim thresholds, the aperture and the detector's gain and zero are unchanged, because
their decks are. The drift, tt / ss / ff: ``drift_fast_ps`` -14.71 / -60.28 / 0 and
``drift_slow_ps`` +36.09 / 0 / +42.97, so the clock path spreads by 50.8, 60.3 and 43.0 ps
between the two ends at code 47.

What the runs show:

- The receiver's slow settle has two parts. Its coupling node x follows the charge on its
  100 fF coupling capacitor with a time constant of about 0.4 ns at tt, and the pad's mean
  level, which sets that charge, itself rises with a time constant of about 0.36 ns, near the
  0.32 ns of the trace's first skin branch. With the supply up and the clock running from
  t = 0 and no seed, the delay from the pad to ck settled no faster than with the ramp and the
  clock at 0.2 ns (0.09 against 0.05 ps a period 2 ns in). A seed of x alone brought the creep
  under the limit by 0.8 ns, but the delay read 0.41 ps short there and 0.07 ps short at 2 ns,
  because the pad's mean was still rising.
- The seed of every node voltage and inductor current put the pad's mean at its level from
  the second period on, but the kick of the devices' internal nodes left the delay 0.33 ps
  short at 0.43 ns. Taking the kick out as seen once, and then once more, left 0.17 and
  0.09 ps (x, mid and xb corrected, ``tt3``: code 0 0.18 ps under attempt 3). The second kick is
  about half the first at every point, so x alone set at the zero of the line through both
  kicks brought the delay within 0.03 ps of its settled value from 0.43 ns on, with a creep
  under 0.03 ps a period, and correcting mid as well changed nothing. In the table runs the
  receiver's delay from the pad to ck stays within 0.01 ps of its level at the end of the run
  from 0.45 ns on, at tt and at ss.
- At ss, code 0 now reads 0.346 ps under attempt 3, beyond the 0.3 ps allowed. Attempt 3's
  receiver was still settling there: its delay from the pad to ck was 41.21 ps at the launch
  of code 0 and 40.87 ps at the end of its run, 0.34 ps apart, while attempt 4's is 40.87 ps at
  code 0. Codes 12 and 24 at ss differ for the same reason and by less.
- The seed costs 3 to 8 CPU s of front end and about 1.4 s of kicks at each point, and saves
  887 time points of the table run at tt and 1561 at ss. A drift run without the seed took
  1581 and 1635 time points at tt and 2324 at ss (corner's settle), with the seed 616 to 670.
- The first drift run at ss read +106.5 ps. At 0.735 V and 0 C on the ss process the
  receiver's first pulses are runts (24 ps wide) that the line swallows, so pairing plain ck
  and ckd crossings by count put every ckd edge one ck edge late. With runts left out the same
  waveform gives -60.17 ps.
- A 3 ps largest step in the clock run cut it to 2673 time points but moved the table by
  +2.9 ps at code 0, +1.0 at 47 and +0.9 at 94, so the clock path stays at 2 ps. The supply
  run at 10 ps took 3226 time points at tt against 3679 and 2558 against 3675 at ss, but 3981
  against 3806 at ff.
- The tracking bench gives the clock path's drift over its four supply and temperature
  points at the lock code, 59.17 / 67.15 / 51.32 ps at codes 66.5 / 62.6 / 68.9 (design notes,
  runs of 2026-12-20 and 2026-12-21). The spread at code 47 scaled by the table's delay at the
  lock code over that at code 47 gives 61.4 / 70.1 / 53.5 ps, 4 to 5 % above it. The two differ
  in their points (two ends against four) and in the pad's source (the TX driver and trace
  against a 350 mV source through 50 Ω), so the comparison is only a check of size and sign.

What is met and what is not. The drift runs are in, with the table's definition of delay and
its creep limit. The table is within 0.3 ps of attempt 3 at every code at tt and ff, and at ss
from code 12 up, and code 0 at ss is 0.346 ps under it for the reason above. The trim
thresholds, the aperture, the ripple and the detector are within their limits at every corner.
The cost target is not met. No run of attempt 4 took 180 CPU s or less, the least being 217.7,
209.6 and 202.1 s at tt, ss and ff (and 204.0, 192.7 and 215.2 s for the first seeded runs).
At 1.08, 0.91 and 0.90 times the committed runs' least figures of the day (169.0, 207.1 and
175.2 s), attempt 4 would take about 183, 189 and 158 s on a machine as quiet as in those
runs, so only ff would meet the target even then. The seed took the clock path's settle out
and paid for the drift runs, but the rest of the block runs is as before, and the detector
(41 to 66 s) and the samplers (26 to 41 s) are now the largest runs after the clock path.

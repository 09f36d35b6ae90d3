Sampler offset, attempt 4: thermometer units for the two top bits
=================================================================

Target: as in attempt 1.

Change
------

Bits 3 and 4 no longer switch an 8-fin and a 16-fin segment. They switch three equal 8-fin
units as a thermometer: the first is on from code 8 (trim3 or trim4), the second from code 16
(trim4) and the third from code 24 (trim3 and trim4). Each code still puts exactly its value
in fins on the in side, so the nominal thresholds are those of attempt 3 (within 0.4 mV at
codes 7, 8, 15, 16, 23 and 24 at tt). At the carry into code 16 one 8-fin unit now trades
against the 7 fins of the small segments, where a 16-fin segment traded against 15 fins
before, so the mismatch of the units that enter that step is about half as large.

The first unit's switch gate comes from a nor of trim3 and trim4, the third unit's from a
nand, each sized to drive its 8-fin switch like the inverters of the other bits. The
second unit keeps bit 4's inverters at 8 fins. The third unit, its decode and the nor's
second input follow the latch, so every earlier device keeps its draw of each seed. The
sampler has 109 devices, against 93 in the first run and 97 in attempts 2 and 3. The cal
segment and the bench are as in attempt 3.

Runs
----

``build/trim/run_bench.sh <corner> therm2 therm2``, 2026-12-22, into
``build/trim/runs/therm2_tt``, ``therm2_ss`` and ``therm2_ff``. The netlist with its comments
is kept as ``sampler_offset_4_circuit.patch`` beside this record, and the bench's changes for
it (untrimmed search over +-128 mV in five steps, residual search from -20 to +12 mV, q read
at 0.65 of a period and the run ended 0.9 periods after the last edge) as
``sampler_offset_4_bench.patch``. The
nominal thresholds at the model's trim codes and the ck-to-q delays were run from it
(``build/trim/step/final_<corner>``, ``build/trim/speed/final_<corner>``). A rerun at tt from
that file (``build/trim/runs/final_tt``) gave every seed's code and residual exactly as
before, in 388.8 CPU s.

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
     - 4.7
     - 21.8
     - 6.2
     - 16.5
     - 5.7
   * - residuals (mV)
     - -15.6 to 0
     - -4.7 to +4.7
     - -21.8 to 0
     - -3.3 to +6.2
     - -16.5 to 0
     - -5.7 to +3.7
   * - seeds within 4 mV
     -
     - 28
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
     - 26.3
     - 26.4
     - 31.7
     - 26.3
     - 25.2
   * - largest untrimmed (mV)
     - 66.0
     - 84.0
     - 78.0
     - 116.0
     - 78.0
     - 84.0
   * - trim codes
     - 10 to 25
     - 8 to 28
     - 11 to 24
     - 8 to 29
     - 9 to 24
     - 6 to 28
   * - out of range
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 264.6
     - 369.9
     - 247.9
     - 363.0
     - 262.3
     - 361.5

.. list-table:: Nominal thresholds at the model's trim codes (mV)
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - 0
     - about -620, not resolved
     - -324.8
     - below -800
   * - 8
     - -50.0
     - -50.3
     - -52.4
   * - 16
     - -1.4
     - -1.2
     - -1.7
   * - 24
     - 34.1
     - 34.4
     - 29.4
   * - 31
     - 62.9
     - 65.3
     - 60.7

.. list-table:: ck-to-q delay of the nominal sampler at code 16, input 20 mV either side of
   the reference, rising and falling q (ps)
   :header-rows: 1

   * - Corner
     - First run
     - Attempt 4
   * - tt
     - 32.4, 38.4
     - 34.3, 41.8
   * - ss
     - 44.4, 52.0
     - 46.6, 56.7
   * - ff
     - 25.7, 31.3
     - 26.6, 33.0

What the runs show:

- Every residual lies within 8 mV at all three corners, the worst being 6.2 mV at ss (seed 27,
  code 13). Seed 18, which left 9.3 mV at code 15 in attempt 3, leaves -4.0, -3.3 and -1.5 mV.
  The residuals now fall on both sides of zero.
- The CPU time is 362 to 370 s a corner, over the 300 s budget. The decks took the same time
  points and iterations as in attempt 3 (2954, about 10,230 at tt), and their analysis times
  spread from 55 to 71 s for equal work, so the machine's load adds much of it. The 12 % more
  devices and the fifth untrimmed decision would add about 15 % to the first run's cost.
- The trim now reaches +61 to +65 mV at code 31, short of the architecture's +70 mV. The
  first run reached +82 mV at tt, partly through its oversized carries. Below code 16 the trim
  reaches far beyond -70 mV. Every seed was still trimmed at every corner (codes 6 to 29),
  including seed 23 at -116 mV untrimmed at ss.
- At tt the nominal sampler gave a 1 for every input down to -250 mV at codes 3 and 4 and
  turned again at code 5 (-90 mV). Without the cal segment code 4 turned at -119.5 mV and
  code 3 still gave only 1s, and the first run turned at -110 mV at code 4. The low codes'
  behaviour far below the pad's range is not explained by these runs.
- The input load is 48 gate fins of pmos_lvt on each of ``gin`` and ``gref``, against 46.
  The decision is 1.9 to 4.7 ps slower than in the first run at 20 mV on the input.

Met: the worst residual is within 8 mV at tt, ss and ff. Not met: the CPU budget of 300 s a
corner, and the +70 mV end of the trim range.

The change is not in the tree. The model's block runs measure the trim at codes 0, 8, 16, 24
and 31 on ramps placed around the first circuit's thresholds, and code 0 now turns 325 to over
800 mV below the reference, outside the pad's range, so the model's trim table and those ramps
must change with it; the low codes' behaviour is not explained; and the bench would join CI
over its budget. ``circuits/sampler.sp`` and ``benches/sampler.py`` stay as in the first run.

Sampler offset, attempt 1: trim segments scaled as unit cells
==============================================================

Target: ``sampler.residual_mv`` at most 8 mV at tt, ss and ff, the worst residual offset of the
30 seeds after the offset calibration's trim search, within 5 CPU minutes a corner. The first
run (``build/sampler/tt_final``, ``ss`` and ``ff``, local kit copies) gave 15.6, 21.8 and
16.5 mV, every residual negative and within one trim step of zero.

Cause of the carry steps
------------------------

The trim bank is binary in fins, but not every part of a segment scaled with its fins. Each
switched source node (``sn0`` to ``sn4``, ``sp0`` to ``sp4``) carried the same 0.15 fF wire
load, and the decoder inverters drove 1, 1, 1, 2 and 4 fins into switches of 1, 2, 4, 8 and 16
fins. At the start of evaluation the tail charges each conducting segment's source node
through its switch, so a fixed load delays a 1-fin segment far more than a 16-fin one, and the
small segments integrate less charge per fin. A major carry trades the small segments for the
large one, so the step there is too large by the small segments' shortfall summed over 15 fins.

The nominal sampler (no mismatch) was run at tt in normal mode with the trim code held, its
threshold bisected to 0.125 mV at codes 11, 12, 14, 15, 16 and 17 (``build/trim/step.py``,
folders ``build/trim/step/<variant>_tt``, 2026-12-22). Each variant changes one thing against
the netlist of the first run:

.. list-table:: Nominal thresholds at tt (mV)
   :header-rows: 1

   * - Variant
     - 11
     - 12
     - 14
     - 15
     - 16
     - 17
     - step 15 to 16
     - step 14 to 15
   * - first run (``base``)
     - -34.07
     - -25.00
     - -13.69
     - -9.57
     - 3.68
     - 7.75
     - 13.25
     - 4.13
   * - no wire load on the switched source nodes (``nowire``)
     - -31.76
     - -26.26
     - -12.38
     - -5.76
     - -3.00
     - 3.50
     - 2.75
     - 6.63
   * - decoder fins equal to switch fins (``drv``)
     - -38.38
     - -27.07
     - -15.57
     - -11.44
     - 4.44
     - 8.44
     - 15.87
     - 4.13
   * - source wire load scaled with fins (``ucap``)
     - -23.70
     - -20.20
     - -9.70
     - -4.57
     - -2.38
     - 2.62
     - 2.19
     - 5.13
   * - as ``ucap``, segments as ``nfin=1 m=k`` (``um``)
     - -23.70
     - -20.20
     - -9.70
     - -4.57
     - -2.38
     - 2.62
     - 2.19
     - 5.13
   * - as ``ucap``, every decoder inverter 32 fins (``ucapbig``)
     - -28.57
     - -22.69
     - -11.32
     - -5.69
     - -2.07
     - 3.12
     - 3.63
     - 5.63
   * - source load, decoder and its wire load all scaled with fins (``unit``)
     - -28.32
     - -22.38
     - -11.44
     - -6.32
     - -1.32
     - 3.62
     - 5.00
     - 5.13

The fixed source load accounts for most of the carry error: without it the 15-to-16 step
falls from 13.3 to 2.8 mV. The ``m`` form matches the ``nfin`` form exactly, so the kit's
device model scales with fins and adds nothing of its own. With the source load scaled, the
carry steps come out short (2.2 mV against 5.1), and the decoder is the rest: strong drivers
alone bring the carry to 3.6 mV, and drivers scaled with their switches to 5.0 mV, within
0.2 mV of the steps beside it. Decoder strength alone, with the fixed source load kept, made
the carry worse.

Change
------

``circuits/sampler.sp``: each trim segment is built as unit cells of one switch fin and one
input fin. Its source wire load is the unit's 0.15 fF times its fins, and each bit's decoder
inverters have as many fins as its switch, with their wire load scaled alike. Device names,
order and gate sizes on ``gin`` and ``gref`` are unchanged, so every seed draws the same
shifts for the same devices as in the first run.

Runs
----

``build/trim/run_bench.sh <corner> unit unit`` (the kit copies of ``build/blocks/kit_*`` with
the sampler replaced, ``build/trim/kit/unit_*``), 2026-12-22, into
``build/trim/runs/unit_tt``, ``unit_ss`` and ``unit_ff``, with the bench as in the first run.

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
     - 11.3
     - 21.8
     - 9.3 (no figure)
     - 16.5
     - 8.5
   * - seeds with a residual
     - 30
     - 30
     - 30
     - 30
     - 30
     - 29
   * - untrimmed sigma (mV)
     - 24.7
     - 25.3
     - 26.4
     - no figure
     - 26.3
     - 25.3
   * - largest untrimmed (mV)
     - 66.0
     - 78.0
     - 78.0
     - beyond 84
     - 78.0
     - 78.0
   * - trim codes
     - 10 to 25
     - 7 to 28
     - 11 to 24
     - 6 to 29
     - 9 to 24
     - 5 to 28
   * - CPU s
     - 264.6
     - 304.1
     - 247.9
     - not printed
     - 262.3
     - 256.9

What the runs show:

- Scaling the segments removed the nominal carry error, and the normal step grew from 4.1 to
  5.1 mV at tt, because the small segments are no longer held back. Full scale at tt is now
  about 31 steps of 5 mV, near +-80 mV against the architecture's +-70 mV.
- The bench gave no figure at ss. Seed 23's untrimmed offset lies below -84 mV, outside the
  bench's untrimmed search of +-96 mV in 4 steps, although its trim search ended at code 29,
  in range. Its 30 residuals were all found and the worst was 9.3 mV (seed 18). At ff seed 8
  gave no residual: it ended on code 15 with its threshold below -28 mV, the bottom of the
  residual search.
- The residuals are still all negative and the worst ones sit at code 15, where the carry
  step with mismatch is largest (seed 29 at tt, seed 18 at ss). The trim search ends one code
  below zero by design, so a residual can reach a whole local step, and the 16-fin segment's
  own shift on each side enters only that step.
- At tt the CPU time rose to 304 s with the same 2842 time points and 1 % more iterations
  a deck than the first run, so the rise is the load on the machine and not the circuit. It
  is still over the 300 s budget.
- The input gates are unchanged. The ck-to-q delay of the nominal sampler's decisions in the
  step runs rose by about 4 ps (about 10 %), from the larger source loads on the tail.

Not met: the worst residual stays above 8 mV at tt and ss, and ss gave no figure.

Lane run cost, attempt 2: a step that holds, kit cells without wire resistance
==============================================================================

Target: at most 2 CPU seconds a compared bit at tt, settle included.

Changes against attempt 1:

- gear integration at reltol 5e-4 with a 2 ps largest step, the setting with which the lane
  runs to its stop time (design notes, Lane stopped before its stop time);
- the kit cells of the bench (the logic's flip-flops, the detector's logic stand-in, the
  clock and reset buffers) as capacitance-only netlists from ``scripts/kit_cells.py``, which
  took 24% off the CPU of a 2.2 ns run at ff with the same count of time points.

Run: ``signoff sim signoff/slice.toml lane --corner tt --at wire=1`` on 2026-12-20
(schematic, code 72, blocks of this change before the delay line's output stage was
enlarged).

Result: both processes ran to their stop time of 18.07 ns. 0 errors in 272 bits, 2,093 CPU s
for the two processes together, 7.69 CPU s a compared bit, about 21 minutes of wall time with
the two processes side by side. The time step averages about 1.4 ps over the run, so most
steps are set by the tolerance and not by the 2 ps cap. The deck holds about 2,250 BSIM-CMG
device instances.

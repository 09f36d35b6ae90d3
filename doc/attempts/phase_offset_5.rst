Phase offset, attempt 5: a shorter DN lag, and a longer copy delay
==================================================================

Target: as in attempt 1.

Two variants of attempt 4's design, neither in the tree:

- A: both delay stages of DN's window and transition flag at 2 fins (from 1 and 2), which
  shortens DN's lag after UP, the cause of the overlaps at ss (design notes, Overlaps at ss).
- AB: A, and the receiver copy's third stage at 9 fins (from 3), which delays ``ckp`` by about
  5 ps at tt in a deck of the copy alone driven through kit inverters, to move the zero earlier.

Runs: ``benches/phase_detector.py`` through ``signoff sim`` at tt, ss and ff, wire = 1, on
2026-12-20 (schematic). Wire = 2 was not run.

Result:

- A: zero crossing from the samplers' pass-range centre +7.65 and +8.38 ps at tt, +3.78 and
  +4.98 ps at ss, +8.26 and -0.98 ps at ff; gain 11.26, 6.61 and 9.64 mV/ps a word; no
  overlapping UP and DN within a quarter UI of the zero at any corner. Worst offset +8.4 ps.
- AB: at ss +3.44 and +6.21 ps with the gain down to 2.99 mV/ps a word and one overlap; at ff
  -0.15 and -4.87 ps, gain 9.90. The tt run did not start: ngspice did not load the device
  models in that run folder, so it gives no circuit result. The cause was later found in the
  benches' run start, which rewrote the folder's ``.spiceinit`` while the run's other process
  was still reading it (design notes, Init file rewritten under a starting process), so the
  tt run of AB was lost to the bench, not to the circuit.

What the runs show: a shorter DN lag removes the overlaps and moves the offset by less than
1 ps, so A is the next change for row detector_overlaps once a whole sign-off run can carry it.
A longer copy delay moves the zero by several picoseconds but, at ss, cost more than half of
the gain; the offset is not a fixed lag that one delay can take out at every corner. The row
phase_offset stays unmet at +8.8 ps (attempt 4, the design in the tree).

Phase offset, attempt 4: pump reset, receiver threshold, latch clock and DN
==========================================================================

Target: as in attempt 1.

Change against attempt 3, with the thermometer delay line at code 47: the pump's reset lasts
about 40 ps longer (three buffers on ``hold``), so that it empties vup and vdn at ss; the data
receiver and its copy have a mirror of 5 and 6 fins (gain 1.2) and a 2:2 first inverter; the
detector's latches close a few ps after UP, and DN is sized as UP with its window and flag
delayed by two inverters; the bench walks the clock 1.5 UI over 12 words and fits every word
within a quarter UI of the zero (design notes, Detector path).

Runs: ``benches/phase_detector.py`` at tt, ss and ff, wire = 1 and wire = 2, on 2026-12-20
(schematic), through ``signoff sim``. Without the receiver change (the other changes in) the bench found
too few words near the zero at tt and a falling fit at ff, and measured +11.56 ps at ss.

Result: zero crossing from the samplers' pass-range centre at the two word-clock phases
+8.12 and +8.81 ps at tt, +4.68 and +5.52 ps at ss, +8.80 and -0.77 ps at ff; gain 11.21,
6.59 and 9.69 mV/ps a word; overlapping UP and DN within a quarter UI of the zero 0, 2 and 0.
With wire = 2: +1.12 and +3.61 ps at tt, +2.63 and +9.64 ps at ss, -2.17 and +7.04 ps at ff;
gain 13.71, 8.64 and 6.46 mV/ps a word; no overlaps. The row is judged at wire = 1, where the
worst offset, +8.8 ps at tt, is its best figure so far, against 4 ps (attempt 3's worst was
+14.5 ps); the stretch row at wire = 2 reads +9.6 ps at ss. The sign-off run of 2026-12-20
gave the same figures. This is the design in the tree.

What the run shows: the zero now lies after the samplers' centre at every corner, by 5 to 9 ps
at the worse phase, so most of what is left is a fixed lead of the samplers over the
detector's clock rather than scatter; the two word-clock phases still differ by up to 9.6 ps at
ff, with four to seven words in each fit. A copy delay longer by 5 to 8 ps, which moves the zero
earlier by as much, is the next design step.

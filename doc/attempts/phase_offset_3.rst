Phase offset, attempt 3: mirror gain of 2 in the data receiver and its copy
===========================================================================

Target: as in attempt 1.

Change against attempt 2: the data receiver's and the copy's mirror diode went from 4 to 2
fins (mirror gain 2), to speed the falling edge that left ss without a zero crossing.

Runs: ``benches/phase_detector.py`` at tt and ss, wire = 1, on 2026-12-20 (schematic). ff was
not rerun with this change.

Result: the zero crossing came back at ss (+11.62 and +14.50 ps at the two word-clock phases),
but the rise and fall asymmetry reversed (rise 49 ps, fall 26 ps at ss), and tt moved to +5.49
and -10.51 ps. Gain 7.69 mV/ps a word at tt and 6.27 at ss; no overlapping UP and DN within a
quarter UI of lock. This is the design in the tree, and its worst figure, +14.5 ps at ss, is
the row's best figure so far.

What the three runs show: each fit uses three to five words near the zero, and the
data-dependent jitter of the channel moves a word's zero by a few picoseconds, so the figure
itself scatters by several picoseconds (the two word-clock phases at tt differ by 16 ps). A
slower phase walk or more words is needed before the remaining offset can be split between the
receivers' rise and fall asymmetry, the copy's delay and the DN width; a mirror ratio near 1.4
(a 3-fin diode) is the next design step and was not tried.

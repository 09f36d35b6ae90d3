Phase offset, attempt 1: the first detector path against the samplers' pass range
===================================================================================

Target: the detector's zero crossing within 4 ps of the centre of the samplers' own pass range
(row phase_offset), at tt, ss and ff, before trim.

Design: the detector path as it was first landed, with the charge pump biased from the supply
through a diode and an 18 kohm resistor, and the receiver copy of the data receiver's size
feeding the detector's clock from ``ckd``.

Runs: ``benches/phase_detector.py`` at tt, wire = 1, on 2026-12-20 (schematic). The clock comes
from a 50 ohm source into pad, termination, the clock receiver with its 17-lane fan-out, the
delay line at code 64 and both samplers; PRBS7 comes through the coupled channel; the clock
walks 0.87 ps a period against the data over 11 words.

Result: the zero crossing sat about 15 ps late at tt (+14.7 and +9.5 ps at the two word-clock
phases, with an early version of the analysis). Timing in the same run showed why: the data
receiver took 25 ps (rising) and 35 ps (falling) from the pad crossing to its output while the
copy took 22 ps from ``ckd``; the samplers decided about 8 ps after ``ckd`` with nothing in the
detector to match it; DN lasted 74.6 ps instead of 83.3 ps; and UP opened 6 ps later after the
data than it closed after the copy's clock.

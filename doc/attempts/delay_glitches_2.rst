Hitless code steps, attempt 2: a wave of latches behind one clock edge
======================================================================

Target: as in attempt 1.

Design: a line of 16 slvt stages with switched-capacitor loads, the pins sampled by a flop on
the falling edge of tap 2 and the bank controls passed down a chain of latches, each open
behind the rising edge of ``ck`` at its own tap, so that every edge meets the old code or the
new one at every stage (about 31 latches, 560 devices).

Runs: static codes and the first sweeps of the code-stepping bench at tt, ss and ff, on
2026-12-20 (schematic).

Result: not usable. At the fine-to-coarse steps the edge after the change lost the fine load
near the input well before it met the coarse load near the output, so the pulse inside the line
shrank by the whole fine range, to 24.5 ps at tap 4 at tt, and ``ckd`` lost pulses. Spreading
the loads to avoid it needed about 45 latches. The wave also ran slower than the edge at low
codes (41 ps from capture to the fine lines, 17 ps a hop against 9 ps of line), and the coarse
steps reversed by 2.6 to 5.3 ps. The design was set aside before its glitch count was
measured.

Static delay-line bench cost, attempt 3: Newton tolerances, gaps and pulse width
================================================================================

Target: as in attempt 1.

Changes, each alone on the two-pulse bench:

- reltol 1e-3, vntol 1e-5 and abstol 1e-10 in place of the bench's tolerances;
- the gap from a pin change to the next clock edge cut from 100 to 10 ps;
- pulses of 50 ps in place of a half period.

Runs: the static bench's deck at tt on 2026-12-20 and 2026-12-21 (schematic, wire = 1).

Result: the looser tolerances took at most 4% fewer Newton iterations and moved no delay by
more than 0.01 ps. Gaps from 10 to 100 ps moved delays by at most 0.05 ps, so the bench keeps
tight gaps, but the rests are set by the line's delay and not by the gaps. A 50 ps pulse was
lost in the line at code 94 at tt and read -3.6 ps at code 47, so the pulses stay a half period
long.

What the runs show: no lever found here brings the bench near 4 CPU minutes a corner without
moving the table. The bench runs at 10 to 12 CPU minutes a corner (tt, ss, ff), and the item
stays open as ``delay_line_cpu`` with that figure.

Static delay-line bench cost, attempt 4: pins that move once the edge has passed their stage
============================================================================================

Target: as in attempt 1.

Change: a step from code k to k + 1 switches unit k + 1 alone, on stage (k mod 24) + 1, so its
pin was moved as soon as the last edge of code k had passed that stage, in place of after that
edge had left the line. The pin crossed halfway 25 ps after the edge's last mid crossing at
either half of the stage's output (CLEAR and MARGIN as before), and ck stayed high while it
moved. The next code's first pulse followed the pin by 35 ps as before, and came at least a half
period after the last pulse. The time from the last rising ck crossing to each stage was read
from the pre-run at codes 0 and 94, which saved the line's stage nodes (``xdut.a0`` to
``xdut.b24``), and was shared among the units on each stage for the other codes, with 5% added.
The sweep checked at every pin change that each edge launched before it had crossed both halves
of the switched stage CLEAR before it, by counting the crossings there against the ck edges. The
sweep ran in three processes as in the bench.

Runs: ``signoff sim signoff/slice.toml delay_line`` with this change at tt, ss and ff on
2026-12-21 (schematic, wire = 1). Short decks of codes 0 to 2 at tt, with code 1's pin change
and pulses placed early or late, at the 2 ps and the 1 ps largest step. Codes 67 to 94 of both
ff sweeps (this change and the bench) run again side by side with ngspice's solver statistics.

Result: the simulated time of the three sweeps fell by 17 to 22%.

======  =====================  =====================  ================  ============
Corner  Sweeps, bench (ns)     Sweeps, change (ns)    CPU s, change     Table change
======  =====================  =====================  ================  ============
tt      17.42, 17.75, 18.21    14.41, 14.33, 14.32    655.0             -0.31 ps
ss      19.13, 19.98, 20.84    15.20, 15.55, 15.80    696.1             -0.22 ps
ff      16.52, 16.65, 16.96    14.01, 13.73, 13.61    695.5             -0.42 ps
======  =====================  =====================  ================  ============

The table change is the largest difference from the table of the last sign-off run, at codes
5, 6 and 5. The table read up to 0.08 ps long and up to 0.42 ps short, beyond 0.1 ps at 22, 13
and 31 codes (tt, ss, ff), with 0 reversals and largest steps of 2.86, 3.82 and 2.55 ps. The
bench itself took 633.6, 701.1 and 627.1 CPU s in runs of the same day. Run side by side, codes
67 to 94 at ff took 202.8 CPU s over 7,669 time points and 31,160 iterations with the change,
and 246.5 CPU s over 9,345 time points and 37,548 iterations without it. In the short decks
code 0 read these delays at ckd.

===================================  =============  =============
Code 1's pin change and pulses       2 ps step      1 ps step
===================================  =============  =============
both late (the bench)                110.550 ps     108.699 ps
pin early, pulses late               110.467 ps     108.699 ps
pin late, pulses early               110.534 ps     108.672 ps
both early (the change)              110.382 ps     108.672 ps
===================================  =============  =============

What the runs show: the delays move mostly through the solver. A pin source's corner while an
edge is in flight changes the time steps that the edge gets, and at the 2 ps step that moved
code 0 by 0.08 ps against none at 1 ps. The next pulse a half period behind moved it by 0.02 to
0.03 ps at either step. In the bench no source moves while the measured edge is in flight, and
a schedule that saves time by moving a pin or ck then can be expected to move the table by
tenths of a ps at the 2 ps step, as here. The saving is in time points alone, as the iterations
a point and the CPU an iteration stayed the same, so the change would take the bench from 10.5
to 11.7 CPU minutes a corner to about 8.5 to 9.1. The whole runs' CPU figures do not show it.
They were taken under different loads from other runs on the machine, and the CPU of one deck
changes with that load, while the two side-by-side runs shared theirs. The change was not
adopted, because the table moved by more than 0.1 ps at every corner, and the planted fault was
not run with it. No lever tried in attempts 1 to 4 brings the bench near 4 CPU minutes a corner.
The bench stays at 10 to 12 CPU minutes a corner, and the item stays open as ``delay_line_cpu``.

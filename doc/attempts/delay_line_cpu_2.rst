Static delay-line bench cost, attempt 2: a longer largest time step
===================================================================

Target: as in attempt 1.

Change: the largest time step of the static bench's deck raised from 2 ps to 4, 8 and 20 ps,
so that the solver can stride through the rests between codes, and lowered to 1 ps as a
reference.

Runs: the bench's deck at codes 0, 47 and 94 at tt, 2.89 ns each, and the whole sweep at
4 ps, on 2026-12-20 (schematic, wire = 1).

Result: at 8 and 20 ps the run stopped with a time step too small during the supply ramp
(at 0.07 and 0.03 ns). At 4 ps it ran, but the delays moved by +1.8 to +6.5 ps against the
2 ps step. At 1 ps they moved by -1.8 ps at code 0 and -0.6 ps at code 94 at twice the CPU.

What the runs show: the step is bound by the edges' accuracy, not by the rests, so 2 ps stays.
A largest step that changes with time would need a Verilog-A device that bounds the step
through OSDI; the rests are about 10% of the time points, so it could save at most that and it
was not tried. The 2 ps tables carry an offset of about 1 to 2 ps against 1 ps, alike at every
code, which the range and the steps do not see.

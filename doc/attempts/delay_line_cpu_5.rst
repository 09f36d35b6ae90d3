Static delay-line bench cost, attempt 5: units a range never moves merged, six ranges
=====================================================================================

Target: at most 4 CPU minutes a corner for the delay_line bench, which steps through every
code 0 to 94 with the clock held between codes (architecture, Benches and run cost).

Change: in a range of codes a to b, every unit up to a stays on and every unit above b stays
off, so each stage keeps one merged unit for each of these, with m on its lines and its pin
tied through the pin resistance over its count, and each moving unit alone
(``golane.held_line.merge_units``). The pre-run at codes 0 and 94 merges each stage's units into
one. The codes run in six ranges cut from the pre-run's timing for equal simulated time, each
range but the first with one warm-up code of the range before it. The kit cells' fingers
became one device line with m at the same time (exact).

Runs: ``signoff sim signoff/slice.toml delay_line`` at tt, ss and ff, and the old and new
bench back to back at tt, on 2026-12-21 (schematic, wire = 1); the sign-off run of commit
fbb37d6.

Result: back to back at tt the bench took 541 against 647 CPU s, with 7% more time points at
22% less CPU a point. A range keeps about 390 BSIM-CMG devices against 574 for the whole line,
because the line's 132 stage, taper and output devices, the loads' 66 and the 24 merged on and
24 merged off units stay in every range. The table lies within 0.010, 0.029 and 0.008 ps of the
sign-off run of commit b8c05d9 at tt, ss and ff, and the unit-40 fault still gives one reversal.
In the sign-off run of commit fbb37d6 the bench took 9.7, 10.4 and 9.6 CPU minutes a corner (9.2,
9.9 and 9.0 in the fault's reruns).

What the runs show: the CPU a time point follows the device count within about 1%, and the
merge leaves each range at two thirds of the whole line's devices, so the bench stays more
than twice its budget. The item stays open as ``delay_line_cpu``.

Static delay-line bench cost, attempt 1: one clock pulse a code
===============================================================

Target: at most 4 CPU minutes a corner for the delay_line bench, which steps through every
code 0 to 94 with the clock held between codes (architecture, Benches and run cost).

Change: each code gets one low pulse of ``ck``, a half period long, after the pins have
settled, and the run stops as soon as the last code's edges have left the line. The drive,
loads and solver are the running-clock bench's (trapezoidal at reltol 5e-4, 2 ps largest
step), in one ngspice process after a short pre-run at codes 0 and 94 that sizes each code's
slot.

Runs: ``signoff sim signoff/slice.toml delay_line`` at tt, ss and ff on 2026-12-20
(schematic, wire = 1).

Result: 610, 702 and 634 CPU s at tt, ss and ff. The table read short of the running clock's at
the high codes, by 1.6, 11.8 and 0.9 ps at code 94 (ss: 429.2 against 441.0 ps), and the steps
near the top at ss came out up to 0.7 ps small. The pulse's falling edge follows the rest
between codes, during which the capacitor nets on high stage nodes charge further through
their switches (most at 105 C), and the measured rising edge follows that slow edge closely
down the line.

What the runs show: the code delays alone add up to 20.9 ns at tt, and at the 2 ps largest
step each simulated nanosecond costs 12 to 16 CPU s (about 500 time points of 3.8 Newton
iterations over about 640 BSIM-CMG devices), so even one pulse a code has a floor near 380 CPU s
at tt. The bench keeps two pulses a code, a half period apart, which read within -0.18 to
+0.27 ps of the running clock's table at every code, at 657, 730 and 585 CPU s.

Hitless code steps, attempt 1: the first line under one code register
======================================================================

Target: no ``ckd`` or ``ckdb`` edge more than one step from its delay at the old or the new
code, and no runt pulse, over code steps up and down across every carry and coarse boundary on
a running clock (row delay_glitches, 0 at tt, ss and ff).

Design: the first line, with binary fine banks on its first four stages and three coarse
groups of 32 units on its last twelve, all bank lines driven straight from the pins.

Runs: ``benches/delay_line.py`` at tt, wire = 1, on 2026-12-20 (schematic): code steps up from 0
to 127 with each change 25 ps before a rising ``ck`` edge, then down from 127 to 0 with each
code held 1.3 periods, so that the changes fall at every phase of the clock.

Result: 47 glitches (45 edges off by more than a step, 2 runt pulses), the worst 37 ps beyond a
step, at the carries into the coarse groups. An edge in flight at the carry met the old fine
load behind it and the new coarse load ahead. Range 159.1 ps, largest step 2.18 ps, no
reversal; drift 83.4 ps at the lock code, headroom -91.0 ps.

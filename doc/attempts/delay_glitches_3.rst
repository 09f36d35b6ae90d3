Hitless code steps, attempt 3: every bank spread along the line, all lines switched together
=============================================================================================

Target: as in attempt 1.

Design: the line in the tree (``scripts/delay_line_netlist.py``). Every bank is spread over the
16 loaded stages, so that at any single step up every prefix of the line gains 0 to 2 units,
and all eight bank lines are driven from the pins through two gates each. An edge caught in
flight meets the old loads behind it and the new ones ahead.

Runs: ``benches/delay_line.py`` at tt and ss, wire = 1, on 2026-12-20 (schematic).

Result: no runt pulse and no lost edge. 171 edges at tt and 183 at ss lay more than a step from
both codes' delays. Most are at fine carries, about 0.5 ps beyond a local step that the
measured table puts at 0.6 to 0.7 ps (bank 1's device weighs more than half of bank 2's). The
worst, 4.9 ps at tt and 7.6 ps at ss beyond a step, are at the carries into the coarse groups
and into bank 16 on steps down. There the coarse line leaves 4 to 9 ps after the fine lines
join (the coarse decoder's stacked gate is slower than the fine lines' inverters), so for a few
picoseconds the stages an edge is crossing carry both. Widening the stacked devices moved the
coarse line by 2 to 3 ps but slowed its other edge by as much; the line in the tree has the
stacked devices at three times the entry size (from two), and the sign-off run of the same day
counted 168, 184 and 145 edges at tt, ss and ff with the worst 6.4, 9.9 and 5.6 ps beyond a
step, so the wider stack did not help. The static figures hold: range
218.8 and 276.6 ps, largest step 3.13 and 3.91 ps, no reversal, drift 52.1 and 58.6 ps, headroom
+31.2 and +76.1 ps.

Next: switch all eight lines on one strobe (flops clocked from the line's input) so that they
move within a picosecond of each other, and give bank 1 its own half-size device.

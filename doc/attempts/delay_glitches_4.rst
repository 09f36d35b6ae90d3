Hitless code steps, attempt 4: a thermometer of equal units, one pin each
==========================================================================

Target: as in attempt 1.

Design: the line in the tree (``scripts/delay_line_netlist.py``). Every code step moves one pin
and so switches exactly one unit, an slvt switch (3 fins) into an slvt gate capacitor (10 fins)
on both halves of one stage. An edge in flight when the pin moves meets part of that unit at
most, so it lands between the delays of the old and the new code, whatever the timing of the
pin. The code register's flops drive the pins directly. There is no decoder and no line whose
timing has to match another's. Consecutive units alternate between odd and even stages. ngspice
left a subcircuit of more than 100 nodes unconnected without a message, so the line takes 94
pins with the clocks and supplies, and the code runs from 0 to 94 with larger units than the
127 of the banked line.

Runs: ``benches/delay_line.py`` at tt, ss and ff, wire = 1, on 2026-12-20 (schematic), with
every pin behind 1 kohm and 20 ps source edges. A first version of 16 stages a half lost the
clock at ss with wire = 2 above code 70 (the pulse shrank to nothing along the line), so the
line has 24 stages a half and the figures below are of that line. The ss run counted one runt:
a pulse at 0.787 ns, launched before the line had settled from its start-up. Its waveforms were
analysed again after the count was mended to start at the first edge launched after the start
of the steps; the tt and ff runs needed no change.

Result: no edge beyond a step and no runt pulse at tt, ss and ff over every step up and down:
0 glitches. Range 231.5, 297.9 and 203.3 ps, largest step 2.95, 3.86 and 2.64 ps, no reversal,
drift at the lock code 59.2, 67.2 and 51.3 ps, headroom +29.8, +80.3 and +17.3 ps. At ss with
wire = 2 the range is 357.0 ps and the largest step 4.80 ps, with no reversal. The sign-off
run's figures are in the README.

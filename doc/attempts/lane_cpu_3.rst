Lane run cost, attempt 3: trapezoidal integration with the 2 ps step
====================================================================

Target: at most 2 CPU seconds a compared bit at tt, settle included.

Change against attempt 2: trapezoidal integration at reltol 5e-4 in place of gear, with the
same 2 ps largest step, the capacitance-only kit cells and the delay line's enlarged output
stage. On 2.2 ns of the ff deck it had taken 8% less CPU than gear with the same step.

Runs: the lane bench's own code (``benches/lane.py``) with this solver at tt (code 32), ss
(code 70), ff (code 89) and ss with wire = 2 (code 70), two processes each, all eight side by
side, on 2026-12-20 (schematic).

Result: every process ran to its stop time of 18.07 ns. At tt 0 errors in 256 bits, 1,273 CPU s
for the two processes, 4.97 CPU s a compared bit; at ss 4.83 and at ff 5.26. A first run of
this solver at tt, with the neighbours starting 4 UI earlier and the RX latency allowance cut
from 1.5 to 1.25 ns, took 13.7 minutes of wall time against about 15 for this run, both with
eight processes on eight cores; its CPU figure was lost, because the bench compared the last
time point with a stop time that the deck had rounded (since fixed). The shorter settle was
not kept in this change. The neighbours now switch 5.9 to 6.1 ns before the first compared bit
reaches the pad at tt, ss and ff, against the 5 ns that the bench needs, so about 0.9 ns a
process, 5% of the run, is still to be had there. The solver is the lane's setting from this
attempt on, and ``make fidelity`` compares it with gear at 2e-4 and a 1 ps step.

Where the rest goes: about 2,250 BSIM-CMG devices are evaluated at some 680 time points a
simulated nanosecond, and each process spends 7 ns of its 18 ns on the settle that the
neighbours' 5 ns and the RX latency need. Reaching 2 CPU s a bit would take about 2.5 times
fewer device evaluations, which no solver option measured here gives. It needs fewer devices
in the deck or fewer time points.

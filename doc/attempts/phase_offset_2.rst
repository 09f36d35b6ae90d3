Phase offset, attempt 2: a longer copy and a switched-capacitor pump bias
=========================================================================

Target: as in attempt 1.

Change against attempt 1: two inverter stages (1 and 3 fins) ahead of the receiver copy's
4-fin output, adding about 15 ps from ``ckd`` to the copy's clock, to match the samplers'
decision time and the data receiver's slower edge. The charge pump's bias comes from a 42 fF
capacitor of the pump's own kind switched once a word (I = C V f), so the gain tracks the
capacitors over corners, and the bench starts the pump from its settled bias (a pump-only
pre-run), because the bias settles in about 10 ns.

Runs: ``benches/phase_detector.py`` at tt, ss and ff, wire = 1, on 2026-12-20 (schematic).

Result: +3.65 and +5.24 ps at tt, +5.97 and +6.76 ps at ff at the two word-clock phases. At
ss there was no zero crossing at all: the net charge was positive at every phase, because the
data receiver fell in 55 to 66 ps and rose in 22 to 32 ps, so UP widths split by 30 ps between
rising and falling transitions. The gain held: 9.46 mV/ps a word at tt.

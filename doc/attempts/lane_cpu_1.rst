Lane run cost, attempt 1: fewer devices, two processes, trapezoidal integration
===============================================================================

Target: at most 2 CPU seconds a compared bit at tt, settle included.

Changes against the first lane deck (about 2,600 BSIM-CMG devices, gear at reltol 2e-4, one
process, about 9 CPU s a bit):

- the forwarded clock through the serializer's last 2:1 cell alone (``tx_final_mux``) with its
  inputs tied, in place of a whole second serializer (about 280 devices fewer);
- the 17 other lanes' delay-line inputs on the clock receiver as one set of device lines with
  ``m=17`` (128 devices fewer);
- the compared bits split over two ngspice processes of one thread each, 136 bits and its own
  settle in each;
- trapezoidal integration at reltol 5e-4 with a 4 ps largest step.

Run: ``signoff sim signoff/slice.toml lane --corner tt`` on 2026-12-20 (schematic, code 72).

Result: both processes ran at about 56 CPU s for each simulated nanosecond over the first
3.4 ns, which projects to about 7.9 CPU s a compared bit for the two processes of 18.1 ns
each. Neither process reached its stop time: the first stopped at 10.33 ns with a time step
too small at the TX die's supply, after singular-matrix warnings in the detector logic's
flip-flops. The same setting stopped at 0.46 ns at ff. The attempt gives no valid figure, and
its setting is not used (see the design notes, Lane stopped before its stop time).

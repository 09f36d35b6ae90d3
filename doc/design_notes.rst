Design notes
============

Each design failure met while building the slice is kept here: what was seen, the cause and the
fix. Figures are from schematic (transistor) simulation unless a note says otherwise.

Lane bench
----------

Operating point of the whole lane
   The first lane deck spent over four minutes in ngspice's gmin stepping without finding an
   operating point. The lane holds about 2,400 BSIM-CMG devices, latches and dividers among
   them. The run now skips the operating point (``uic``), ramps the RX supplies from zero over
   100 ps and holds every block in reset until the supplies are up.

Decoupling charged through the package
   With every node starting at zero, the TX die's 8 nF of decoupling and damping charged through
   0.3 nH for several nanoseconds, the package drew 2 A, and the step collapsed at 1.75 ns. The
   die's decoupling now starts charged (``.ic`` on the die nodes), as it is in a running link.

Breakpoints a rounding apart
   All stimulus edges were put on one UI grid so that their breakpoints coincide. Two of them,
   computed by different expressions, then landed 1e-24 s apart at the reset edge and ngspice's
   step collapsed. ``minbreak=0.1p`` merges them.

Neighbour lines
   The 16 neighbouring drivers first drove ideal 50 ohm lines, whose delayed copies of every
   edge added breakpoints and slowed the run. Each neighbour now drives a 50 ohm load behind its
   pad, which is what its driver sees for the length of a bit.

Singular matrix under KLU
   KLU runs the lane about three times faster than ngspice's default solver, but it stopped on a
   singular matrix where a node floats between two off devices (the delay line's stacked decoder
   gates, a kit flip-flop's internal nodes at start-up). Every node now has 1 Gohm to ground
   (``rshunt``), which adds 0.7 nA a node.

Lane stopped before its stop time
   With a 4 ps largest step the lane deck stopped with a time step too small at every corner
   and with every integration setting that was tried, long before its end: trapezoidal
   integration at reltol 5e-4 at 0.46 ns at ff and at 10.3 ns at tt, gear at 5e-4 at 1.3 to
   1.8 ns at tt and ff, gear and trapezoidal at 2e-4 at 1.5 to 1.6 ns at ff, gear at 1e-3 at
   0.8 ns (schematic, 2026-12-20). The last warnings were singular matrices at the internal
   source and drain nodes of devices in the detector logic's kit flip-flops, the deserializers
   or the samplers, and the node named was the TX clock's
   input, the TX die's supply or the reset input, each quiet at that instant. On the ff deck
   the stop came at exactly the same instant with KLU or ngspice's own solver, with gmin at
   1e-9 and with 100 Newton iterations a step, and runs still stopped within 2 ns without
   ``rshunt``, without the pads' clamps, without the delay line's loads and with an ideal TX
   supply, so no one part of the circuit was the cause. The stop moved only with the
   integration method, the tolerance and the largest step. On the ff run at trapezoidal 5e-4
   the step before the stop was a full 4 ps across a fast internal transition: 30 ps after
   reset an internal node of ``rx_divider`` moved by 0.41 V in that one step while the detector
   logic's reset gates switched, and Newton's method then found no solution at any shorter
   step. With a largest step of 2 ps the same decks ran through the instants that
   stopped them, with gear at 5e-4, trapezoidal at 5e-4 and (at 1 ps) trapezoidal at 1e-3.
   The lane now runs trapezoidal integration at reltol 5e-4 with a 2 ps largest step, which ran
   to the stop time at tt, ss, ff and ss with wire = 2 (eight processes of 18 ns), the bench
   makes one attempt and fails if the log holds any error or the data stops short of the stop
   time. Over the first 4 ns at tt the setting stays within 0.10 ps (``ckd``) and 0.08 ps (RX
   pad) of gear at 2e-4 with a 1 ps step, and within 0.27 mV on the pad's levels
   (``make fidelity``, 2026-12-20, schematic). Gear at 5e-4 with the same 2 ps step was 1.35 ps
   off on ``ckd``.

Kit cells' wire resistance
   The kit's cell netlists carry the layout's wire resistances, 0.03 to 20 ohm, with
   capacitances down to 0.01 fF, so each flip-flop adds about 400 nodes whose time constants
   lie far below a femtosecond. On 2.2 ns of the lane's ff deck (2026-12-20, schematic) they
   took 24% of the CPU (195 against 149 CPU s, gear at 5e-4 with a 2 ps step, same count of
   time points). The kit cells now come
   from ``scripts/kit_cells.py``, which shorts the resistors and keeps every capacitor on the
   merged nodes. Against the kit's own netlists the crossings of ``ckd``, ``ck1g5`` and the RX
   pad moved by at most 0.79 ps on that run, while the transistor netlists without the
   capacitors moved them by up to 10 ps.

Run cost
   The lane runs two ngspice processes a corner, each with its own settle of about 7 ns and
   128 to 136 compared bits. With trapezoidal integration at 5e-4, a 2 ps largest step and
   capacitance-only kit cells it costs 4.97 CPU s a compared bit at tt (1,273 CPU s for 256
   bits, 2026-12-20, schematic), against the target of 2. The three attempts are recorded in
   ``doc/attempts/`` and the item stays in ``signoff/pending`` as ``lane_cpu``.

Eye over half the compared bits
   The eye was folded over the 136 bits left after a 130-bit latency search, about half of the
   compared bits, so it met half of the crosstalk and supply patterns. An independent fold over
   all 265 bits of a tt run gave 204 mV where the bench printed 209 mV. The bench now finds the
   PRBS7 phase at the pad with a 16-bit fold over a whole period, places the first compared bit
   from the bit comparison's latency, and folds the eye over every compared bit of both
   processes (``golane.eye.fold``).

Codes with doubled wire loads
   At ss with every wire load doubled, the ss codes put the samplers 38 ps before eye centre and
   the lane made 36 errors in 256 bits, because the heavier clock path delays ``ckd`` by more
   than the data path (trapezoidal run of 2026-12-20, schematic; the point carries stretch rows
   only). The code procedure now runs for each wire-load factor, and ss with wire = 2 has a
   code of its own (``make codes CORNER=ss WIRE=2``).

Code procedure and signoff's exit code
   ``make codes`` stopped at every corner although its lane runs had finished with 0 errors,
   because ``signoff sim`` exits non-zero while any row of the bench is unmeasured, and the
   lane bench prints no model agreement yet. The procedure now judges a run by the figures that
   it reads from the run's log, and each corner runs in an output folder of its own so that the
   corners can run at once.

Latency convention
   ``golane.bits.compare`` takes ``received[k] = sent[k - latency]``, while the lane's received
   stream starts after the first sent bit, so no latency in the search matched and the tests of
   ``golane.lane`` failed. The lane passes the received stream in the first place.

First lane run
   The first full run at tt (code 72, blocks of commit e8a115e, 2026-12-19) compared 264 bits
   with 0 errors, an eye of 208 mV and 0.83 UI at the sampler input, 0.279 pJ/bit in data mode,
   0.022 pJ/bit on the detector path and 4.5 mV of ripple on the TX die. The even sampler decided
   28 ps before the eye centre, and every one of the 16 signs read 1. The run took well over an
   hour on a loaded machine. Its analysis first failed twice: the check on the TX launch timing
   counted ck1g5 edges during reset and asked for more margin than a flip-flop needs, and the eye
   was sampled on a copy of the waveform cut to the window, whose first point came after the
   first sampling time. Both are fixed, and ck1g5's first edge (547 ps after reset) now comes
   from this run.

RX data path
------------

Trim step
   The sampler's trim step came out at 5.5 to 5.7 mV (rx_path bench, tt, ss and ff) against the
   planned 4.5 mV, and the untrimmed threshold at code 10000 sits 4.6 to 6.8 mV above ref with no
   mismatch. Calibration removes the offset, and the range of about -87 to +82 mV still covers
   four sigma. The step's cause is not traced yet.

Deserializer clocks
   A first stage clocked from ``ck3`` or ``ck3b`` raced the data of either the even or the odd
   instance, because the odd instance's data moves half a ``ckd`` period later. The shift register
   now runs on its own sampler's clock, three inverters after it falls, and only the output
   register uses ``ck1g5``. The ``ck3`` and ``ck3b`` ports stay, unused, to keep the
   architecture's ports.

Calibration select overlap
   ``calb`` lags ``cal`` by one inverter, so for a few picoseconds at each change of ``cal`` the
   in-side gate sees both the pad and ref. This is open: a break-before-make select is needed to
   keep the pad off ref at every instant.

Operating point with several samplers
   ngspice found no operating point with several samplers in one netlist (gmin and source
   stepping both failed), so the block benches start from ``uic`` with ref set by ``.ic``.

TX path
-------

Forwarded clock duty cycle
   The clock lane's duty cycle at the far end depends on the balance of the last 2:1 cell (4
   against 2 fins) and of the driver's gate driver (60 against 46 fins), which also absorb the up
   to 1% duty error of the bench's clock inverters. The sizes were set on a clock-lane run and
   confirmed in the tx_path bench: 50.20, 50.02 and 50.42% at tt, ss and ff, so the margin at ff
   is 0.42%.

Driver impedance margin
   The output resistance is 48.9, 61.2 and 38.8 ohm at tt, ss and ff (tx_path bench), inside
   37.5 to 62.5 ohm by about 1.3 ohm at the extremes. Most of the spread is the +-20% of the
   series resistor. A larger share of slvt on-resistance would narrow it at the cost of fins.

Pad edges
   The pad edges are 14 to 16 ps at tt and ff (20 to 80%) against the 20 to 30 ps planned.
   Slower gate edges did not settle within one UI and spread the clock's duty cycle over
   corners, so the edges were left fast.

Pad wire load
   ``tx_driver`` and ``pad`` each put 0.15 fF on the pad net, so the net carries two wire loads.
   The effect is negligible against 150 fF and is left as it is.

RX clock path
-------------

Coarse steps of the delay line
   Coarse steps built as inserted inverter stages did not track the fine steps over process: the
   delay of a gate load changed by a factor of 1.2 to 1.3 from ff to ss, an inverter's by 1.8, so
   the code broke monotonicity at the coarse and fine boundaries. Every step now adds one unit of
   slvt gate load, the fine banks on the first stages and three thermometer groups of 32 units
   on the later ones, so the delay can only rise. Range 159.4, 187.3 and 148.1 ps and largest
   step 2.13, 2.29 and 2.23 ps at tt, ss and ff with no reversal (delay_line bench, schematic,
   2026-12-19). This departs from the architecture and waits for the design review.

Delay-line bench cost
   Measuring every code on a running clock takes 4.5 to 5 CPU minutes a run against the planned
   one, because the 216 devices run for 25 ns at a 1 ps step.

Operating point with the fine loads
   Load devices with source and drain joined made ngspice's default solver fail the operating
   point now and then, so every deck holding the delay line uses KLU.

Delay line output stage at ss
   In the first lane run at ss the detector's logic gave no decision at all. ``ckd`` peaked at
   0.58 to 0.60 V of 0.665 V with rising edges of about 50 ps, so the logic's kit flip-flops on
   ``ckd`` never captured the divider's state. The output stage had been sized for 4 fF, while
   the lane loads ``ckd`` with about 10 fF: the sampler's 28-fin clock inverter, the divider, the
   deserializer, the receiver copy's attenuator and the clock pins of the detector's logic. The
   delay_line and clock_path benches load each output with one INVx6 and did not show it. The
   output stage now has 12 and 14 fins behind a 4-fin stage. On 3.2 ns of the ss lane deck
   ``ckd`` then swings to 0.66 V and the word logic toggles. Range, largest step and reversals
   moved by less than 0.4 ps, and the duty cycle of ``ckd`` with the full fan-out is 49.67, 49.40
   and 49.88% at tt, ss and ff (delay_line and clock_path benches, 2026-12-20, schematic). The
   block benches still load ``ckd`` lighter than the lane does.

No forwarded clock
   With no clock on the pad the receiver's outputs sit at mid-rail and every lane's input stage
   draws crowbar current. Standby is not covered yet.

Detector path
-------------

Zero crossing at ss
   The detector_path bench (one run a corner with the clock phase drifting through the run,
   schematic, 2026-12-19) puts the zero crossing at +0.26, -5.2 and +3.2 ps from eye centre at
   tt, ss and ff, with a gain of 4.5, 1.8 and 6.5 mV/ps a word. At ss the pump current falls by
   about half, so the gain is below the 3 mV/ps that the budget relies on and one word's sign is
   wrong. A larger bias or a real current reference is the likely fix; the row phase_offset
   stays pending. The tt and ff runs used earlier versions of the logic stand-in.

Dump switch
   Driving the pump's dump switch from up and dn let the shared source node float between
   pulses, and dn took its charge, about 5 ps of offset. The dump switch now sits at a fixed gate
   level.

Two enables
   The receivers' en must be the static enable of the detector path; the per-word en would
   stop ``ckp`` every word. The path is enabled whenever the RX is out of reset, in training
   and in data mode. A held ``rst`` turns the pump bias off, so in reset the path draws
   leakage only (6 uW).

Cases of the second review
--------------------------

Delay drift after training
   Trained at 0.735 V and 0 C and then run at 0.665 V, the delay line's delay grows by 28 ps
   at code 0, 36 ps at code 64 and 44 ps at code 127 (delay_line bench at the ff process and
   0 C, run at both supplies on 2026-12-19, schematic), before the clock receiver's own share.
   The data reaches the samplers with no matching delay, so the clock moves by more than half of
   a 0.45 UI eye (18.75 ps) and the frozen code loses the lane. The fix needs the detector to run
   in data mode with glitch-free code steps, which changes the architecture and goes through
   the review first; until then the case stands in ``signoff/pending``.

Design notes
============

Each design failure met while building the slice is kept here: what was seen, the cause and the
fix. Figures are from schematic (transistor) simulation unless a note says otherwise.

Run start
---------

Init file rewritten under a starting process
   A command bench starts its ngspice processes a few milliseconds apart in one run folder,
   and every start rewrote the folder's ``.spiceinit`` in place (truncate, then write). A
   process that was still reading the file at that moment started without the ``osdi`` line,
   every kit device then failed with "Unknown model type bsimcmg_va", and the run was void.
   Two processes started in one folder on a loaded machine failed 3 times in 120 starts. The
   phase_detector bench at tt (process word0) was lost this way in one sign-off run, so row
   detector_gain had no figure there, and attempt 5's tt run of the phase offset was lost the
   same way. ``golane.spice.prepare_folder`` now writes the file once per folder before any
   process starts: an existing file with the right text is left untouched, and any other is
   replaced by a rename, so a starting process reads either the old file or the new one whole.
   Two tests in ``tests/test_spice.py`` fail on the old behaviour: a second start must leave
   the file's inode and time stamp alone, and a stale file must be replaced whole while a
   reader keeps the old text.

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

   Larger steps were tried again on the lane of commit 658fd17, because the lane is the
   longest run of CI (2026-12-21, schematic). At 3 ps the ff deck stopped with a time step too
   small at 4.02 ns (node ``vdd_die``). At 2.5 ps all six processes ran to their end with 0
   errors in 256 bits at tt, ss and ff, on 571 to 580 time points a nanosecond against 673,
   and ``make fidelity`` read 0.54 ps on ``ckd``, 0.22 ps and 0.13 mV at the RX pad against
   0.10, 0.08 ps and 0.27 mV at 2 ps, inside the aim of 1 ps and 2 mV. Eye height moved by
   0.2 mV at tt and the decisions from eye centre by 0.35 ps. The lane now runs at 2.5 ps,
   which took 10.49 against 11.76 CPU s a bit at tt on the same day. The decks of that tree
   are the ones that ran, and ngspice repeats a run exactly, so the sign-off's lane runs end;
   a change to the deck that stops a run goes back to 2 ps. The phase_detector bench stays at
   2 ps, because its receiver run stopped at 2.5 ps.

   With the delay code from the model (code 43 at ff in place of 51) the first ff process
   stopped at 7.83 ns with a time step too small at the TX supply's damping node, after
   singular-matrix warnings at an internal node of the serializer (sign-off run of commit
   f2ba099, 2026-12-21), while tt and ss ran to their end. The lane is back at a 2 ps largest
   step at every corner, and the same ff deck at 2 ps ran past that instant to 9.5 ns in a run
   of its own. In the sign-off run of commit 03f345b all six processes ran to their end.

   With the model's detector block run on ``word_timing`` the model gave code 44 at ff, and the
   second ff process stopped at 1.49 ns with a time step too small at the TX supply's middle
   node, after singular-matrix warnings at the internal drain node of a delay-line load device
   (sign-off run of commit b70e2f6, 2026-12-22). At reltol 4e-4 the same process stopped at
   4.16 ns, after singular-matrix warnings at a serializer device (sign-off run of commit
   9eb1614). Run on their own to the stop time, the ff deck's second process ran through at
   trapezoidal 5e-4 and 4e-4 with a 1.5 ps largest step (785 and 790 CPU s), at trapezoidal 3e-4
   with 2 ps (741 CPU s) and under gear at 4e-4 with 2 ps (774 CPU s), and its first process at
   4e-4 with 1.5 ps, five runs side by side on one machine. The lane now runs trapezoidal
   integration at reltol 3e-4 with a 2 ps largest step, the cheapest of them and the nearest to
   the reference solver, and all six processes of the sign-off run of commit 70a74d9 ran to
   their stop time.

Kit cells' wire resistance
   The kit's cell netlists carry the layout's wire resistances, 0.03 to 20 ohm, with
   capacitances down to 0.01 fF, so each flip-flop adds about 400 nodes whose time constants
   lie far below a femtosecond. On 2.2 ns of the lane's ff deck (2026-12-20, schematic) they
   took 24% of the CPU (195 against 149 CPU s, gear at 5e-4 with a 2 ps step, same count of
   time points). The kit cells now come
   from ``scripts/kit_cells.py``, which shorts the resistors and keeps every capacitor on the
   merged nodes. Against the kit's own netlists the crossings of ``ckd``, ``ck1g5`` and the RX
   pad moved by at most 0.79 ps on that run, while the transistor netlists without the
   capacitors moved them by up to 10 ps. Once the resistors are shorted, the fingers of a wide
   cell are identical devices on the same nodes (INVx8 has sixteen), and the script writes each
   such set as one device line with m. That is exact: the static delay_line bench's table at tt
   moved by at most 0.0019 ps, and delay_tracking's codes 48 to 63 by 0.0000 ps, while its
   run took 156 against 171 CPU s beside the old one (2026-12-21, schematic).

Run cost
   The lane runs two ngspice processes a corner, each with its own settle of about 7 ns and
   128 to 136 compared bits. With trapezoidal integration at 5e-4, a 2 ps largest step and
   capacitance-only kit cells it costs 4.97 CPU s a compared bit at tt (1,273 CPU s for 256
   bits, 2026-12-20, schematic), against the target of 2. The three attempts are recorded in
   ``doc/attempts/`` and the item stays in ``signoff/pending`` as ``lane_cpu``.

Held delay line
   The lane and phase_detector benches hold the delay line at one code, and 376 of its 508
   devices sit in the 94 units. Units of one stage whose pins rest at one level are identical
   branches on the same two nodes, so these benches now write a held copy of the line from the
   delay_line cell's netlist (``golane.held_line``), with each such group merged into one unit
   whose device and capacitor lines carry m and whose pin is tied through 100 ohm over the
   count. That leaves 192 unit devices at codes 47 and 65, and 96 at codes 0 and 94. Run alone
   with the static bench's clock inverters and loads for 2 ns at tt (2026-12-21, schematic), the
   held line's ``ckd`` and ``ckdb`` crossings lay within 0.0005, 0.016 and 0.071 ps of the full
   line's at codes 0, 47 and 94, at about half its CPU. The difference is the solver's rshunt,
   which puts 1 Gohm on every node, so a merged unit keeps the shunt of one unit only; with
   rshunt at 1e12 it fell to 0.00007 ps at code 94. The lane at tt then read exactly as in the
   sign-off run of commit e4428ed (0 errors in 256 bits, 206.28 mV, 0.8281 UI, 0.3267 pJ/bit,
   decisions -2.53 and -2.16 ps) at 9.75 CPU s a compared bit against 10.60 (2026-12-21, on a
   loaded machine).

Lane compare window
   The lane compared words at the RX flops from 1.5 ns after the neighbours' 5 ns of settle,
   and its first compared bit reached the pad 5.8 to 6.1 ns after the neighbours started.
   The words are now compared one word earlier, from 10 UI after the settle, which cuts
   0.67 ns from each of the six lane processes; the first compared bit then reaches the pad
   5.39 ns after the neighbours at tt (5.13 ns at ff, read from the waves of the sign-off run
   of commit b8c05d9), and the bench prints ``settle_ns`` and fails below 5 ns.

Eye plot script behind the bench
   ``scripts/plot_lane_eye.py`` stopped with a missing argument when the eye plots were
   redrawn from the sign-off run of commit fbb37d6, because the bench's stimuli had since taken
   the run's netlist to write the held delay line and the script had not run since. It now
   passes the run folder's ``cells.spice``, and the plots in ``doc/img/`` come from that run.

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
   The sampler's trim step is not the planned uniform 4.5 mV. In the model's block runs the
   threshold moves 18.4 to 22.1 mV a code between codes 0 and 8 and 5.3 to 6.6 mV a code between
   codes 16 and 24, and the trim spans -203.7 to +82.5 mV at tt, -219.8 to +93.5 mV at ss and
   -225.7 to +82.5 mV at ff (datasheet, RX data path). Calibration removes the offset, and the
   positive end still covers four sigma. The cause of the large low steps is not traced yet.

Deserializer clocks
   A first stage clocked from ``ck3`` or ``ck3b`` raced the data of either the even or the odd
   instance, because the odd instance's data moves half a ``ckd`` period later. The shift register
   now runs on its own sampler's clock, three inverters after it falls, and only the output
   register uses ``ck1g5``. The ``ck3`` and ``ck3b`` ports stay, unused, to keep the
   architecture's ports.

Calibration select overlap
   ``calb`` lagged ``cal`` by one inverter, so at a rising ``cal`` both input switches conducted
   for about 7 ps. The rx_path bench, with the pad on 25 ohm and ref on 1 kohm and 1 pF, measured
   1.6 to 2.0 fC crossing from pad to ref and a ref step of 1.8 to 2.1 mV at tt, ss and ff. The
   two switch gates now come from a cross-coupled NOR pair, each NOR watching the other switch's
   gate and followed by two inverters, so a switch turns on only once the other is off (about
   18 ps apart at tt at both edges). The charge is now 0.002 to 0.025 fC, the off switch's
   leakage, and the ref step of 0.3 to 0.7 mV left is the cal-side switch's own gate coupling.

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
   the code broke monotonicity at the coarse and fine boundaries. Every step adds the same kind
   of unit load instead, so the delay can only rise.

Code steps with an edge in flight
   The first line held the fine banks on its first stages and the coarse groups on its last,
   about 140 ps of line apart, under one code register. An edge in flight at a carry met the old
   fine load and the new coarse load: on a running clock at tt the delay_line bench counted 45
   edges off by more than a step and 2 runt pulses over every carry, the worst 37 ps off
   (schematic, 2026-12-20, committed line). A wave of latches, each clocked at its own tap,
   was tried first. It needed about 45 latches, the wave ran slower than the edge at low codes,
   and at the fine-to-coarse steps the edge after the change lost the fine load near the input
   well before it met the coarse load near the output, so pulses inside the line shrank to 24 ps
   and ``ckd`` lost pulses at tt. The line now spreads every bank along its 16 loaded stages
   (then written by a netlist script), so that at any step up every prefix of the line gains 0 to
   2 units. All bank lines switch together, straight from the pins, with no latch. An edge
   caught in flight meets the old loads behind it and the new ones ahead, which by itself would
   land it within a step of either code. Measured, the coarse line leaves 4 to 9 ps after the
   fine lines join at a carry, and 145 to 184 edges a corner still land beyond a step, the worst
   5.6 to 9.9 ps (doc/attempts/delay_glitches_3.rst). Widening the coarse decoder's stacked
   devices did not help. The line is now a thermometer of equal units with one pin each from
   the code register, so a step switches exactly one unit and no two lines have to move
   together. An edge in flight meets part of one unit at most. The delay_line bench counted no
   edge beyond a step and no runt at tt and ss (doc/attempts/delay_glitches_4.rst).

Subcircuit node limit
   The first thermometer line had 127 pins, 133 nodes in all. ngspice ran it without a message
   but left the subcircuit unconnected: every stage sat at 0 V while ``ck`` toggled. Cutting the
   pins found the limit at 100 nodes (94 units ran, 95 did not), with or without continuation
   lines. The line takes 94 units of 10 capacitor fins and 3 switch fins, codes 0 to 94, and a
   test holds its node count at 100.

Delay line written by hand
   The thermometer line was first a 962-line flat netlist written by a script, the one block
   without its reasons beside the devices. It is now written by hand as a unit subcircuit
   (both halves' switch and capacitor, with the wire loads of its pin and capacitor nets), a
   stage subcircuit (one inverter a half) and the line that places 24 stages and 94 units, and
   the script is gone. Flattened, the two netlists hold the same 100 ports in order and the same
   844 elements (508 transistors by model and fins, 336 wire-load capacitors on the same nets).
   The static code table of the delay_line bench at tt (2026-12-20, schematic) is the same
   within 0.0001 ps at every code, range 229.88 ps and largest step 2.983 ps for both, and the
   clock_path bench at tt gives the same figures. ``tests/test_delay_line_circuit.py`` holds the
   port count within the simulator's limit and checks the units' pins, stages and parity and
   the wire loads on the flattened file.

Pulses squeezed by a jump of many codes
   The delay_line bench's pre-run jumped from code 0 to the last code to bound the delays. The
   pulses in flight meet more new load behind their leading edge than ahead of it, so a pulse
   shrank by a good part of the range. At ss it came out at 48 ps and was taken out as a runt,
   which shifted the pairing of every later edge by one, and at ss with doubled wire loads the
   pulses vanished. The pre-run now climbs in quarters a period apart and pairs its edges by
   count with runts kept. A jump like this is no legal step, and the steps themselves move one
   unit.

Clock lost at the last code
   The thermometer line was first built on 16 stages of six units. At ss with every wire load
   doubled it stopped passing the clock above code 70: at code 94 the swing shrank along the
   line to 0.11 to 0.64 V at stage 12 and none was left at stage 16, because each stage's edge
   took most of a half period (static runs at codes 70 and 94, schematic). For a given range
   the slew of a stage falls only with the number of stages that share the load, so the line
   has 24 stages of at most four units. At ss with doubled wire loads it then gave 357.0 ps of
   range with a largest step of 4.80 ps and no reversal (delay_line bench, 2026-12-20).

Range for drift
   The first line's range of 148 ps at ff was short of one UI plus twice the clock path's drift,
   mostly because its 19 stages gave 167 ps at code 0, which drifts as much as the loads do:
   the whole path moved by 83 ps at the lock code at tt over the supply and temperature box
   (delay_line bench, committed line). Each unit is now an slvt switch into an slvt gate
   capacitor, which leaves only the switch's drain on the stage when off, so the range per
   picosecond of delay at code 0 rose from about 0.9 to about 2.5, and the switched capacitor
   drifts less than an inverter (15 to 18% over the box at ff, against 27% for a kit inverter
   chain).

Wire load per capacitor net
   In the banked line each capacitor net carried its own 0.15 fF wire load. With single-unit devices in the fine
   banks and four-unit devices in the coarse groups the fine side carried 15 more nets, and the
   coarse steps reversed by 2.1 to 2.3 ps at ff with wire = 2. Every device but bank 1's now
   holds two units, so at every carry as many nets leave as join.

Edges of one parity
   With bank 16 on odd stages only and the lower banks on even ones, ``ckd``'s duty cycle moved
   from 50.3 to 51.9% between codes 15 and 16 at ss, because a stage's rising and falling edges
   differ in drive. Making half of those devices p switches into p capacitors did not move it.
   The banks then sat on odd and even stages alike, and the duty cycle stayed within 50.2 to
   51.5% at every code measured at tt, ss and ff. In the thermometer line consecutive units
   alternate between odd and even stages for the same reason.

Carries into bank 16
   In the banked line, with the placement balanced over parity, the step 15 to 16 came out at -0.24 ps at ss and
   -0.07 ps at tt, because bank 1's device weighs nearly 1.5 units with its own net. Bank 1's
   capacitor went from 7 to 6 fins and the devices of bank 16 and of the coarse groups from 14
   to 15, which gives +0.64 to +0.67 ps at tt, ss and ff and keeps the coarse steps below 4 ps.

Capacitor devices and the operating point
   The capacitors are n devices with source, drain and bulk on ground, and the net between
   switch and gate floats while the switch is off. The operating point of the clock_path bench
   then failed with singular matrices at the capacitors' internal drain nodes. With rshunt at
   1 Gohm, as the lane already uses, it converges. p capacitors to the supply did not help and
   weighed less per fin.

Delay-line bench cost
   The first delay_line bench held each code long enough for a whole edge of its own (one to
   three periods), stepped down through every code at 1.3 periods a code, and ran the clock
   path at three codes and four points, about 116 ns of simulation; it took 1,285, 1,605 and
   1,511 CPU s at tt, ss and ff on a loaded machine, and it ran nine times in every CI run. It
   is now two benches. The static delay_line bench (range, largest step, reversals, and the
   fault's three reruns) steps through every code with the clock held between codes, and the
   delay_tracking bench steps the code on a running clock and runs the drift points. Its up
   steps now hold each code for half periods, just long enough for one certain edge of each
   clock direction, in place of two certain rising edges: the up steps' simulated time fell
   from 54.4 to 43.8 ns at tt and their CPU from 388 to 309 s, the steps checked in flight are
   the same (456 and 457 edges), and each code's table entry moved by -0.13 to +0.23 ps
   (2026-12-21, schematic). The static bench costs 10 to 12 CPU minutes a corner against its
   budget of 4, because the code delays alone add up to 20.9 ns at tt (doc/attempts/
   delay_line_cpu_1.rst to delay_line_cpu_5.rst, open item ``delay_line_cpu``).

   signoff runs the fault's three reruns of the static bench only after every other bench, on
   an otherwise idle machine, so the bench swept codes 0 to 35, 36 to 66 and 67 to 94 in three
   processes side by side (six ranges since, see Units a run never moves), each after a
   start-up of its own; the cut gives the three about equal simulated time. Its table lies within
   0.029 ps of the single process's at every code and corner (largest at the first code of a
   range at ss), and each corner took about 4 minutes of wall time in place of 10 to 14
   (2026-12-21, schematic). The unit-40 fault still gives one reversal at tt, ss and ff. Moving
   each pin as soon as the last edge had passed its stage cut the simulated time by 17 to 22%
   but moved the table by up to 0.42 ps, because a source's corner while an edge is in flight
   changes that edge's time steps at the 2 ps largest step, so it was not kept (attempt 4).

   Both benches read as the single bench did (schematic, wire = 1, tt / ss / ff). The running
   clock's figures before the split: range 231.5 / 297.9 / 203.3 ps, largest step 2.95 / 3.86 /
   2.64 ps, no reversal, glitches 0 / 0 / 0, drift 59.2 / 67.2 / 51.3 ps and headroom 29.8 /
   80.3 / 17.3 ps. The static delay_line bench after it: range 231.56 / 297.78 / 203.25 ps,
   largest step 2.943 / 3.849 / 2.560 ps, no reversal, every code within -0.18 to +0.27 ps of
   the running clock's table. The delay_tracking bench: glitches 0 / 0 / 0 over 1,546, 1,708
   and 1,472 edges, drift 59.17 / 67.15 / 51.32 ps at lock codes 66.5 / 62.6 / 68.9, headroom
   29.78 / 80.28 / 17.33 ps (runs of 2026-12-20 and 2026-12-21 on the generated line, which
   the hand-written one matches).

Units a run never moves
   The delay_line and delay_tracking benches now merge the units that a run never moves, as
   the held line does (``golane.held_line.merge_units``). In a run over codes a to b, every
   unit up to a stays on and every unit above b stays off, so each stage keeps one merged unit
   for each of these and each moving unit alone; the drift runs, whose pins move in two
   groups, keep two merged units a stage. A group's pin is driven through the pin resistance
   over its count from a source that stands for the sources of all its pins. The static
   bench's codes now run in six ranges and delay_tracking's sweeps in runs of at most 12 ns
   (up 0-26-47 and 47-64-80-94, down 94-47-0, at ss 94-63-31-0), so that CI packs them
   between the longer runs and the fault reruns end sooner. Run back to back at tt, the
   static bench took 541 against 647 CPU s and delay_tracking 1,096 against 1,362 CPU s
   (2026-12-21, schematic, machine shared with other runs). Three effects had to be met:

   * A range's first codes read long at ss (105 C), by up to 0.032 ps at code 53 and fading
     over about ten codes, because the capacitor nets of units held off start at 0 V and
     charge through their switches' leakage (``xdut.xu61.ca`` rose from 4 to 56 mV over
     2.4 ns with the clock held). Every range but the first now runs one code of the range
     before it and drops it, about 5% more time points.
   * Tracking runs that start in mid-sweep read codes 0.06 to 0.10 ps off, and range 231.37
     against 231.46 ps at tt, because rx_divider's cycle of four periods loads ``ckd`` and a
     run started mid-sweep met its steps in another divider phase. Each run's first step now
     keeps its clock direction, and its divider reset is released so that every step meets
     the divider in the phase it has in the whole sweep. Where the divider starts is read
     from ``ck3`` in the pre-run (code 0) and in a 1.2 ns run at code 47, because at code 47
     the divider's first count lay near a race: a ``ckd`` edge 8 ps after the reset's middle
     was not counted at ff, one 37 ps after it was at tt.
   * A code where two tracking runs meet read 0.086 ps off, because the run that stops there
     keeps a certain edge one period later than the sweep did. That code takes the next
     run's last certain edge before its first step.

   Against the sign-off run of commit b8c05d9, the static tables lie within 0.010, 0.029 and
   0.008 ps at tt, ss and ff (range 231.5697 / 297.7917 / 203.2568 ps, largest step 2.9447 /
   3.8469 / 2.5608 ps, no reversal), and the unit-40 fault still gives one reversal at tt.
   The tracking figures lie within 0.01 ps (headroom 29.78 / 80.27 / 17.33 ps, drift 59.18 /
   67.16 / 51.32 ps, glitches 0 over 1,570, 1,752 and 1,502 edges, every code within 0.035
   ps) (2026-12-21, schematic).

Sign-off run over 45 minutes
   The sign-off run of a clean clone of commit e4428ed took 52.9 minutes on eight cores
   (2026-12-21), against 45. Its spec stage took 2,516 s, set by the three lane corners (44 to
   48 CPU minutes each in two processes) and a phase_detector corner that started late, and
   signoff reran the unit-40 fault on the static delay_line bench only after every bench had
   finished, 648 s more at about 10 CPU minutes a corner. The lane and phase_detector benches
   now hold the delay line at its code (Held delay line), and the static bench's ranges, the
   phase_detector bench's points and delay_tracking's runs are processes of their own (Runs
   beside runs). The sign-off run of commit 5609658 then took 49.4 minutes: a spec stage of
   2,545 s and 400 s of fault reruns (2026-12-21). Every bench's deck took more CPU time there
   than alone, the lanes 46 to 49 CPU minutes a corner, and the last delay_tracking corner ran
   its four drift points in one process for the last three minutes on an otherwise idle
   machine; those points now run as four processes, and the delay_tracking bench then printed
   every figure of the sign-off run unchanged at tt, ss and ff (2026-12-21). The sign-off run of that tree (commit b8c05d9) took 46.4 minutes, a spec stage of
   2,373 s and the same 400 s of fault reruns, with every figure unchanged.

   With the units a run never moves merged, the kit cells' fingers as one device and the lane's
   words compared a word earlier, the sign-off run of commit 7377feb still took 46.5 minutes
   (2,788 s: spec stage 2,478 s, fault reruns 292 s): the delay benches took 19 to 25% less CPU (static
   bench 8.5 to 9.7 CPU minutes a corner, delay_tracking 15.8 to 18.1), but the lane took 46.8 to
   50.0 and the phase_detector bench 21.5 to 23.7 on that day's machine, and the last
   phase_detector corner ran its points one after another and its last alone (Runs beside
   runs). With the lane at a 2.5 ps step (Lane stopped before its stop time) and two
   phase_detector points kept going, the sign-off run of commit fbb37d6 took 41.9 minutes
   (2,511 s: spec stage 2,205 s, fault reruns 272 s, 2026-12-21), SIGNOFF OPEN with 427 tests
   passed and the unit-40 fault caught at tt, ss and ff. The static bench stays over its budget
   (``delay_line_cpu``) and the phase_detector bench over its own (``bench_cpu``).

Runs beside runs
   With the static bench in three processes and the phase_detector bench's points in three,
   a sign-off run of commit 9f8b702 kept 16 to 21 ngspice processes on the eight cores for its
   first half hour, and every deck took more CPU time than alone: the static bench 834 to
   914 CPU s a corner against 627 to 701, the phase_detector bench 1,338 to 1,451 against
   1,144 to 1,234 and delay_tracking 1,341 to 1,478 against 1,134 to 1,252 (2026-12-21), so
   the spec stage ran longer than before the split. BSIM-CMG evaluation shares the cores'
   caches, and a core time-sliced between two runs gets less done in each CPU second. The
   static bench, delay_tracking and the phase_detector bench's point runs now start a run
   beside their first one only while the kernel counts fewer runnable tasks than cores
   (``golane.spice.idle_cores``). The runs are the same decks either way, so no figure depends
   on it; the lane still starts both its processes at once, because it is the longest run.
   That run was stopped after 43 minutes with the lanes still running; the next, of commit
   5609658, kept 11 processes running and took 49.4 minutes in all. In the sign-off run of
   commit 7377feb the last phase_detector corner, which starts only when a static delay_line
   corner has ended, ran its three points one after another on the busy machine from minute
   15 and its last point alone from minute 38 to 41, so the spec stage ended there. The
   bench now keeps two points running whatever the load and starts the third beside them on
   an idle core.

Static table after a rest
   With one half-period pulse of ``ck`` a code, the static table read 1.6, 11.8 and 0.9 ps
   short of the running clock's at code 94 at tt, ss and ff (ss: 429.2 against 441.0 ps). The
   pulse's falling edge follows the rest between codes, during which the capacitor nets on
   high stage nodes charge further through their switches, most at 105 C, so that edge runs
   slower and the measured rising edge follows it closely down the line. A rising edge straight
   after the rest read 16 ps late at code 94 at tt. Each code now gets two pulses a half period
   apart and the second is measured, which reads within -0.18 to +0.27 ps of the running clock
   at every code. The same history moves a delay measured after a rest, which matters for any
   block run that holds the clock between codes.

First pulse lost with doubled wire loads
   At ss with every wire load doubled the static bench's pre-run failed to pair its edges at
   code 94, and from code 79 up the first pulse of a code vanished in the line, for the same
   slow first edge. The measured edges are now each output's last crossings in a code's slot,
   with a runt check on the measured pulse. Code 94 then reads 523.0 ps against 525.3 ps on the
   running clock (2026-12-21, schematic).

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
   schematic, 2026-12-19) put the zero crossing at +0.26, -5.2 and +3.2 ps from eye centre at
   tt, ss and ff, with a gain of 4.5, 1.8 and 6.5 mV/ps a word, because the pump's bias from the
   supply through 18 kohm lost half its current at ss. The pump is now biased from a 42 fF
   capacitor of the pump's own kind switched once a word (I = C V f), so the current follows the
   capacitors; the pump alone gives 0.84 and 1.18 of the tt current at ss and ff, against 0.63
   and 1.73 before, and the phase_detector bench measures 7.69, 6.27 and 10.42 mV/ps a word.

Phase detector bench with the new delay line
   In the sign-off run with the banked delay line the phase_detector bench measured tt, but at
   ss its clock walk found no zero crossing (the net charge never turned from negative to
   positive) and at ff ngspice stopped with a time step too small. With the thermometer line at
   code 47 the same detector failed at all three corners (phase_detector bench, 2026-12-20):
   the net a transition was positive over nearly the whole walk. Three causes were found, below;
   with all three mended the bench measures every corner at wire = 1, and the ff run went
   through with the trapezoidal solver at a 2 ps step.

Pump reset at ss
   The word logic resets the pump from the comparator's decision to the next rising edge of
   ``ck``, and at ss that left a pulse of 38 to 43 ps; ``rstd`` reached only 0.50 V of 0.665 V
   and vup and vdn kept most of the last word's charge (vup never fell below 0.45 V in later
   words), so every word's net carried the words before it. ``hold`` now passes three buffers
   instead of one (``circuits/word_timing.sp``), which lengthens the reset by about
   40 ps at ss. The bench's pump-only pre-run had its reset source inverted as well, holding
   the pump in reset for 14 UI of every 16; its source is now low for 2 UI a word, as the
   inverter behind it expects.

Data receiver threshold
   Through the channel, the data receiver's rising edges reached ``din_pd`` 35 to 44 ps after the
   pad crossed ref and its falling edges 14 to 32 ps after (tt, ss, ff), and the rising delay
   spread over 12 ps at ff with the pattern. The mirror gain of 2 sets the switching point where
   the ref side carries two thirds of the tail, above ref, so rising inputs switch late and
   falling ones early. A mirror of 5 and 6 fins (gain 1.2) and a 2:2 first inverter bring the
   two within 6 ps at all three corners (skew +0.8, -5.8 and +5.0 ps, rising spread 2 to 3 ps)
   in a deck of the receiver alone behind the channel, and the receiver copy takes the same
   mirror. At gain 1 ``out`` stayed high.

Latch clock and DN
   A transition just before UP's closing edge could be missed by the other set's retiming
   latch and wrap to a whole-UI UP pulse. Two inverters now hold the latches open a few ps after
   UP closes. DN was driven by a 1-fin gate into a 7-fin output so that it opened about 10 ps
   after UP closed; it is now sized as UP, and its window and transition flag pass two
   inverters each, so that UP and DN lose alike to the gates' unequal rise and fall delays.
   With these alone, at tt the net a transition turned from negative to positive about 8 to
   13 ps after the samplers' centre instead of staying positive (a fit made by hand to the
   words of that run; the bench's own fit found too few words near the zero).

Overlaps at ss
   With DN's window and flag behind two inverters, DN opened 12 to 32 ps (median 24 ps) after UP
   closed at ss and lasted 78.7 ps (phase_detector bench in the sign-off run, 2026-12-20). At
   0.235 UI from the zero UP lasts about 0.74 UI, and the next accepted transition, 2 UI after
   the last, opened its UP 1 to 3 ps before that DN ended: two overlaps within a quarter UI of
   the zero at ss. The first delay stages of DN's window and transition flag now have 2 fins
   (attempt 5's variant A), which shortens DN's lag after UP, and the bench counts no overlap
   at tt, ss or ff (2026-12-21, schematic).

Pass range as the reference
   The bench judged the zero against the centre of the samplers' pass range, found from 384
   single decisions while the clock walked; at ss it read 0.94 UI where the lane's eye is
   0.69 UI wide, and each zero was a fit of four to eight words, so the two word phases differed
   by up to 9.6 ps. The bench now holds the clock at three phases near the zero for one period
   of a 128-bit pattern each (PRBS7 with one zero added, so that a period is exactly eight
   words and every point meets the same transitions), takes the eye centre from ``pad_rx``
   against ``ref`` folded over every bit, and measures each sampler's aperture in short runs
   of the whole sampler. The middle point runs at the other word phase, which accepts the
   transitions that the first word phase leaves out. In the long run the samplers and
   deserializers are their input loads, because their decisions are no longer read there.

ckd loaded by the word logic
   The even sampler decided 4 to 7 ps after the odd one: ``ckdb`` rose 2.3 to 4.4 ps short of a
   UI after ``ckd``, and the even sampler's aperture was 1.4 to 3.0 ps longer. The word logic's
   eight clock pins sat on ``ckd`` and none on ``ckdb``, so at tt ``ckd`` rose in 12.6 ps (20
   to 80%) against 6.9 ps for ``ckdb``. The logic now takes its clock through one kit buffer,
   and the two samplers decide within 1 ps of each other (doc/attempts/phase_offset_6.rst).
   Behind the buffer the flops that retime ``ck3`` sampled it exactly as it changed and the
   logic made no decision, so ``ck3`` and ``ck1g5`` pass two buffers each before them.
   The same rule holds for the lane slice's clock tree: beyond the load that ``ckdb`` also
   carries, ``ckd`` may carry only the one buffer input of ``word_timing``'s clock.

Word boundary against the bytes
   With ``ck3`` and ``ck1g5`` both high marking a word's turn, each detector word began one
   ``ckd`` period before a deserializer byte, so a word held half of each of three bytes and
   ``rx_lane`` judged each sign against bits the detector had not weighed (detector path with
   ``rx_divider`` and both deserializers, tt, 2026-12-22, schematic). The turn is now the
   period with ``ck3`` low and ``ck1g5`` high, and every word is exactly two bytes at tt, ss and
   ff.

Detector window at ss and ff
   The detector accepted transitions into bits 0 to 13 of every word at tt, but at ss it lost
   bit 0 of some words and at ff bit 13 (word_timing bench, 2026-12-22, schematic). ``en``'s
   gap, which a latch on ``ckd`` places, moves against ``ckp``, the receiver copy's delayed
   ``ckd`` that clocks the detector's select latches: it falls 0.27 UI before the nearby
   ``ckp`` edge at tt, 0.04 UI after it at ss and 0.46 UI before it at ff. No fix is made yet,
   and ``rx_lane`` and the model still count a word's bits 0 to 13.

Aperture runs stopping
   The sampler's aperture runs stopped with a time step too small at the sampler's reset, under
   trapezoidal integration and under gear at a 2 ps step, with the clock pin behind 100 ohm or
   1 kohm. They now run gear with a 1 ps largest step and 10 ohm on the clock pin.

Point runs inside the clock receiver's start-up
   The long point run of the phase_detector bench became three runs side by side, one a point,
   to cut its wall time from about 17 to 7 minutes. The offset at ss then moved from +4.96 to
   +5.39 ps, and the lag of ``ckdb`` by 0.09 to 0.27 ps at every corner. The clock receiver's
   coupling capacitor charges over several nanoseconds (a receiver-only run at ss put ``ck`` 1 ps
   from its final phase at 2.1 ns and 0.1 ps at 4.1 ns), and each point run begins its words
   about 2.6 ns after its start, so all three points now met the start-up, where before only
   the first did. The bench now runs the receiver with its fan-out alone for 8 ns, and every
   run that holds the receiver starts its coupling node where the capacitor carries the charge
   it settles to, as the pump's bias already did. From the first edge ``ck`` then lies within
   0.2 ps of its final phase. With all three points settled the offset reads +3.15, +5.69 and
   +4.75 ps at tt, ss and ff (phase_detector bench, 2026-12-21, schematic): the sign-off run's
   +4.96 ps at ss had been measured with its first point inside the start-up.

Word phases at ss and ff
   The zeros of the two word phases differ by up to 4 ps at ss and ff (phase_detector bench,
   2026-12-21), against the 1.3 ps that the dead time at a word's end could cause. The two
   phases accept different transitions, so the difference holds pattern effects as well. The
   bench pools both.

Weak fill switch
   With a 2-fin rvt switch filling the bias capacitor, it reached only 80% of the bias voltage
   and the current followed the switch's resistance (1.6 times the tt current at ff). An 8-fin
   slvt switch fills it completely.

Bias settling
   The switched-capacitor bias settles with a time constant of about 3.5 ns, more than a block
   bench can wait, so the phase_detector bench starts the pump from the level a pump-only run
   finds. The lane bench still starts with the bias unsettled for its first 10 ns or so.

Offset against the samplers
   With the samplers on their real clock path the zero crossing sat about 15 ps late at tt. The
   data receiver took 25 ps rising and 35 ps falling from the pad while the copy took 22 ps from
   ``ckd``, the samplers decide about 8 ps after ``ckd`` with nothing in the detector to match
   it, and DN lasted 74.6 ps against 83.3. Two inverter stages ahead of the copy's output add
   about 15 ps. At ss the data receiver then fell in 55 to 66 ps and rose in 22 to 32 ps, and the
   detector had no zero crossing at all; a mirror gain of 2 in the data receiver and its copy
   brought it back but reversed the asymmetry. The offset stays outside 4 ps at every corner
   (doc/attempts/phase_offset_1.rst to phase_offset_3.rst).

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
   a 0.45 UI eye (18.75 ps) and the frozen code loses the lane. The detector now runs in data
   mode and the line's range covers one UI plus twice the clock path's drift (row
   delay_headroom); the tracking logic and the model case that trains at one end of the box and
   runs at the other are not built, so the case stands in ``signoff/pending``.

Logic and model
---------------

Word buffer started two entries behind the synchronised pointer
   In the first runs of the logic bench around the model, five of nine cases stopped on the
   ``rx_lane`` assertion "word buffer overrun" while the lanes measured one UI in codes. The
   4-entry buffer's reader started two entries behind the write pointer as synchronised into
   its clock, and that pointer itself lags the writer by two reader cycles, so the reader sat
   about four entries behind: the writer came round on the entry being read as soon as the code
   walk moved the lane clock against the word clock. ``word_fifo`` now takes the start distance
   as a parameter (``START_BEHIND``): the RX lanes read at the writer's full rate and start at
   0, two to three entries behind the writer, and the TX lanes keep 2, because their serializer
   clock never moves against the core clock. Every case then ran to its result. A test in
   ``tests/test_rtl_tx.py`` moves the word clock against the RX lane's writer by 1.2 ns either
   way: the RX setting holds, and the old start overflows.

Model outputs 20 ps after the lane clock
   With every case running, one lane in some seeds counted a few errors in the PRBS check after
   the marker, and some seeds lost one data word, while the model's own bytes on ``des_q`` were
   error-free over the same window (a PRBS7 check of ``des_q`` in a probe bench). With noise and
   jitter set to zero the same lanes counted hundreds of errors. The lane's input flops under
   Verilator took the byte that the model presented 20 ps after the rising edge of ``rx_ck1g5``
   at some edges, so one byte was lost and the next taken twice. The simulator's scheduling of
   this was not traced. The model now changes ``des_q``, ``sign`` and ``sign_valid`` 100 ps after
   the edge, well inside the 667 ps period, and all nine cases, eight more seeds of the good
   case and two cases without noise or jitter ran clean (Verilator, tt parameters of the block
   runs, 2026-12-21).

Drift from time zero in the tracking case
   The first case with transition-free data drifted the clock path by 10 ps a microsecond from
   time zero, so it had drifted 60 ps before data mode and 115 ps by the last word, more than
   the line's room on the short side of a lock near the middle (about 30 codes, 73 ps at tt),
   and thirteen lanes pinned. The drift over the whole supply and temperature box at the lock
   code is 59 ps at tt (delay_tracking bench), so the case now drifts from 6 us, as data mode
   starts, and reaches 57 ps by its last word. Tracking then follows it with no word error in
   4,096 words on every lane.

Trim threshold at code 0
   The block runs found the sampler's threshold at trim code 0 at -201 mV at tt, where the
   datasheet's sampler table (``benches/rx_path.sp``) gives -87.3 mV. The rx_path deck starts
   its code-0 ramp at -175 mV, already above that threshold, and its loop starts from a previous
   value of 0, so it reports the mean of 0 and -175 mV whenever the first decision is already a
   one, which gives the -87.3, -87.0 and -87.6 mV of all three corners. The trim therefore spans
   about -201 to +82 mV, and its positive end is the one that bounds the offset that calibration
   can take out. The deck now fails a ramp whose first decision is already a one, and its
   code-0 ramp runs from -260 mV (Crossed corners, RX data path deck's code-0 ramp).

Model at every corner
---------------------

Runt pulses in the first drift run
   The first drift run at ss paired each pad edge with the first ``ckd`` crossing after it and
   read +106.5 ps, where the clock path at 0.735 V and 0 C must be faster than at the corner.
   The receiver's first pulses there were runts that the line swallowed, so the count of edges
   slipped by one. The drift runs now pair edges with runt pulses left out (``delay_steps``'
   edge finder), and the same deck reads -60.3 ps.

Guard of 0 codes after a failed UI walk
   In the first model run at ss, one lane of a drift case read 0 codes a UI. Its forced walk
   agreed after 20 codes, was released, fell back to its own lock point, walked again and ran
   out of the lane's 2,048-cycle limit just as it reached the next lock point. The sequencer
   took the 0 as the UI, so the lane's 0.07 UI guard was 0 codes and any lock inside its pass
   range would have passed. A lane whose walk finds no UI now takes the guard of the widest UI
   that any lane measured, since every lane's line has the same units at the corner, and the
   register still reads 0 for it. The lane's limit grew from 2,048 to 3,072 cycles and the
   sequencer's from 1,280 to 1,920 word clocks, so that a false agreement and a second walk fit.
   One lane of the mismatch case at ss still reads 0: in the model its forced walk must go 22
   to 23 codes of a 25-code UI before the signs agree, also with its comparator's offset set
   to 0, because the model's detector pulls back towards the lock it left over most of a UI.
   The same pull makes the deskew loop lock below the middle code more often than above it
   (code 29 against 62 for the reference lane at tt). Its cause in the model's detector, or in
   the circuit it stands for, has not been traced.

A healthy lane lost after the margin check
   At ss the mismatch case (seed 44) failed the link. Lane 4 drew -13.9 ps from its receivers
   (2.5 sigma) and +16.2 mV at its sign comparator, locked at code 38 with its pass range from 35
   to 53, passed the guard of 2 codes, and then walked off its lock during the PRBS check, one
   step per 16 words, over a whole UI to the next lock point. Its lock sat 19 ps early of its eye
   centre, so the detector's retimed edges met the line's crossings 3 to 4 codes further early:
   there the accepted transitions read about half a UI late (the model's mean UP excess rose from
   -7 to +180 ps a word), the sign stayed late, and each step made it later. The sequencer then
   failed the link, because it only repaired lanes before the marker. It now repairs a lane that
   misses the marker or fails the check onto a spare and runs the map, marker and check again
   (at most two lanes in all), so the case trains in 6.58 us with lane 4 repaired, and the RX
   marks words valid only once the link is up, so the words of a failed check never reach the
   core. The draw itself was wrong: the bench gave the receiver copy the line's edge as well,
   while the copy slices ``ckd`` halved by its attenuator, 7.5 mV/ps at ss against the line's
   3.8. With each pair's 15 mV over the slope of the edge it slices, the two receivers' lock
   sigma is 4.4 ps at ss in place of 5.6, and the case trains with no lane repaired. The data
   receiver's part alone, 3.9 ps at ss, is still twice the architecture's 1.9 ps, which assumed
   8 mV/ps at the pad.

Model timing read against the wrong centre
   The lane bench prints each sampler's decision time from the eye centre, and at the model's
   codes these read -14.9, -13.5 and -19.3 ps at tt, ss and ff (sign-off run of commit
   03f345b). They were taken as a 15 to 20 ps gap between the model's timing and the
   transistors'. The eye centre of that figure is the phase of the best vertical opening, which
   lies well after the middle of the crossings because the pulse peaks late. Measured from the
   crossings on the same waveforms, ``ckd`` rises 9.1, 15.3 and 11.1 ps before the middle of
   the crossing spread, and the model locks its clock edge 7.7, 10.6 and 5.7 ps before the mean
   crossing plus half a UI (the block runs' detector zero at the same corners), so the two
   agree within 1.4, 4.7 and 5.4 ps. The lane bench now also folds the model's own line voltage
   on the bits and aggressor bits that the transistor runs sent (``benches/model_eye_tb.sv``),
   and the eye widths agree within 0.0, +6.7 and +1.9% on the waveforms of that sign-off run.
   The model's line sits lower than the transistors': 11.7 mV lower on average at tt and
   16.7 mV at ss, and its highest ones 23 mV lower at ss, so its eye is 20 mV taller at ss.
   The block run drives its driver from a source through 100 ohm with an ideal supply, while
   the lane's driver is fed by the serializer's final mux and supplied through the package
   network, and which of these moves the level has not been traced.

Sampler decisions still moving in the aperture run
   At ss with wire = 2 the model's block runs stopped: one decision of the aperture walk sat
   between logic levels half a period after its clock edge. That test edge lay at the
   sampler's aperture, so the latch regenerated from almost nothing, and its output had settled
   a quarter of a period later. The block runs now read each decision three quarters of a
   period after its clock edge, before the next decision's output can move.

Detector phases left the zero at their edge
   With that fixed, the same run stopped at the detector: its zero lay at -13.9 ps, and the
   earliest of the three clock phases gave a net charge of -19.7 mV against +88 mV at the
   latest, under the quarter of the largest net that the fit asked of a clearly early word. The
   phases were first moved 0.05 UI earlier (-0.25, -0.1 and +0.05 UI), and the sign-off run of
   that tree stopped at ff instead, where the latest word read +12.8 mV against -115.8 mV. The
   phases are back where they were, and a word now counts as clear at a fifth of the largest
   net, which both runs pass.

Drift run paired a period early
   In the same run the drift at the fast point read +95.9 ps, where the clock path at 0.735 V
   and 0 C must be faster than at ss. The drift runs paired each ``ckd`` edge with a launch by
   a window around the line's share of a delay bound, and the bound grows with the wire loads
   and takes the slower of the corner and the point, so at ss with wire = 2 the guess lay
   131 ps above the line's 277 ps and each edge went to the launch a period early
   (-70.7 + 166.7 ps). The window is now placed from the corner's own delay at the middle code,
   scaled by 0.85 at the fast point and 1.2 at the slow one, less the run's own receiver
   delay, and a fast point that reads slower than the slow one stops the block runs. The lane
   run at ss with wire = 2 whose figures the datasheet gives was made before this change, so
   its model stage drifted the wrong way; its transistor lane is not affected.

Sampler trim steps at the major carries
   The sampler bench (30 mismatch seeds) left a worst residual offset of 15.6, 21.8 and
   16.5 mV at tt, ss and ff against 8 mV. The nominal sampler's step from code 15 to 16 was
   13.3 mV against about 4 mV elsewhere, because every switched source node carried the same
   wire load whatever its fins and the decoder's inverters were not scaled with their switches,
   and mismatch widened the step to 24 mV; the search also ends on the code below zero, so a
   residual can reach a whole step. Four attempts are recorded
   (``doc/attempts/sampler_offset_1.rst`` to ``_4.rst``). The fourth builds the bank from unit
   cells, switches the top bits as thermometer units and adds a one-step segment in cal mode,
   and met the row in local runs (4.7, 6.2 and 5.7 mV), but it is kept out of the tree as a
   patch: its lowest codes turn outside the pad's range, where the model's block runs measure
   the trim, and its bench cost 362 to 370 CPU s a corner against 300.

The TX's even and odd bits left out of the model
   At ss with wire = 2 the lane on its transistors gave an eye of 140.3 mV and 0.609 UI with
   0 errors in 256 bits, and the model's eye on the same bits 180.3 mV and 0.750 UI, 23.1%
   wider, outside the 20% that model_agreement allows at the locked corners (``signoff sim``
   of the lane at ss with ``--at wire=2`` on 2026-12-22, schematic and model). The difference
   between the two lines, folded on ``ckd``, has no spike after the clock edges, so the
   samplers' kickback is not the cause; it peaks at the crossings. The pad's crossings fall in
   two clusters, the even bits' and the odd bits', 82.1, 78.3 and 75.0 ps apart at tt, ss and
   ss with wire = 2 against a UI of 83.3 ps: the final 2:1 cell of the serializer makes one
   bit of each pair 1.2, 5.0 and 8.3 ps shorter than the other. The model launches every bit
   on one grid from the driver's input, so it has none of this split, and its eye is wider by
   about that much (+0.0, +6.7 and +1.9% at tt, ss and ff with wire = 1). The block runs do
   not hold the serializer, so the split is not in the model yet
   (``model_even_odd`` in ``signoff/pending``).

A planted pump fault that stops the bench
   The planted slip of the DN capacitor sized as the UP one (``tests/faults/pump_dn_cap_equal.patch``)
   moves the detector's zero so far that its block run finds no word clearly late, and the
   model bench stops at every corner before any case runs. In the sign-off run of commit
   eae24f8 signoff counted row model_failures as without a value, not as failed, so the fault
   was not caught and the faults check failed. The model bench does not yet turn a detector
   without a zero near the eye centre into a failed case, and the fault stands in
   ``signoff/pending`` until it does.

Crossed corners
---------------

The locked corners pair the slow process with 105 C and the fast process with 0 C, and the
resistors and capacitors move with the process. The specification's ranges (0.7 V +-5%, 0 to
105 C, passives +-20%) also allow the four crossings below, which CI does not run. Each
block's shortest bench ran once at each crossing on 2026-12-22, on the schematic with wire = 1,
from the working tree on commit e213d9f. On 2026-12-23 the benches whose decks or blocks had
changed since ran again from the working tree on commit e582ef0 with the block runs' and
rx_path's changes described below: rx_path, detector_path and the model bench at every
crossing and at tt, ss and ff, the word_timing bench at every crossing, and tx_path at every
crossing. The model bench's training, drift and margin figures come from the model, with its
parameters from schematic block runs at the crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - rscale and cscale
   * - ss_cold
     - ss
     - 0.665
     - 0
     - 1.2
   * - ff_hot_low
     - ff
     - 0.665
     - 105
     - 0.8
   * - ss_passives_low
     - ss
     - 0.665
     - 105
     - 0.8
   * - ff_passives_high
     - ff
     - 0.735
     - 0
     - 1.2

Runs
   The benches of the sign-off configuration take a crossing through ``--at``, one parameter
   an option because a comma makes a sweep, for example ``signoff sim signoff/slice.toml
   delay_line --corner ff --at vdd=0.665 --at temp=105``. signoff refuses ``--at rscale`` and
   ``--at cscale`` on a deck whose own text never names the parameter, even where its cells do.
   That holds for tx_path, detector_path and clock_path, so ``benches/crossed.toml`` defines
   the four crossings as corners of its own beside the locked ones. It includes the locked
   limits, adds no row, holds the word_timing bench, which no other configuration runs, and
   runs tx_path, rx_path, detector_path and word_timing at every crossing (``signoff sim benches/crossed.toml tx_path --corner
   ss_passives_low``) and clock_path at the two passive crossings. The model bench takes the
   crossing through ``--at`` on the sign-off configuration, so its rows are judged there. In
   every run the deck's header or the command bench's ``header.spice`` held the crossing's
   model file, ``.temp``, ``vdd``, ``rscale`` and ``cscale``, and every ngspice log reported the
   crossing's temperature. ``make crossed`` runs them all.

   The circuits and decks of tx_path, clock_path and the delay_line bench are unchanged since
   e213d9f, and tx_path's runs of 2026-12-23 gave the figures of 2026-12-22 to the last printed
   digit, so clock_path and the delay_line bench were not run again. The channel deck accepts
   only ``temp``, because it holds no kit device, supply or scaled passive. At ss and 0 C and at
   ff and 105 C it gives 3.996 dB and 0.119%, as at tt, and no crossing can move it. The delay
   line, ``rx_divider`` and the kit cells of the delay_line bench hold no scaled resistor or
   capacitor either, so its passive crossings repeat the locked corners (297.79 ps and
   3.847 ps at ss_passives_low, as at ss).

The tables give each figure at the locked corners beside the crossings. Where a row or the
README's results table holds the figure to a limit, the limit is shown.

.. list-table:: TX path (tx_path deck), schematic; tt from the same day, ss and ff from the
   datasheet's runs
   :header-rows: 1

   * - Figure
     - Limit
     - tt / ss / ff
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - wrong bits of 64
     - 0
     - 0 / 0 / 0
     - 0
     - 0
     - 0
     - 0
   * - output resistance (ohm)
     - 37.5 to 62.5
     - 48.9 / 61.2 / 38.8
     - 58.9
     - 40.3
     - 45.0
     - 55.1
   * - forwarded clock duty cycle at the far end (%)
     - 49 to 51
     - 50.08 / 49.81 / 50.37
     - 49.20
     - 50.41
     - 47.98, missed
     - 51.73, missed
   * - far-end eye height (mV) and width (ps)
     -
     - 339, 79.6 / 282, 75.5 / 406, 80.1
     - 284, 78.0
     - 362, 78.8
     - 341, 74.8
     - 324, 78.3
   * - clock-to-data skew at the far end, mean and largest (ps)
     -
     - 0.8, 2.7 / 1.6, 5.2 / 0.7, 2.7
     - 1.3, 3.8
     - 0.8, 3.4
     - 2.3, 7.2
     - 0.3, 4.2

.. list-table:: RX data path (rx_path deck), schematic, all runs of 2026-12-23
   :header-rows: 1

   * - Figure
     - Limit
     - tt / ss / ff
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - wrong bits of 104
     - 0
     - 0 / 0 / 0
     - 0
     - 0
     - 0
     - 0
   * - errors for a +-20 mV input, of 51 decisions
     - 0
     - 0 / 0 / 0
     - 0
     - 0
     - 0
     - 0
   * - sampling instant after ``ck`` rises, even and odd (ps)
     -
     - 7.9, 9.2 / 10.5, 10.5 / 6.5, 6.5
     - 10.2, 11.5
     - 7.3, 8.6
     - 11.0, 9.7
     - 7.3, 6.0
   * - sampler decision time for a full swing, worst (ps)
     -
     - 34.5 / 46.3 / 27.6
     - 42.3
     - 34.7
     - 46.3
     - 27.6
   * - trim threshold at codes 0, 16 and 31 (mV)
     -
     - -193.5, +5.6, +82.2 / -195.7, +7.1, +90.6 / -243.0, +4.7, +82.3
     - -142.7, +4.2, +71.8
     - -197.5, +5.7, +87.5
     - -195.6, +7.1, +90.6
     - -243.0, +4.7, +84.4
   * - charge from pad to ref at a cal edge (fC)
     -
     - 0.0035 / 0.025 / 0.0020
     - 0.0007
     - 0.059
     - 0.025
     - 0.0020

.. list-table:: RX clock path (clock_path deck) and delay line (delay_line bench), schematic;
   locked corners from the sign-off run in the README
   :header-rows: 1

   * - Figure
     - Limit
     - tt / ss / ff
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - ``ck`` and ``ckd`` duty cycle with 18 delay-line inputs (%)
     - 49 to 51 (rows clock_receiver_duty_fanout, clock_duty_fanout)
     - 50.37, 50.66 / 50.53, 50.93 / 50.33, 50.52
     - 50.41, 50.78
     - 50.38, 50.66
     - 50.39, 50.66
     - 50.48, 50.69
   * - clock receiver delay from the pad (ps)
     -
     -
     - 35.8
     - 30.1
     - 40.7
     - 26.2
   * - delay-line range, clock held between codes (ps)
     - at least 104 at ff (row delay_range)
     - 231.57 / 297.79 / 203.26
     - 245.53
     - 245.82
     - 297.79
     - 203.26
   * - largest step (ps) and reversals
     - at most 6, none (rows delay_step, delay_monotonic)
     - 2.945, 0 / 3.847, 0 / 2.561, 0
     - 3.236, 0
     - 3.017, 0
     - 3.847, 0
     - 2.561, 0

.. list-table:: Word timing (word_timing bench), schematic; locked corners from ``make word-timing``
   on 2026-12-22, crossings from 2026-12-23
   :header-rows: 1

   * - Figure
     - tt / ss / ff
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - bits of a word whose transitions the detector accepts, of 14
     - 14 / 13 / 13
     - 14
     - 14
     - 14
     - 13
   * - bytes from a word's first byte to its sign strobe
     - 3 / 3 / 3
     - 3
     - 3
     - 3
     - 3
   * - signs unlike the comparator's decision, of 9 strobes
     - 0 / 0 / 0
     - 0
     - 0
     - 0
     - 0

.. list-table:: Detector path (detector_path deck), schematic, all runs of 2026-12-23
   :header-rows: 1

   * - Figure
     - tt / ss / ff
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - words of 7 with the sign high
     - 7 / 7 / 7
     - 7
     - 7
     - 7
     - 4
   * - overlapping UP and DN pulses
     - 0 / 0 / 0
     - 0
     - 0
     - 0
     - 0
   * - highest level that UP and DN reach together (mV)
     - 29 / 324 / 35
     - 190
     - 34
     - 235
     - 35

.. list-table:: Model bench (model, parameters from schematic block runs at the crossing), all
   runs of 2026-12-23
   :header-rows: 1

   * - Figure
     - Limit
     - tt / ss / ff
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - training with one lane repaired (us)
     - at most 10 (row training_time)
     - 6.376 / 6.566 / 6.819
     - 7.006
     - 6.238
     - 6.616
     - 6.662
   * - failed assertions, training and drift cases
     - 0 (row model_failures)
     - 0 / 0 / 0
     - 0
     - 0
     - 0
     - 0
   * - word errors and pinned lanes while drifting, both ways, of 6,144 words
     - 0, 0 (rows drift_word_errors, drift_pinned)
     - 0, 0 / 0, 0 / 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - healthy lanes repaired or flagged
     - 0 (row margin_repairs)
     - 0 / 0 / 0
     - 0
     - 0
     - 0
     - 0
   * - smallest pass range in the mismatch case (UI)
     - about 0.63 (architecture, Margin check in training)
     - 0.727 / 0.654 / 0.750
     - 0.697
     - 0.719
     - 0.615, under
     - 0.756
   * - timing margin at an estimated 1e-12 error rate (UI)
     - at least 0.25, stretch (row timing_margin_stretch)
     - 0.330 / 0.036 / 0.404
     - 0.143
     - 0.303
     - 0.005
     - 0.411
   * - ``ckd`` duty cycle behind the real forwarded clock (%)
     - 49 to 51
     - 50.29 / 50.92 / 50.11
     - 50.28
     - 50.40
     - 49.65
     - 50.78
   * - pulse peak at the RX pad (mV)
     -
     - 266.9 / 239.1 / 276.1
     - 250.4
     - 241.7
     - 224.9
     - 292.2
   * - sampler threshold at trim codes 0 and 31 (mV)
     -
     - -203.7, +82.5 / -219.8, +93.5 / -225.7, +82.5
     - -160.3, +75.2
     - -219.4, +89.8
     - -219.8, +93.5
     - -225.7, +82.5
   * - detector gain a transition (mV/ps) and its own zero (ps)
     -
     - 3.21, -7.9 / 2.40, -10.5 / 3.77, -5.6
     - 2.43, -9.0
     - 3.61, -6.4
     - 2.72, -10.1
     - 3.46, -5.2

Forwarded clock duty cycle at the passive crossings
   At ss_passives_low the forwarded clock's duty cycle at the far end is 47.98% and at
   ff_passives_high 51.73%, outside the 49 to 51% that the README's results table holds it to.
   A further tx_path run at ss, 0.665 V and 105 C with the resistors low and the capacitors
   high (rscale 0.8, cscale 1.2) gave 48.04%, so the capacitors play no part and the shift
   comes from the driver's series resistors. At either process the duty rises with rscale, by
   1.8 points from 0.8 to 1.2 at ss (48.0 to 49.8%) and by 1.4 points at ff (50.4 to 51.7%),
   while the ss process on its own sits below 50% and the ff process above. The balance of the
   driver's gate driver (60 against 46 fins) and of the last 2:1 cell was set at the locked
   corners, where the two shifts cancel, and each passive crossing adds them. The data lane
   moves against the clock lane in the same runs (largest skew 7.2 ps at ss_passives_low
   against 5.2 ps at ss). The clock receiver is AC-coupled and self-biased, so its threshold
   sits at the line's mean. The model bench's clock block run, with the real TX clock driver,
   trace, receiver and delay line, puts ``ckd`` at 49.65% at ss_passives_low and 50.78% at
   ff_passives_high, inside the 49 to 51% of row clock_duty_fanout, which is held on the
   clock_path deck's ideal 50% source. From ss to ss_passives_low the line's duty cycle falls
   1.83 points and ``ckd``'s 1.27, and from ff to ff_passives_high they rise 1.36 and 0.67
   points, so the receiver takes out a third to a half of the line's change. The line's figure
   is not mended and stays listed.

Sampler trim at ss_cold
   At ss_cold the sampler's threshold at trim code 31 is +71.8 mV in the rx_path deck and
   +75.2 mV in the block runs, against +82 to +94 mV at the locked corners, and code 0's
   threshold rises to -142.7 and -160.3 mV. The positive end bounds the offset that calibration
   can take out (Trim threshold at code 0, above). It still covers the architecture's +-70 mV
   and 4.8 sigma of the 15 mV pair offset, but it is the smallest trim reach of any run. The
   rx_path deck and the block runs measure the thresholds on different inputs (a 50 ohm source
   into the pad and termination, and 25 ohm straight into the sampler), and their code-0
   figures differ by 10 to 24 mV at the locked corners.

Calibration select leakage at ff and 105 C
   The charge that crosses from the pad to ref at a cal edge rises to 0.059 fC at ff_hot_low,
   about 30 times the ff figure, from the off switch's leakage at 105 C. The ref step stays at
   0.59 mV. No row holds this figure.

Detector deck against its own corners
   Since the detector_path deck took the real ``rx_divider`` and ``word_timing``, its words
   hold PRBS transitions anywhere up to the enable gap, and its pump bias starts from 0 V and
   settles over about 10 ns of a 12.2 ns run. The charge difference a transition then scatters
   from word to word: at tt two neighbouring words with three transitions each, 3.6 ps apart
   in phase, read +1.4 and +80.3 mV. A straight line through seven such words gives
   1.09 mV/ps a word and a zero at -37 ps at tt, and a gain of -0.004 mV/ps at ff_hot_low,
   which describe no detector. Counting only the transitions after the pump's reset ends
   changed no word's count at tt or at ff_hot_low, so the window was not the cause. The deck's
   gain and zero are therefore not given. The detector's figures at each crossing come from
   the model bench's block run (table above), whose bias starts settled and whose transitions
   keep clear of the gap and the reset; its gain a transition stays within 2.40 to 3.77 mV/ps
   at every corner and crossing. UP and DN never overlapped (row detector_overlaps). The lower
   of the two rose to 324 mV at ss, 235 mV at ss_passives_low and 190 mV at ss_cold while the
   other was high, against 128 mV at ss in the deck's runs of 2026-12-22, before it took the
   word timing. At ss this is 9 mV under half the supply, where the deck would count an
   overlap. A second run of the ss deck that also wrote UP, DN, ``en`` and ``rst`` placed every
   such level above 200 mV inside a word, with ``en`` high and the pump out of reset, where a
   DN pulse falls as the next transition's UP rises. They grow as the clock phase sweeps late, from 228 mV at 9.17 ns to
   324 mV at 10.76 ns, in the deck's last two words (about +7 and +11 ps from the eye
   centre). Row detector_overlaps is judged in the phase_detector bench, which found no
   overlap at ss; this deck's near miss is not mended.

Model bench at ss_cold: trim ramp off its threshold
   Seen on 2026-12-22: the block runs stopped with "the trim ramp's decisions 000000000000 do
   not turn once from 0 to 1", so the model bench printed no figure at ss_cold. Cause: the
   block runs' trim ramps are fixed windows centred on the tt thresholds (code 0 from -240 to
   -180 mV), and at ss_cold code 0's threshold lies near -160 mV. Fix: a ramp decided all
   zeros now runs again a window higher, and one decided all ones a window lower, at most
   three times (``golane/block_runs.py``, with tests of both directions, of a ramp that turns
   twice and of a search out of moves). At ss_cold code 0 moved once and turned at -160.3 mV,
   and the model bench met every row there. The locked corners need no move and give the
   figures of the sign-off run of commit 70a74d9.

Model bench at ff_passives_high: front end still settling
   Seen on 2026-12-22: the block runs stopped with "the front end alone still moves -0.148 ps
   a period at its stop", against the bench's 0.05 ps. Cause: the front end's run from 0 V
   lasted a number of periods chosen by process (15 at ff), while the clock receiver's coupling
   settles with the product of rscale and cscale, which this crossing raises from ff's 0.64 to
   1.44. Fix: the run's periods now grow with that product over the process's own, so the
   front end runs 34 periods at ff_passives_high, and the model bench met every row there.

RX data path deck's code-0 ramp
   Seen on 2026-12-22: the rx_path deck's code-0 ramp started at -175 mV, above code 0's
   threshold at every locked corner, so the deck's trim search failed. Fix: the ramp now runs
   from -260 to -100 mV, and code 0 turned inside it at every locked corner and crossing.

Margin at ss_passives_low
   The smallest pass range of the mismatch case is 0.615 UI, under the 0.63 UI that the guard,
   the lock spread, a code of scan grid and half a code of dither need, so a healthy lane with
   a worse draw than this run's can be repaired. This run repaired none (row margin_repairs
   met); the run of 2026-12-22 repaired one lane whose pass range had closed to one code, which
   was not seen again and was not traced. The eye is smaller there: the pulse peak is 224.9 mV
   against 239.1 mV at ss, the model's opening 0.410 UI against 0.477, and its timing margin
   estimate 0.005 UI against the stretch row's 0.25 (0.036 at ss). The driver's output
   resistance is 45.0 ohm there and 61.2 ohm at ss (tx_path deck), about 12 ohm of it the
   output transistors, which rscale does not scale, while the termination is 50 ohm times
   rscale. The pad's share of the driver's swing at DC therefore falls from 60/(60 + 61.2) at
   ss to 40/(40 + 45.0), by 4.9%, which by this calculation accounts for about 12 of the
   14 mV of pulse peak. Not mended, and listed.

Cost
   The runs of 2026-12-22 took about 217 CPU minutes in all. A run of tx_path takes 5 to 7.5
   CPU minutes, rx_path about 11.5, detector_path 11, clock_path under 2.1, the channel 0.3,
   delay_line 8 to 8.7, the word_timing bench about 4 and the model bench 5 to 6, of which its
   block runs took 144 to 187 CPU s at the crossings on 2026-12-23. The runs of 2026-12-23
   shared the eight cores, up to ten ngspice processes at a time, and their CPU times were not
   recorded. The channel and the delay_line bench's passive crossings repeat the locked corners
   and can be left out, which leaves about 50 CPU minutes a crossing.

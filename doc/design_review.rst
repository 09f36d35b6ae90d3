Design review
=============

The slice's plan was reviewed by reading and hand calculation before any circuit was drawn
(findings R1 to R10), and the plan was fixed before design started. A second reading of the plan
gave cases S1 to S4, which were checked against the first transistor lane, and a review of the
changed plan (tracking in data mode) gave T1 to T5. A review of the tracking blocks and the
benches, with one CI run of the landed tree, gave U1 to U4, and a reading of the plan as they
changed it gave V1 to V5. A review of the benches after the race fix and the detector bench at
fixed phases gave W1 and W2. The logic of both dies and the real-number model now exist, so
T2, V1 and V4's logic are covered by the logic bench at tt, and the model bench runs the drift
and mismatch cases at tt, ss and ff; the flow is later work and stays listed in
``signoff/pending``. The statistical budget, the detector's mismatch spread, the sampler bench,
the model's eye against the lane's and the crossed corners gave X1 to X5, and a reading of
the detector's word timing X6. The table
keeps each finding with its severity, its fix or the reason for none, and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 30 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - The copy of the data receiver's delay sat in the samplers' clock path, so the samplers
       fired twice that delay (0.48 to 0.72 UI) after eye centre once the detector locked.
     - ``receiver_copy`` sits in the detector's clock path only, fed from ``ckd`` at the line's
       swing and edge rate. The samplers take ``ckd`` directly (``benches/lane.sp``).
     - Lane bench at every corner (rows lane_prbs_typical, lane_prbs), and the phase_detector
       bench with the samplers on their real clock path (row phase_offset, measured and not met,
       pending with five recorded attempts).
   * - R2
     - major
     - UP then DN lasts 1.5 UI while transitions can be 1 UI apart, so pulses overlapped on half
       of PRBS7's transitions.
     - The detector accepts transitions retimed on one clock edge per word and alternates the
       edge each word, so accepted transitions are at least 2 UI apart.
     - phase_detector bench, row detector_overlaps (UP and DN intervals that overlap within a
       quarter UI of the zero) at tt, ss and ff: 0 at every corner since DN's first delay stages
       have 2 fins (design notes, Overlaps at ss).
   * - R3
     - major
     - Comparator offset and a 2:1 current-mirror error each move the lock point by about
       5 ps sigma, near 15 ps in the worst of 18 lanes.
     - One current source is steered onto C during UP and onto 2C during DN
       (``circuits/charge_pump.sp``), biased from a capacitor of the pump's own kind switched once
       a word, so the gain holds over corners. Training checks each lane's margin at its lock
       code instead of trimming the phase (architecture, Margin check in training).
     - phase_detector bench, row detector_gain (at least 6 mV/ps a word): 10.17, 9.72 and
       11.96 at tt, ss and ff (sign-off run of commit eae24f8, schematic). The detector's spread
       over 20 fixed seeds (``make spread``) feeds the model's mismatch case (row
       margin_repairs); it found the comparator's offset above the budget (X2).
   * - R4
     - major
     - The cal switch joined the 25 ohm pad to ref, pulling ref from 175 mV to about 4 mV.
     - A two-way select at each sampler's input gates takes them from the pad to ref
       (``circuits/sampler.sp``), so the pad never meets ref. The select breaks before it makes:
       each switch gate comes from a NOR that watches the other one.
     - ``benches/rx_path.sp`` prints the charge crossing from pad to ref at each cal edge with the
       pad on 25 ohm (0.002 to 0.025 fC at tt, ss and ff, against 1.6 to 2.0 fC before the
       break-before-make select). It runs outside CI (13 CPU minutes a corner). The sampler bench
       calibrates 30 mismatch seeds with the input on 25 ohm at tt, ss and ff (row sampler_seeds
       met; sampler_offset missed, X3).
   * - R5
     - major
     - 0.3 nH against 3 nF with only 30 mohm of damping rang near 188 MHz with Q near 12, and the
       ring outlasted the compared bits.
     - 2 nF of decoupling with a damping branch of 0.4 ohm and 6 nF holds Q near 1
       (``benches/lib/tx_supply.sp``). The neighbours switch 5 ns before bits are compared.
     - The lane bench prints ``ripple_mv`` at every corner it runs.
   * - R6
     - major
     - A binary code step can pass through any code while its bits settle, and a runt pulse on
       ``ckd`` can step ``rx_divider`` and slip the word.
     - The code moves one step at a time. Since the fix of S1 it also moves in data mode, so
       every step must be hitless (T1).
     - delay_tracking bench: ``glitches`` counts ``ckd`` and ``ckdb`` edges more than a step from
       the old or new code's delay and runt pulses, over steps up and down through every code on
       a running clock, row delay_glitches.
   * - R7
     - minor
     - The driver budget of 0.21 pJ/bit was below the termination's own 0.204 pJ/bit, and
       +-15% impedance could not hold with +-20% resistors.
     - Driver 0.26 pJ/bit, impedance 50 ohm +-25% with no trim. The detector path was gated off
       in data mode; since the fix of S1 it runs in data mode and its energy is counted.
     - Row energy (lane bench, tt), which prints the detector path's share beside the total.
   * - R8
     - minor
     - The run-cost table left out the wire = 2 reruns and the faults, so CI would run 34 to
       38 minutes.
     - Every rerun is listed and all eight cores are used.
     - CI wall time, recorded in the datasheet with each results table.
   * - R9
     - minor
     - Charge arriving while the comparator decides and the pump resets is lost, biasing the
       lock by up to 1.3 ps per lane.
     - No transition is accepted in the last 2 UI of a word (``en`` low in the last ``ckd``
       period, ``circuits/word_timing.sp``).
     - phase_detector bench, which runs rx_divider from both reset phases and prints the offset
       at each (row phase_offset on the larger).
   * - R10
     - minor
     - The 4 ps detector budget left out the clock's duty cycle, worth 0.83 ps.
     - The budget holds 0.8 ps for the duty cycle of ``ckd``.
     - Row phase_offset at every corner with the real clock receiver and delay line in the
       phase_detector bench (measured and not met, pending).
   * - S1
     - major
     - The delay code was frozen in data mode, so a supply or temperature drift after training
       moved ``ckd`` against the data, which reaches the samplers with no matching delay. From
       0.735 V to 0.665 V at 0 C the delay line alone moved by 28 to 44 ps (design notes).
     - The architecture now keeps the detector path running in data mode, off only in reset,
       and the logic keeps stepping the code. The steps must be hitless and the range must be
       one UI plus twice the clock path's drift. In the lane bench the detector path is enabled
       from the end of reset and stays on while the bits are compared, and its energy is
       counted in the data-mode figure.
     - Lane bench (rows lane_prbs_typical and energy, ``detector_energy_pj``); delay_tracking
       bench for the hitless steps and the range; the logic bench's case with transition-free
       data, which tracks 57 ps of drift at tt with no word error. The model bench's drift
       cases train at one end of the supply and temperature range and run at the other, both
       ways, with the clock path's drift from block runs at both ends (50.8, 60.3 and 43.0 ps at
       code 47 at tt, ss and ff): 0 word errors and no pinned lane in 6,144 words a corner
       (rows drift_word_errors and drift_pinned, sign-off run of commit 03f345b).
   * - S2
     - major
     - The TX die has no path to learn the repair map or the training state, because the link
       has only forward lanes and a forwarded clock.
     - The logic is split by die (``rtl/tx_die.sv``, ``rtl/rx_die.sv``) with a sideband in each
       direction: 32-bit frames with parity at 375 Mb/s, every RX state change announced and
       acknowledged before it takes effect, resent when unacknowledged, and the repair map and
       the marker's data-switch count carried to the TX die.
     - Logic bench: the two dies joined only by the model's lanes, the forwarded clock and the
       sideband, with two lanes repaired onto the spares and the sideband delay swept (rows
       logic_failures, logic_cases); ``tests/test_rtl_tx.py`` and ``tests/test_rtl_rx_control.py``
       for lost, corrupted and repeated frames.
   * - S3
     - major
     - Word alignment cannot be found from PRBS7 alone, since every shift of PRBS7 is PRBS7.
     - After the margin check the TX die sends eight words of ones and one of 0x0001 on every
       lane in the same core cycle; each RX lane sets its bit slip from it, and the control slice
       delays each lane's words by 0 to 3 word clocks to the latest lane's marker.
     - Logic bench: random words on all 16 logical lanes equal those sent with one latency for
       all, every case with data (rows logic_failures, logic_cases); the marker at all 16 bit
       offsets and both word phases in ``tests/test_rtl_rx_lane.py``.
   * - S4
     - major
     - The shared clock receiver was to be simulated with one lane's load while it drives 18.
     - The lane bench loads ``clock_receiver`` with its own delay line and 17 more delay-line
       input stages (``benches/lib/clock_fanout.sp``), and counts their drive power in the
       forwarded-clock energy before dividing by 16.
     - ``benches/clock_path.sp`` (rows clock_duty_fanout and clock_receiver_duty_fanout) and the
       lane bench (rows lane_prbs_typical, lane_prbs and energy), both in the sign-off at tt,
       ss and ff.
   * - T1
     - critical
     - With one code register an edge in flight between the fine banks and the coarse groups,
       about 140 ps of line apart, meets the old fine load and the new coarse load at a carry
       and lands many steps late.
     - The line is a thermometer of 94 equal units with one pin each from the code register
       (``circuits/delay_line.sp``, one unit subcircuit placed 94 times), so every step switches exactly one unit and an edge
       in flight meets part of that unit at most. This is the review's second way. Spreading
       binary banks along the line, with all bank lines switched together, was built first and
       missed, because the lines did not move within a few picoseconds of each other; a wave of
       latches was tried before that and lagged the edge (design notes,
       doc/attempts/delay_glitches_1.rst to delay_glitches_4.rst).
     - delay_tracking bench: code steps up and down through every code on a running clock, row
       delay_glitches at tt, ss and ff. The planted fault ``tests/faults/unit40_p_switch.patch``
       is aimed at the row delay_monotonic of the static delay_line bench.
   * - T2
     - major
     - The scrambler's start was set by a sideband handshake, which lands in either of two word
       clocks because the RX word clock comes from ``ckd`` through a divider of arbitrary phase.
     - Both scramblers are seeded at the alignment marker's last word and step on every word
       after it; the MARKER message carries the word count of the switch to data, and both dies
       switch at that count from the marker (``rtl/tx_lane.sv``, ``rtl/rx_lane.sv``).
     - Logic bench: the sideband delay at 0, 333, 666 and 999 ps of the 1,333 ps word clock,
       every divider's start phase set, scrambled random words equal on all 16 logical lanes
       in the same cycle (rows logic_failures, logic_cases).
   * - T3
     - major
     - The tracking range needs one UI plus twice the clock path's drift, about 171 ps at ff,
       against the first line's 148 ps.
     - The line was rebuilt with switched-capacitor units, which give about 2.5 ps of range a
       picosecond of delay at code 0 against 0.9 before, and drift less than inverters. The
       code's clamp and the pinned-lane flag belong to the logic.
     - delay_tracking bench: ``drift_ps`` (the clock receiver and the line over the four supply and
       temperature corners of the box, at the highest lock code) and row delay_headroom at tt,
       ss and ff. The clamp and the pinned flag are in ``rtl/deskew_loop.sv`` with their tests in
       ``tests/test_rtl_rx_lane.py``. The model bench's drift cases at tt, ss and ff (rows
       drift_word_errors and drift_pinned).
   * - T4
     - major
     - At ss the margin check flagged a lane more than 10.4 ps off centre while the lock budget
       allows 15 ps, so healthy lanes would be repaired.
     - The pass range at ss with mismatch must be at least 0.56 UI (0.63 UI with V4's guard),
       shown by the model with per-lane offsets.
     - The model bench's mismatch case at tt, ss and ff (row margin_repairs), with every lane's
       lock drawn from the detector's recorded spread: no healthy lane repaired, and the smallest
       pass range 0.654 UI at ss against the 0.63 UI needed (sign-off run of commit eae24f8). Its first version flagged a lane at ss because it gave the
       receiver copy the line's slow edge (design notes, A healthy lane lost after the margin
       check). The lane bench prints the eye width at the sampler input without mismatch.
   * - T5
     - minor
     - The lane's run cost left out each process's settle time (about 60 UI), and three
       processes a corner oversubscribed the eight cores.
     - The lane splits its compared bits over two ngspice processes of one thread each, each
       with its own settle, so the four lane runs of the sign-off fill the eight cores. The
       bench measures and prints its CPU seconds a compared bit, settles included.
     - Lane bench (``cpu_s_per_bit``, open item ``lane_cpu``) and the CI wall time recorded in
       the README.
   * - U1
     - critical
     - Every run start rewrote its folder's ``.spiceinit`` in place while the process started
       just before could still be reading it, which then ran without the kit's BSIM-CMG model.
       It voided the phase_detector bench at tt in one CI run and attempt 5's tt run.
     - ``golane.spice.prepare_folder`` writes the file once per folder before any process
       starts, leaves a right one untouched and replaces any other by a rename (design notes,
       Init file rewritten under a starting process).
     - ``tests/test_spice.py``: a second start must leave the file's inode and time stamp alone,
       and a stale file is replaced whole while a reader keeps the old text; both fail on the
       old code. Every command bench's runs in the sign-off.
   * - U2
     - major
     - CI took 73 minutes (94 in an earlier recorded run) against the 120 at which it is cut,
       with the delay-line bench run nine times at 21 CPU minutes, the phase_detector bench six
       times and the lane four times, and more benches still to come.
     - The wire = 2 rows left the lock and their runs left CI. The delay-line bench is split
       into a static code table (``delay_line``, rows delay_range, delay_step, delay_monotonic
       and the fault's reruns) and a running-clock bench (``delay_tracking``, rows
       delay_glitches and delay_headroom). The lane and phase_detector benches hold the delay
       line at its code with the units of one stage and pin level merged (8% less CPU on the
       lane). The static bench's codes, the phase_detector bench's points and delay_tracking's
       runs are processes of their own, each started beside a running one only on an idle core,
       with two phase_detector points kept going. The delay benches merge the units a run never
       moves, the kit cells' fingers are one device with m, and the lane runs at a 2.5 ps step
       with its words compared from 5.1 to 5.4 ns after the neighbours start. The static bench
       stays over its budget of 4 CPU minutes a corner at 9.6 to 10.4 (five recorded attempts,
       open item ``delay_line_cpu``), and the phase_detector bench over its 18 at 21.6 to 23.3
       (``bench_cpu``).
     - CI wall time and each bench's CPU minutes a corner in the README, from the sign-off run
       of a fresh clone of commit fbb37d6: 41.9 minutes (46.5 for 7377feb, 46.4 for b8c05d9,
       49.4 for 5609658, 52.9 for e4428ed).
   * - U3
     - major
     - phase_offset was judged against the centre of a pass range found from 384 single
       decisions while the clock walked, uncertain by a few picoseconds, and each zero was a fit
       of four to eight words, so the two word-clock phases differed by up to 9.6 ps.
     - The phase_detector bench holds the clock at fixed phases near the zero for one whole
       PRBS7 period each, takes the eye centre from the sampler input folded over every bit, and
       measures the samplers' aperture in a short run of its own; it prints the uncertainty of
       the eye centre and of the zero beside the offset.
     - phase_detector bench, rows phase_offset and detector_gain at tt, ss and ff: zero
       uncertainty 0.39, 0.18 and 0.33 ps and eye-centre uncertainty under 0.02 ps; offset
       +3.15, +5.69 and +4.75 ps (met at tt only, pending with six recorded attempts); gain 10.17,
       9.72 and 11.96 mV/ps a word (sign-off run of commit fbb37d6, each point a run of its own
       started from the clock receiver's settled charge).
   * - U4
     - minor
     - The delay line was a 962-line flat netlist written by a script.
     - Written by hand as a unit and a stage subcircuit in the block's file, the script gone.
       Flattened, both hold the same 844 elements, and the static code table at tt agrees within
       0.0001 ps at every code (design notes, Delay line written by hand).
     - delay_line bench (rows delay_range, delay_step, delay_monotonic and the unit-40 fault),
       ``tests/test_delay_line_circuit.py``.
   * - V1
     - major
     - Each of the 18 serializers' dividers leaves reset on its own ``ck6`` edge, so the lanes'
       ``ck1g5`` differ by 0, 2, 4 or 6 UI, and TX logic on one serializer's ``ck1g5`` loads a
       later lane's byte on a hold race or 167 ps after launch.
     - Each ``tx_lane`` runs on its own serializer's ``ck1g5`` and takes its words through a
       4-entry buffer from the common TX word clock, as on the RX side (architecture, Logic and
       model).
     - Logic bench (rows logic_failures, logic_cases): the four sideband cases set every TX and
       RX divider's start phase, each lane to its own, and every other case draws them from its
       seed.
   * - V2
     - major
     - With the logic hardened in lane slices, the 288 word bits from the 18 ``rx_lane``
       buffers into lane repair and the common word clock's tree lie in no netlist that any
       run times.
     - Every slice boundary is registered on both sides with port budgets in each slice's
       constraints, and each die's assembly is timed at slow and fast with the 5% derate and
       judged with the slices.
     - Flow bench, assembly slack among the flow rows. The flow is not run yet, so this belongs
       to that work (pending ``slice:spec:flow_*``).
   * - V3
     - major
     - The model's block runs, costed from the plan's own figures, need about 8 CPU minutes a
       corner, not 4, and no block run gave the model its supply noise.
     - The delay table at nine codes, interpolated, the trim table at five codes, the detector
       at isolated edges at three phases in one run, and a short run of the TX supply network
       with the driver and the 16 neighbours for the ripple.
     - The model bench makes these block runs, with the clock path's drift at both ends of the
       supply and temperature range, at tt, ss and ff and prints their CPU seconds: 272, 257 and
       235 in the sign-off run of commit 03f345b against 240, and the whole bench 6.1, 5.9 and
       5.6 CPU minutes against 5. Four attempts are recorded
       (``doc/attempts/block_runs_cpu_1.rst`` to ``block_runs_cpu_4.rst``, pending
       ``block_runs_cpu`` and ``bench_cpu``). The lane bench compares the model's eye with the
       lane's on the same bits (row model_agreement): 0.00, +6.67 and +1.85% at tt, ss and ff
       in the sign-off run of commit eae24f8.
   * - V4
     - major
     - A margin guard written in codes is 0.1 UI at ff but 0.15 UI at ss, because a code is
       2.2 ps at ff and 3.2 ps at ss, so about half of all links would lose a spare at ss.
     - Training measures one UI in codes (lock code to the next lock point) and sets the guard
       from it, at 0.07 UI. The pass range needed at ss becomes about 0.63 UI against the
       0.69 UI measured on the transistor lane.
     - The logic measures one UI in codes and sets the guard at ceil(0.07 UI) in codes
       (``rtl/training_sequencer.sv``), with its rounding and both sides of the guard in
       ``tests/test_rtl_rx_control.py``; the logic bench runs it on the model at tt, and the
       model bench's mismatch case at every corner measures 24 to 26 codes a UI at ss and 35 to
       40 at ff (row margin_repairs).
   * - V5
     - major
     - The run-cost table left out the lane's own block runs, keyed its fallback to CPU over
       eight cores, and let the lane run 1 CPU minute over its budget.
     - Wall time is budgeted at 7 busy cores, the lane's wire = 2 run left CI with the wire = 2
       rows, and the phase_detector bench holds the clock at fixed phases instead of walking it.
     - CI wall time and each bench's CPU minutes a corner, recorded in the README from the
       sign-off run of a fresh clone: 51.5 minutes with the model bench and the lane's model
       stage (commit 03f345b). The lane took 6.1 to 6.4 CPU minutes on its model stage and 44 to
       48 on its transistors against 4 plus 46 (pending ``bench_cpu``).
   * - W1
     - major
     - The detector's zero sits +3.1, +5.0 and +4.7 ps from the eye centre at tt, ss and ff,
       because the StrongARM's decision instant and the detector's CMOS latch do not track over
       process, supply and temperature (apertures 10.2, 13.6 and 7.9 ps).
     - After the specification is built, the detector's latch clocks are taken through a copy of
       the sampler's clock input so that both move together; the common offset left is centred.
       Not done yet, so the latch clocks are as before.
     - phase_detector bench at tt, ss and ff (row phase_offset, pending with six recorded
       attempts).
   * - W2
     - minor
     - The same decks took 41.9 minutes and about 300 CPU minutes on one machine and 30.5 minutes
       and 232 CPU minutes on another, so a bench's CPU minutes pass or miss a budget with the
       machine.
     - Budgets are judged on each CI run's own figures, recorded in the README with the
       machine's core count, and a new bench joins CI only within its budget.
     - The README's bench table, from the sign-off runs of fresh clones of commits 5a96c13 (37.5
       minutes) and 73ac070 (48.6 minutes) on eight cores, whose decks and figures were the same:
       the logic bench took 4.5 and 6.7 CPU minutes against 6, and the lane at ff 34.5 and 47.6
       against 46, so both stand in ``signoff/pending`` (``bench_cpu``) with the phase_detector
       bench and the static delay_line bench (``delay_line_cpu``).
   * - X1
     - major
     - The bench reference, a quarter of the supply, sits 18 to 24 mV above the middle of the
       received eye at tt, ss and ff (175.1 against 157.6 mV at tt), because the channel leaves a
       DC swing of about 315 mV rather than 350 mV, so the threshold cuts the crossings off centre.
     - None yet: moving the reference moves the data receiver's crossings and every bench's
       figures, so it is left for a change of the receive path (design notes, Reference above the
       middle of the eye).
     - The model bench's statistical budget (``budget/statistical_eye.py``, row
       timing_margin_stretch, which gates nothing): 0.10 UI at ss with the reference where it
       is, 0.25 UI with it at the middle (block runs of the sign-off run of commit 03f345b).
   * - X2
     - critical
     - Under the specification's mismatch on every device the sign comparator's input offset is
       35.8, 40.5 and 34.8 mV sigma at tt, ss and ff against the 15 mV of the detector's
       budget, led by its latch PMOS pair, and at ss 6 of 20 seeds give no working detector, so
       a link at ss would need more than its two spares.
     - None yet. The model draws every lane's lock offset from the recorded spread of the working
       seeds (path and comparator apart), and a failed detector is not modelled.
     - ``make spread`` (``model/detector_spread.txt``, 20 seeds a corner, 2026-12-22), the
       model bench's mismatch case (row margin_repairs), the listed miss
       ``test_every_seed_gives_a_working_detector[ss]``, and ``detector_mismatch`` in
       ``signoff/pending``.
   * - X3
     - major
     - The sampler's trim steps at the major carries are three normal steps (13.3 against
       4.1 mV from code 15 to 16 at tt), and the offset search ends on the code below zero, so
       the worst residual over 30 seeds is 15.6, 21.8 and 16.5 mV at tt, ss and ff against 8 mV.
     - Four attempts are recorded. The fourth (unit cells, thermometer top bits, a one-step
       segment in cal mode) meets 8 mV in local runs but stays out of the tree, because its low
       codes turn outside the pad's range where the model's trim table is measured and its
       bench is over its CPU budget.
     - Sampler bench at tt, ss and ff (rows sampler_offset, pending, and sampler_seeds),
       ``doc/attempts/sampler_offset_1.rst`` to ``_4.rst``.
   * - X4
     - major
     - The model launches every bit on one grid, while the serializer's final 2:1 cell makes one
       bit of each pair 1.2, 5.0 and 8.3 ps shorter at tt, ss and ss with wire = 2, so the
       model's eye at the sampler input is 23.1% wider than the transistors' at ss with
       wire = 2.
     - None yet: the block runs do not hold the serializer (``model_even_odd`` in
       ``signoff/pending``).
     - Lane bench, row model_agreement at tt, ss and ff, and its run at ss with wire = 2
       (design notes, The TX's even and odd bits left out of the model).
   * - X5
     - major
     - At the crossings that the locked corners leave out, the forwarded clock's duty cycle at
       the far end reaches 47.98 and 51.73% with the passives against the transistors, the model
       bench stopped at ss and 0 C (a trim ramp placed for tt) and at ff with the passives high
       (a front-end settle chosen by process), and at ss with the passives low the smallest
       pass range falls to 0.615 UI, under the 0.63 UI the margin guard needs.
     - The block runs move a trim ramp that does not turn and lengthen the front end's settle
       with the passives, so the model bench meets its rows at all four crossings. The duty
       cycle (``ckd`` stays at 49.65 and 50.78%) and the pass range are not mended and stand in
       ``signoff/pending`` (``crossed_*``); the locked corners stay as they are.
     - ``make crossed`` (``benches/crossed.toml``), recorded in the design notes (Crossed
       corners, 2026-12-22 and 2026-12-23); ``tests/test_block_runs.py``.
   * - X6
     - major
     - No product block drove the detector's ``en``, ``phase``, ``clk`` and ``rst`` or
       ``rx_lane``'s ``sign_valid``; only a bench file did.
     - Block ``word_timing``, listed as a cell, strobe at byte k+3.
     - ``tests/test_bench_models.py``, ``make word-timing``.

golane datasheet
================

golane is one slice of a 12 Gb/s die-to-die link on the ASAP7 predictive FinFET kit: a
single-ended data lane and the forwarded 6 GHz clock from the switch core die (TX) over 8 mm of
organic package to the retimer chiplet (RX). A full link has 16 data lanes, 2 spare lanes and
one forwarded clock. Both dies run from 0.7 V +-5% between 0 and 105 C. The design is schematic
only, and every figure below names the run that made it and whether it comes from schematic
(transistor) simulation or from a bench model.

Operation
---------

The TX logic hands the serializer eight bits at 1.5 GHz on the serializer's own ``ck1g5``. A
tree of 2:1 cells makes the 12 Gb/s stream, and a source-series-terminated driver of 50 ohm puts
it on the line, which ends in 50 ohm to ground on the RX die, so the line swings from 0 to about
350 mV. The forwarded clock leaves through the serializer's last 2:1 cell (``tx_final_mux``)
with its inputs tied and an identical driver, so it is edge-aligned with the data at the TX
pads.

On the RX die an AC-coupled clock receiver restores CMOS ``ck`` and ``ckb`` for the delay lines
of all 18 lanes. Each lane's delay line gives ``ckd``. Two PMOS-input StrongARM samplers decide
on the rising edges of ``ckd`` and ``ckdb`` against a reference near 175 mV, each 1:4
deserializer hands four bits to the logic at 1.5 GHz, and ``rx_divider`` makes the 3 GHz and
1.5 GHz clocks. The data receiver, its copy on the clock, the phase detector, the charge pump
and the sign comparator give the logic one sign a word, and the logic steps the delay code until
the signs dither. Each lane's ``word_timing`` block times its detector from the lane's own
``ckd`` and divider: it drives the detector's ``en`` and ``phase``, the sign comparator's
``clk`` and the charge pump's ``rst``, and hands ``rx_lane`` the comparator's decision retimed on
``ck1g5`` as ``sign`` with its strobe ``sign_valid``. A detector word is exactly two
deserializer bytes, and its sign reaches the logic with the third byte after the word's first. The detector path stays on in data mode, so that the code can follow supply and
temperature drift, and is off only while the link is held in reset.

Blocks and ports
----------------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Ports
     - Function
   * - ``tx_serializer``
     - d0 to d7, ck, ckb, rst, dout, ck1g5, vdd, vss
     - 8:1 tree with its /2 and /4, d0 sent first
   * - ``tx_final_mux``
     - even, odd, ck, ckb, dout, vdd, vss
     - the serializer's last 2:1 cell, also the forwarded clock's source with its inputs tied
   * - ``tx_driver``
     - din, pad, vdd, vss
     - pre-driver and SST output, 50 ohm +-25%
   * - ``pad``
     - pad, vdd, vss
     - pad and ESD, 150 fF
   * - ``rx_termination``
     - pad, vdd, vss
     - 50 ohm to ground
   * - ``clock_receiver``
     - pad, ck, ckb, vdd, vss
     - AC-coupled self-biased inverter, complementary outputs for 18 delay lines
   * - ``delay_line``
     - ck, ckb, u1 to u94, ckd, ckdb, vdd, vss
     - 24 loaded stages a half, a thermometer of 94 equal switched-capacitor units with one pin
       each from the code register, so a step switches exactly one unit
   * - ``sampler``
     - in, ref, ck, cal, trim0 to trim4, q, vdd, vss
     - PMOS-input StrongARM with set-reset latch, 5-bit trim, break-before-make input select
       for calibration
   * - ``rx_divider``
     - ck, ckb, rst, ck3, ck3b, ck1g5, vdd, vss
     - /2 and /4 of ``ckd``
   * - ``deserializer``
     - din, ck, ck3, ck3b, ck1g5, q0 to q3, vdd, vss
     - 1:4 demultiplexer, q0 oldest
   * - ``data_receiver``
     - in, ref, en, dout, vdd, vss
     - PMOS-input comparator giving a CMOS copy of the line
   * - ``receiver_copy``
     - ck, ckb, en, ckp, ckpb, vdd, vss
     - the data receiver's copy on ``ckd`` at the line's swing and edge rate
   * - ``phase_detector``
     - din, ckp, ckpb, en, phase, up, dn, vdd, vss
     - data-delay linear detector, UP then DN, never overlapping
   * - ``charge_pump``
     - up, dn, rst, vup, vdn, vdd, vss
     - one current onto C during UP and onto 2C during DN, biased from a switched capacitor
   * - ``sign_comparator``
     - vup, vdn, clk, sign, vdd, vss
     - clocked comparator at the word clock
   * - ``word_timing``
     - ck, ck3, ck1g5, det_en, decision, phase, en, clk, rst, sign, sign_valid, vdd, vss
     - the detector's word timing and the sign handed to the logic, in kit cells (Word timing)

Channel
-------

The channel is a bench model of three coupled microstrips (aggressor, victim, aggressor), an
RLGC ladder of 40 sections over 8 mm with skin-effect and dielectric-loss branches
(``benches/lib/channel.sp``). The clock trace uses the same model. Figures from the ``channel``
bench at tt on 2026-12-19, bench model:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - victim insertion loss at 6 GHz, 50 ohm ports, pads excluded
     - 3.996 dB (limit 3.9 to 4.1)
   * - transient one-UI pulse against the inverse FFT of S21, of the peak
     - 0.119 % (limit 3)
   * - pulse peak for a 350 mV launch
     - 279 mV
   * - near-end crosstalk, 350 mV step with 20 ps edge on one aggressor
     - 12.3 mV
   * - far-end crosstalk, same step
     - -5.8 mV

.. image:: img/channel_loss.png

TX path
-------

Figures from ``benches/tx_path.sp`` on 2026-12-20, schematic: kit flip-flops on ``ck1g5``
launch 64 PRBS7 bits into the serializer, the driver and pad drive an ideal 50 ohm line into a
second pad and 50 ohm, and the forwarded clock runs beside it through ``tx_final_mux`` with its
inputs tied and its own driver. The kit cells of this run were the kit's own netlists with
their wire resistance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - wrong bits of 64
     - 0
     - 0
     - 0
   * - far-end high level (mV)
     - 353.8
     - 299.0
     - 414.0
   * - output resistance from the DC high level (ohm)
     - 48.9
     - 61.2
     - 38.8
   * - far-end rise and fall, 20 to 80% (ps)
     - 18.7, 18.2
     - 25.1, 25.9
     - 16.1, 15.1
   * - far-end eye height and width
     - 339 mV, 79.5 ps
     - 282 mV, 75.5 ps
     - 406 mV, 80.1 ps
   * - forwarded clock duty cycle at the far end (%)
     - 50.09
     - 49.81
     - 50.37
   * - clock-to-data skew, mean and largest (ps)
     - 0.8, 2.7
     - 1.6, 5.2
     - 0.7, 2.7

At tt the data driver takes 0.238 pJ/bit with its termination current and the serializer
0.0019 pJ/bit (its clock load is supplied by the bench). The forwarded clock's driver and last
2:1 cell take 0.261 pJ a UI, 0.016 pJ/bit over 16 lanes. ``ck1g5`` first rises 281 ps after
``rst`` falls at tt, and a word's first bit reaches the TX pad 439 ps after the ``ck1g5`` edge
that launches it.

RX data path
------------

Figures from ``benches/rx_path.sp`` on 2026-12-23, schematic: 104 PRBS7 bits at 0 to 350 mV
with 25 ps edges behind 50 ohm into 150 fF and the termination, both samplers, the divider, both
deserializers and eight kit flip-flops on ``ck1g5``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - wrong bits of 104
     - 0
     - 0
     - 0
   * - sampling instant after ``ck`` rises, even and odd (ps)
     - 7.9, 9.2
     - 10.5, 10.5
     - 6.5, 6.5
   * - sampler decision time for a full swing, worst (ps)
     - 34.5
     - 46.3
     - 27.6
   * - errors for a +-20 mV input, of 51 decisions
     - 0
     - 0
     - 0

At tt each sampler takes 0.0038 pJ/bit, the divider 0.00095 and each deserializer 0.0016, 0.012
pJ/bit together. The transient has no noise or jitter, so its passing window of about one UI
says nothing of the eye margin.

The sampler's trim thresholds come from the model's block runs, each threshold the middle of a
slow ramp's last 0 and first 1 with the input on 50 ohm (model bench, ``signoff sim
signoff/slice.toml model`` at each corner on 2026-12-22, schematic). The step is not uniform:
it is largest at the lowest codes, where the threshold moves 18.4, 19.1 and 22.1 mV a code
between codes 0 and 8 at tt, ss and ff, against 5.3, 6.6 and 5.7 mV a code between codes 16
and 24.

.. list-table::
   :header-rows: 1

   * - Trim threshold against ref (mV)
     - tt
     - ss
     - ff
   * - code 0
     - -203.7
     - -219.8
     - -225.7
   * - code 8
     - -56.5
     - -67.4
     - -49.2
   * - code 16
     - +4.5
     - +4.5
     - +0.8
   * - code 24
     - +46.5
     - +57.5
     - +46.5
   * - code 31
     - +82.5
     - +93.5
     - +82.5

Sampler under mismatch
----------------------

The sampler bench (``benches/sampler.py``, ``make sampler``) gives every transistor of a sampler
its own threshold shift (BSIM-CMG ``delvtrand``) drawn at 15 mV/sqrt(2) sigma, so each matched
pair differs by 15 mV sigma, for 30 fixed seeds. Each sampler's input sits on a 25 ohm source
at the reference level, its reference comes through 1 kohm onto 2 pF, its clock through a kit
inverter, and q drives a kit inverter. With cal set, the logic's successive approximation finds
the trim from the top bit, three decisions a step. With cal clear, the input offset at which the
trimmed sampler turns is then found to 0.125 mV. Figures from the sign-off run of ``.ci/run`` on
a clean clone of commit eae24f8 on 2026-12-22, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - worst residual offset after trim (mV), row at most 8
     - 15.6
     - 21.8
     - 16.5
   * - seeds with a residual
     - 30
     - 30
     - 30
   * - offset before trim, sigma and largest (mV)
     - 24.7, 66.0
     - 26.4, 78.0
     - 26.3, 78.0
   * - trim codes found
     - 10 to 25
     - 11 to 24
     - 9 to 24
   * - samplers outside the trim range
     - 0
     - 0
     - 0
   * - CPU s a corner
     - 320
     - 317
     - 261

The residual misses 8 mV at every corner and stands in ``signoff/pending``. Every residual lies
between zero and minus one trim step, because the search ends on the code below zero, and the
steps at the major carries are three normal steps (13.3 against 4.1 mV from code 15 to 16 at
tt), which mismatch widens to 24 mV. A bank of unit cells with thermometer top bits and a
one-step segment in cal mode brought the worst residual to 4.7, 6.2 and 5.7 mV in local runs
(``doc/attempts/sampler_offset_4.rst``), but it is not in the tree (design notes, Sampler trim
steps at the major carries).

RX clock path
-------------

The delay line is 24 loaded slvt stages a half behind a 2-fin input stage, with a 4-fin stage
and a 12/14-fin output stage driving about 10 fF of lane load. Its load is a thermometer of 94
equal units, each an slvt switch (3 fins) into an slvt gate capacitor (10 fins) on both halves
of one stage. The block's file holds the unit and the stage as subcircuits of their own, and
the line places 24 stages and 94 units. Unit k is switched in by pin
``u``\ k, which the code register drives high for every code from k, so the code runs from 0 to
94 and a step moves one pin. An edge in flight when a pin moves meets part of one unit at most
and lands between the delays of the old and the new code. Consecutive units alternate between
odd and even stages, which keeps ``ckd``'s duty cycle from moving with the code. At most four
units load a stage, so the clock still passes the line at the last code at ss with every wire
load doubled.

The line is measured by two benches (schematic, wire = 1, ``signoff sim`` at each corner on
2026-12-20 and 2026-12-21; the sign-off run's figures are in the README). The delay_line bench
steps through every code with the clock held between codes: each code gets two pulses of ``ck``
from kit inverters behind 100 ohm, a half period apart, and the second is measured, because a
rising edge straight after a rest runs late. The delay_tracking bench steps the code up and down
through every code on a running 6 GHz clock and runs the clock path from the pad (clock receiver
with the 17-lane fan-out and the line) at codes 0, 47 and 94 at the four corners of the supply
and temperature box. ``ckd`` and ``ckdb`` are loaded with the real ``rx_divider`` and kit
inverters, about 10 fF each. The duty cycles come from ``benches/clock_path.sp`` (the clock
receiver behind a 4 dB stand-in for the trace, its own delay line at code 47 and 17 more
delay-line input stages).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - delay-line range, clock held between codes (ps)
     - 231.56
     - 297.78
     - 203.25
   * - largest step (ps)
     - 2.943
     - 3.849
     - 2.560
   * - reversals
     - 0
     - 0
     - 0
   * - range on a running clock (ps)
     - 231.46
     - 297.91
     - 203.30
   * - clock path drift over the supply and temperature box at the lock code (ps)
     - 59.17
     - 67.15
     - 51.32
   * - headroom, range less one UI and twice the drift (ps)
     - 29.78
     - 80.28
     - 17.33
   * - edges more than a step off at code steps, runt pulses
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``ck`` and ``ckd`` duty cycle with 18 delay-line inputs (%)
     - 50.37, 50.66
     - 50.53, 50.93
     - 50.33, 50.52

The two tables agree within -0.18 to +0.27 ps at every code. No code step on a running clock
moved an edge further than a step or left a runt pulse at rx_divider's input, over every step
up and down (row delay_glitches). The banked line before the thermometer (a code register, fine
banks and coarse groups) misplaced 145 to 184 edges at the carries, the worst 5.6 to 9.9 ps
beyond a step, and the first line, with one code register, 47 with the worst 37 ps off (design
notes). At ss with every wire load doubled the static table spans 354.60 ps, largest step
4.68 ps, no reversal (delay_line bench, 2026-12-21). At ss the delay line at code 47 takes
0.025 pJ/bit (clock_path bench, 2026-12-20).

Detector path
-------------

Figures from ``benches/phase_detector.py`` in the sign-off run of ``.ci/run`` on a clean clone
of commit fbb37d6 on 2026-12-21, schematic, wire = 1: the clock from a 50 ohm source at the pad
through the clock receiver with its fan-out, started from the charge its coupling capacitor
settles to, the thermometer delay line held at code 47, the samplers' and
deserializers' input loads on ``ckd`` and ``ckdb``, the receiver copy, ``rx_divider`` and the
detector's word timing (``word_timing``); data through the coupled channel. The clock is
held at three phases near the expected zero (-0.12, 0 and +0.12 UI) for one period of a
128-bit pattern each (PRBS7 with one zero added, exactly eight words), each point a run of its
own, the middle point at the other word-clock phase. The eye centre comes from ``pad_rx`` against ``ref`` folded over every
bit, and each sampler's aperture (how long after its clock edge it effectively samples) from
short runs of the whole sampler at the corner. The offset is the detector's zero plus the
aperture against the eye centre, positive when the detector locks late, for the worse of the
two samplers with both word phases pooled. The zero's uncertainty is the jackknife standard
error over the eight word positions, scaled for the 50 to 55 of the pattern's 64 transitions
that the words hold; without that scaling it is 1.02, 0.39 and 0.70 ps. Two tt runs of
different bench states gave zeros 0.75 ps apart, so the printed uncertainty covers the
pattern, not changes of the bench. The charge pump is biased from a 42 fF capacitor switched
once a word, so its current follows the capacitors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - zero crossing from the eye centre, worse sampler, word phases pooled (ps)
     - +3.15 +- 0.42
     - +5.69 +- 0.23
     - +4.75 +- 0.36
   * - the other sampler (ps)
     - +2.84
     - +4.89
     - +4.53
   * - even sampler at word phase 0 and 1 (ps)
     - +3.16, +3.14
     - +7.72, +3.21
     - +6.99, +3.00
   * - eye centre uncertainty (ps)
     - 0.003
     - 0.016
     - 0.017
   * - eye width at the sampler input (UI)
     - 0.899
     - 0.863
     - 0.765
   * - gain (mV/ps a word)
     - 10.17 +- 0.73
     - 9.72 +- 0.64
     - 11.96 +- 1.23
   * - sampler aperture, even and odd (ps)
     - 10.18, 10.05
     - 13.56, 13.29
     - 7.93, 7.85
   * - overlapping UP and DN within a quarter UI of the zero
     - 0
     - 0
     - 0
   * - CPU s a corner
     - 1188
     - 1092
     - 1326

The zero crossing meets the 4 ps of row phase_offset at tt and misses it at ss and ff (pending,
six recorded attempts). The block bench's eye has no aggressors or supply noise, so it is wider
than the lane's.

Word timing
~~~~~~~~~~~

``word_timing`` (``circuits/word_timing.sp``) is built of kit cells on the lane's ``ckd``,
which it takes through one buffer, and on ``ck3`` and ``ck1g5`` from the lane's ``rx_divider``,
which it retimes to ``ckd`` behind two buffers each. A word flop halves ``ck1g5``, so a word is
eight ``ckd`` periods, and its last period is the last of a deserializer byte.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - ck
     - in
     - the lane's ``ckd``, one buffer input
   * - ck3, ck1g5
     - in
     - ``rx_divider``'s outputs
   * - det_en
     - in
     - detector enable from ``rx_lane``; while it is low the word clock stops, ``rst`` is held
       high, ``clk`` and ``sign_valid`` stay low and ``en`` is low
   * - decision
     - in
     - ``sign_comparator``'s output, one inverter input
   * - en
     - out
     - ``phase_detector``'s word enable, low for the last ``ckd`` period of each word, so that
       no transition into bits 14 and 15 is accepted
   * - phase
     - out
     - ``phase_detector``'s input phase, toggled inside each gap, so that consecutive words
       accept transitions of opposite parity
   * - clk
     - out
     - ``sign_comparator``'s clock, high for one ``ckd`` period from one period after the gap
       opens
   * - rst
     - out
     - ``charge_pump``'s reset, from the rise of ``clk`` to a little after the next rising edge
       of ``ckd`` (about 85 ps at tt and 90 ps at ss)
   * - sign
     - out
     - ``decision`` retimed by one kit flip-flop on ``ck1g5``, to ``rx_lane``
   * - sign_valid
     - out
     - high for one ``ck1g5`` cycle a word, so that ``rx_lane`` takes ``sign`` with the third
       byte after the word's first byte

In the model's detector block run (``ckd`` from a kit inverter, schematic, 2026-12-22), ``en``
falls 13, 53 and -11 ps from the ``ckd`` rise that opens the gap at tt, ss and ff, ``clk``
rises 216, 264 and 185 ps after it and ``rst`` falls 320, 384 and 281 ps after it. The
comparator holds each decision for a whole word, and the sign flop takes it on the ``ck1g5``
edge that carries the word's third byte, about one ``ckd`` period before the next decision,
so ``sign`` holds the word's decision across the next edge, at which ``rx_lane`` takes it.

The word_timing bench (``benches/word_timing.sp`` with ``golane/word_timing.py``, ``make
word-timing``) runs the block with ``rx_divider``, both samplers and deserializers, the detector
path and kit flip-flops on ``ck1g5`` in place of ``rx_lane``'s input flops, on 165 PRBS7 bits
while ``ckd`` walks from 34 ps early to about 10 ps late against the bit centres. It finds each
word's bits from the transitions that the detector accepted and compares every strobed sign with
the comparator's decision for the word that the strobe names. Figures of 2026-12-22, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - strobe after the word's first byte (bytes)
     - 3
     - 3
     - 3
   * - strobed signs unlike the word's decision, of 9
     - 0
     - 0
     - 0
   * - first accepted bit of a word, and bits over which transitions were accepted
     - 0, 14
     - 1, 13
     - 0, 13

The detector accepts transitions into bits 0 to 13 at tt only. At ss the enable gap reopens too
late for bit 0 of some words, and at ff it opens early enough to cut bit 13 of some words,
because the gap moves against the receiver copy's clock from corner to corner (design notes,
Detector window at ss and ff, and ``signoff/pending``, ``word_window``).

Mismatch spread
~~~~~~~~~~~~~~~

``make spread`` (``scripts/detector_spread.py``) runs the model's detector block run over 20
fixed seeds at each corner, every transistor of the data receiver, the receiver copy, the
detector, the pump and the sign comparator with its own ``delvtrand`` at 15 mV/sqrt(2) sigma.
Each seed's run holds two clock phases, each in two words of one accepted transition, so the
rising and falling zeros and the gain are fitted apart; the sign comparator's own input offset
is found from decisions at known inputs with the pump's capacitors on its inputs, and divided by
the gain. A seed's detector counts as working when its gain is at least half the nominal one
and its rising and falling zeros lie less than a UI apart. Figures of 2026-12-22, schematic,
written to ``model/detector_spread.txt``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - working seeds of 20
     - 20
     - 14 (3 give no zero, 3 under half the gain)
     - 20
   * - lock point for one transition a word, mean and sigma (ps)
     - -4.52, 10.80
     - -5.01, 12.72
     - -2.76, 9.17
   * - of it the path without the comparator, sigma (ps)
     - 1.53
     - 2.70
     - 1.32
   * - sign comparator's input offset, sigma (mV)
     - 35.8
     - 40.5
     - 34.8
   * - gain, mean (mV/ps a transition) and sigma
     - 3.54, 21%
     - 3.41, 20%
     - 4.22, 23%

The comparator's offset is more than twice the 15 mV of the architecture's budget, because its
latch PMOS pair is amplified into the input (17.5 mV for one sigma on either device at tt,
10.5 mV on either input device), and at ss six of 20 detectors do not work. Both stand open
(``detector_mismatch`` in ``signoff/pending``). The comparator-offset runs set the pump's nodes
through ngspice's ideal switch, which a kit transmission gate has not yet replaced
(``spread_switch``). The model draws each lane's lock offset from the path's sigma and its
comparator's offset from the comparator's sigma, over the working seeds.

Lane
----

The lane bench (``benches/lane.py`` with ``benches/lane.sp``) carries PRBS7 from kit flip-flops
on ``ck1g5`` through the serializer, driver, pads and channel to the samplers, deserializers and
kit flip-flops on the RX ``ck1g5``, and the forwarded clock through ``tx_final_mux``, its driver,
pads and channel to the clock receiver and the delay line. Both aggressors of each trace switch
on their own PRBS7 phases with 20 ps edges, 16 neighbouring drivers switch on the TX die's
supply from more than 5 ns before the first compared bit, the clock receiver carries 17 more
delay-line input stages, and the detector path runs from the end of reset, as in data mode.
Each corner runs as two ngspice processes with their own settle and their own PRBS7 phases.
The bench prints the errors over the compared bits, the eye at the sampler input folded over
every compared bit, the data-mode energy with the detector path counted and the forwarded-clock
path divided by 16, the TX die's supply ripple, the detector's sign balance and each sampler's
decision time from eye centre.

Figures from the lane bench in the sign-off run of ``.ci/run`` on a clean clone of commit
eae24f8 on 2026-12-22, schematic (the model's eye from the model), trapezoidal integration at reltol 5e-4 with a 2 ps largest
step, the kit cells as capacitance-only netlists, the hand-written thermometer delay line held
at its code (units of one stage and pin level merged, design notes, Held delay line) and the
detector's word timing (``word_timing``), all three lane runs and the other benches side by
side on eight cores (so the CPU seconds a bit carry that load). The delay and trim codes are
those that both dies' logic found on the model at the same corner, on the reference lane of the
model's training case (Model at every corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - delay code, even and odd trim codes (from the model)
     - 29, 15, 15
     - 33, 15, 15
     - 43, 15, 15
   * - PRBS7 errors, bits compared
     - 0 of 256
     - 0 of 256
     - 0 of 256
   * - eye height and width at the sampler input
     - 206.7 mV, 0.828 UI
     - 162.3 mV, 0.703 UI
     - 214.9 mV, 0.844 UI
   * - the model's eye on the same bits, height and width
     - 208.2 mV, 0.828 UI
     - 181.9 mV, 0.750 UI
     - 208.6 mV, 0.859 UI
   * - model's eye width against the lane's (row model_agreement, within 20%)
     - 0.00%
     - +6.67%
     - +1.85%
   * - even and odd decisions from eye centre (ps)
     - -14.93, -14.96
     - -13.48, -13.25
     - -19.33, -19.28
   * - data-mode energy, detector on (pJ/bit)
     - 0.315
     - 0.252
     - 0.415
   * - of it the detector path (pJ/bit)
     - 0.027
     - 0.021
     - 0.037
   * - ripple on the TX die's supply (mV peak to peak)
     - 4.6
     - 3.5
     - 6.3
   * - share of detector signs reading 1
     - 0.14 of 14
     - 0.00 of 14
     - 0.00 of 14
   * - CPU seconds a compared bit, settle included
     - 11.46
     - 11.05
     - 11.18

The model's eye is its own line equation (``benches/model_eye_tb.sv``, with the lane model's
pulse, crosstalk and ripple from the same corner's block runs) folded on the bits and aggressor
bits that the transistor runs sent, each part's bits placed from where its eye lies in the
transistor run. It agrees with the lane's within 0.0, +6.7 and +1.9% in width at tt, ss and ff (row
model_agreement, at most 20%). The model's eye is the wider and taller at ss, because the
serializer's final 2:1 cell makes one bit of each pair shorter (crossings of even and odd bits
82.1 and 78.3 ps apart at tt and ss against a UI of 83.3 ps), which the model, launching every
bit on one grid, leaves out (design notes, The TX's even and odd bits left out of the model).

The samplers decide -14.9, -13.5 and -19.3 ps from the eye centre of this table, the phase of the best vertical
opening, which lies well after the middle of the crossings because the pulse peaks late. The
detector locks on the crossings, and from them ``ckd`` rises 9.1, 15.3 and 11.1 ps before the
middle of the crossing spread in the sign-off run of commit 03f345b, where the model puts its
clock edge 7.7, 10.6 and 5.7 ps before the mean crossing plus half a UI (design notes, Model
timing read against the wrong centre).

One lane run at ss with the wire loads doubled (``signoff sim signoff/slice.toml lane --corner ss
--at wire=2``, 2026-12-22, before the block runs' drift pairing was mended, so its model stage
drifted the clock the wrong way) gave 0 errors in 256 bits, an eye of 140.3 mV and 0.609 UI at
the sampler input and 0.262 pJ/bit at the model's codes 43, 14 and 14; the model's eye there is
0.750 UI, 23.1% wider, by the even and odd split of 8.3 ps.

Before the codes came from the model, a transistor procedure
set them (codes 65, 61 and 51, sign-off run of commit fbb37d6): the decisions lay -3.4 to +0.4 ps
from eye centre, the eye at the sampler input read 205.3, 164.0 and 212.7 mV and 0.828, 0.719
and 0.859 UI, and the energy 0.327, 0.260 and 0.419 pJ/bit, so the shorter line at the model's
codes saves about 0.01 pJ/bit. That procedure is retired. The lane runs at a 2 ps largest step
again, because the ff process at code 43 stopped at 2.5 ps (design notes, Lane stopped before
its stop time). The sign balance shows where the detector's zero lies against the samplers'
decisions; the phase_detector bench measures that offset (Detector path).

In the sign-off run of commit 70a74d9 (2026-12-22, schematic, trapezoidal integration at reltol
3e-4 with a 2 ps largest step), the model's codes were 27, 34 and 44 with trims 15 and 15, and
the lane gave 0 errors in 256 bits at each corner, an eye of 207.2, 162.5 and 215.2 mV and
0.828, 0.703 and 0.844 UI at the sampler input, the model's eye 0.0, +6.7 and +1.9% wider, and
0.314, 0.252 and 0.416 pJ/bit. The samplers decided -19.9, -10.3 and -17.3 ps from the eye's
best vertical opening, and each of the 14 detector decisions of each corner read early (sign
balance 0.000).

A transient run has no device noise, so 0 errors in 256 bits shows that the eye is open, not a
low error rate. The plots show the eye at the sampler input over the compared bits of each run's
first process, drawn by ``scripts/plot_lane_eye.py`` (``make plots``) from the tt and ss runs
of the table above at the model's codes (one process's 128 bits, so the height printed in a plot can exceed the
table's, which folds both processes).

.. image:: img/lane_eye_tt.png

.. image:: img/lane_eye_ss.png

Supply noise
------------

The TX die's supply comes through 30 mohm and 0.3 nH of package to 2 nF of on-die decoupling,
with a damping branch of 0.4 ohm and 6 nF that holds the tank's Q near 1 (``benches/lib/tx_supply.sp``).
A 50 mA step on this network droops the die by 11 to 12 mV (schematic of the network alone, an ngspice
run of the network with an ideal current step, not of the lane). The lane bench states the ripple
of the die supply while the 16 neighbours switch.

Logic
-----

The logic of each die is SystemVerilog in ``rtl/``, hardened in four slices: ``rx_lane`` and
``tx_lane`` (one per physical lane, 18 each) and ``rx_control`` and ``tx_control`` (one per die).
Every signal that crosses a slice boundary is registered on both sides. Each ``rx_lane`` runs on
the ``ck1g5`` of its own ``rx_divider`` and hands its words through a 4-entry buffer to the common
RX word clock; each ``tx_lane`` runs on its own serializer's ``ck1g5`` and takes its words through
a 4-entry buffer from the core's word clock. Commands from ``rx_control`` reach a lane with a
toggle handshake, and the lane's results come back with another.

The RX die leads training and the TX die follows over the sideband, one data wire and its clock
in each direction at 375 Mb/s. A frame holds 32 bits (type, lane, payload, even parity), sent
from its top bit, which is always one, with two idle bits after it. Every frame from the RX die
is acknowledged, and one that is not is sent again up to three times.

.. list-table:: Training states
   :header-rows: 1
   :widths: 14 56 30

   * - State
     - Action
     - Time-out (word clocks)
   * - reset
     - held for 64 word clocks after the die reset
     - none
   * - link-up
     - HELLO until acknowledged
     - 1024
   * - calibration
     - both samplers of every lane searched with ``cal`` set, 5-bit successive approximation,
       512 decisions a step; a sampler whose result sits at code 0 or 31 on the wrong side is out
       of range
     - 1024
   * - deskew
     - the code starts at 47 and steps one code at a time on a majority of 8 signs, signs of
       words with no transition ignored; locked on 3 reversals in 4 steps
     - 1536 (unlocked lanes fail, training goes on)
   * - UI measurement
     - from the lock code through the middle of the range to the next lock point; the distance
       is one UI in codes (0 when the walk finds no second lock point, and the guard then takes
       the widest UI measured on any lane)
     - 1920
   * - margin check
     - the code stepped each way until the PRBS7 checker sees an error (20 words a code); a lane
       whose lock lies closer than ceil(0.07 UI) codes to an end of its pass range fails
     - 1536
   * - repair
     - more than two failing lanes: the link is flagged and never enters data mode; otherwise the
       map is sent
     - 512
   * - marker
     - eight words of ones and one of 0x0001 on every lane; bit slip and buffer delay set from it;
       a mapped lane that has not seen it at the time-out fails, and training returns to repair
     - 512
   * - PRBS check
     - 512 words of PRBS7 checked on every mapped lane; a lane with errors fails, and training
       returns to repair, so the map, marker and check run again
     - 768
   * - data
     - scrambled data from word 520 after the marker, marked valid from the cycle the link is
       up; tracking continues at one step per 16 words at most, clamped at codes 0 and 94, a
       lane that pins flagged
     - none

A time-out other than the deskew one sends the link to the failed state with the state that
timed out recorded. The lane map puts logical lane k on the k-th physical lane that has not
failed, so two failing lanes use both spares.

Figures from the logic bench in the sign-off runs of commits 03f345b (2026-12-21) and eae24f8
(2026-12-22), which gave the same figures (model, with
the parameters of its own block runs at tt, logic under Verilator 5.046):

.. list-table::
   :header-rows: 1
   :widths: 52 48

   * - Case
     - Result
   * - every lane healthy (seed 11)
     - data mode after 5.744 us, 256 words on all 16 logical lanes equal
   * - two lanes with their signs stuck (seed 12)
     - both repaired onto the spares, data mode after 6.341 us, 256 words equal
   * - three lanes with their signs stuck (seed 13)
     - all three flagged, link failed, no data mode
   * - an even sampler 120 mV off (seed 14)
     - flagged out of trim range and repaired, data mode after 5.705 us, 256 words equal
   * - a lane whose detector sign sticks after the margin check (seed 15)
     - the lane walks off, fails the PRBS check and is repaired; map, marker and check run again,
       data mode after 7.013 us, 256 words equal
   * - sideband delay 0, 333, 666 and 999 ps, every divider's start phase set (seeds 21 to 24)
     - data mode after 5.502 to 6.337 us in every case, 128 words equal
   * - all-zero core words with 57 ps of clock-path drift (seed 31)
     - 4,096 words equal, no lane pinned

The model is real-number SystemVerilog in ``model/`` that works bit by bit: each sample is the
sum of the pulse response at the sampling instant over the bits before it, with both
neighbours' crosstalk, the TX supply ripple, the sampler's offset, trim table and aperture, and
seeded noise and jitter (1 mV and 0.5 ps rms unless a case sets them). Each lane's ``ckd`` edges
follow the delay table interpolated at the code that ``code_u`` holds, and each accepted
transition's UP width comes from the crossing time of the same sum. Its parameters come from
block runs of the transistor blocks that the bench makes first (``golane/block_runs.py``); at
tt in the same run:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Parameter (schematic block runs at tt)
     - Value
   * - pulse peak at the RX pad, isolated one, and the largest crosstalk of one neighbour
     - 266.9 mV, -5.3 mV
   * - forwarded clock flight time, driver input to RX clock pad
     - 102.2 ps
   * - clock pad to ``ckd`` at codes 0, 47 and 94
     - 143.0, 249.0, 375.0 ps
   * - sampler threshold at trim codes 0, 16 and 31
     - -203.7, +4.5, +82.5 mV
   * - sampler aperture after ``ckd``
     - 8.4 ps
   * - detector gain a transition, its own zero, polarity
     - 3.89 mV/ps, -7.7 ps, high when late
   * - TX die supply ripple
     - 8.0 mV peak to peak at 94.5 MHz
   * - clock path at code 47, 0.735 V and 0 C, and 0.665 V and 105 C, from the corner's
     - -14.7, +36.1 ps
   * - ``ckd``'s rising edge, 30 to 70 % of the supply
     - 23.1 mV/ps

The detector's zero and gain rest on a linear fit of three words whose middle word sits about
26 mV off the line through the other two, so both are known to a few picoseconds and about 15%
only. The block runs also give the clock path's delay at code 47 at both ends of the supply and
temperature range (0.735 V and 0 C, 0.665 V and 105 C), less the table's, and the slope of
``ckd``'s rising edge. The block runs, drift included, cost 202 to 272 CPU s a corner in runs of
their own against 240 (``doc/attempts/block_runs_cpu_4.rst``, ``signoff/pending``,
``block_runs_cpu``).

Model at every corner
---------------------

The model bench (``python3 benches/lane.py --model``, ``make model``) makes the block runs at its
corner and then runs four cases of both dies' logic on the model, each from reset:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Case
     - What it holds
   * - training (seed 41)
     - lane 7's detector sign stuck, so one lane is repaired; lane 0 has no skew and no offset
       and gives the transistor lane its codes
   * - drift, slowing (seed 42)
     - trained with the clock path at its delay at 0.735 V and 0 C, then 3,072 data words while
       the path slows to its delay at 0.665 V and 105 C over 1.5 us
   * - drift, speeding up (seed 43)
     - the same the other way round
   * - mismatch (seed 44)
     - every lane's lock moved by its detector's mismatch, drawn from the detector's recorded
       spread at the corner, and both samplers' offsets drawn and trimmed; no lane may be
       repaired

Every lane's skew is drawn within 40 ps either way and every sampler's offset at 15 mV rms
before trim. Supply and temperature scale the whole clock path by the drift of code 47, from the
end that training saw to the other. In the mismatch case each lane's sign comparator draws its
offset at the comparator's recorded sigma, which adds to the pump's charge, and its lock point
moves by a draw at the recorded sigma of the path without the comparator (Detector path,
Mismatch spread). The receivers' lock sigma from the specification's 15 mV over the slopes of
the edges they slice, the line's lone edge at the data receiver and ``ckd``'s edge halved by the
attenuator at the receiver copy, is printed beside it for comparison.

Figures from the model bench in the sign-off run of ``.ci/run`` on a clean clone of commit
eae24f8 on 2026-12-22 (model, parameters from schematic block runs at the same corner, logic
under Verilator 5.046):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - training with one lane repaired (us)
     - 6.574
     - 6.592
     - 6.819
   * - clock path at code 47, 0.735 V and 0 C, and 0.665 V and 105 C, from the corner's (ps)
     - -14.71, +36.09
     - -60.28, 0
     - 0, +42.97
   * - word errors and pinned lanes while drifting, both ways, over 6,144 words
     - 0, 0
     - 0, 0
     - 0, 0
   * - line's edge at the RX pad (mV/ps), receivers' lock sigma (ps)
     - 4.72, 3.43
     - 3.79, 4.43
     - 4.79, 3.27
   * - healthy lanes repaired or flagged, all cases
     - 0
     - 0
     - 0
   * - lock sigma drawn for the mismatch case: path (ps) and comparator (mV)
     - 1.53, 35.8
     - 2.70, 40.5
     - 1.32, 34.8
   * - smallest pass range in the mismatch case (UI)
     - 0.722
     - 0.654
     - 0.732
   * - one UI in codes, mismatch case
     - 31 to 36
     - 24 to 27
     - 35 to 41
   * - reference lane's delay code and trims
     - 29, 15 and 15
     - 33, 15 and 15
     - 43, 15 and 15

The smallest pass range at ss, 0.654 UI, lies above the 0.63 UI that the 0.07 UI guard, the
lock spread, a code of scan grid and half a code of dither need (architecture, Margin check in
training). The cases hold 18 lanes each, so the mismatch case draws 18 lock offsets a corner,
which shows the spread at about one sigma in 18 and not its tail, and a detector that does not
work under mismatch, as six of 20 did at ss, is not modelled. The receivers' part of the lock
sigma from the specification's pair sigma, 3.9 ps at ss at the data receiver, is about twice
the architecture's 1.9 ps, which assumed an edge of 8 mV/ps at the pad; the recorded spread of
the whole path without the comparator is 2.7 ps at ss.

.. image:: img/training_trace.png

The trace shows every lane's code from reset to data mode in the training case at tt
(``scripts/plot_training.py``, ``make trace``, from a ``signoff sim`` run of the model bench at
tt on 2026-12-21 with the parameters of its own block runs). The deskew loop starts every lane
at code 47 (lane 7, whose sign is stuck, walks to code 94), the UI measurement walks each lane
to its next lock point and back, the margin check steps each lane from its lock each way to the
first error, lane 7 is repaired, and tracking continues through the marker and the check.

The reset test (Icarus) holds both dies in reset and releases them while watching every output:
0 of 2,348 output bits unknown.

Statistical margin
~~~~~~~~~~~~~~~~~~

The model bench also builds the statistical eye of one lane from the same block runs
(``budget/statistical_eye.py``, numpy and scipy). Each cursor of the pulse response is a
two-point distribution of equiprobable bits, since data mode is scrambled; the two neighbours'
edge pairs add as independent streams, the TX ripple scales the lane's own pulses as the model
applies it, and the sampler's noise and a residual offset of 8 mV of the worse sign are added.
On the timing side the lane samples at the detector's lock point (the mean crossing plus half a
UI, the block runs' detector zero and the samplers' aperture), with random jitter, the RX
supply's ripple through the clock path, the loop's dither between two codes and each lane's lock
spread. The timing margin is twice the distance from the worse sampler of a lane at three sigma
of lock spread to the nearer edge of the bathtub at an estimated error rate of 1e-12. These
figures are estimates from the model under the assumptions below, not error rates that any run
has shown.

.. list-table:: Assumptions
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value
     - Basis
   * - sampler input noise
     - 1.0 mV rms
     - assumed, the figure the model draws
   * - residual sampler offset
     - 8 mV, worse sign
     - the specification's limit after trim
   * - random jitter of data and clock, TX clock jitter over the clock path
     - 0.3 and 0.5 ps rms, 0.01 ps/sqrt(ps)
     - assumed; jitter common to data and forwarded clock cancels except over the clock path's
       delay at code 47
   * - RX supply ripple
     - the TX die's ripple from the block runs, sinusoidal
     - assumed equal to the TX die's, through the clock path at a delay exponent of 1.7
       (architecture, Tracking)
   * - lock spread
     - 3.04, 4.49 and 2.41 ps sigma at tt, ss and ff
     - the detector's recorded spread: the path's sigma with the comparator's offset over the
       pump's gain and 3.5 accepted transitions a word
   * - tracking dither
     - one code
     - the block runs' mean code step

.. list-table:: Figures from the model bench in the sign-off run of commit eae24f8 (model)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - timing margin at an estimated 1e-12 (UI), stretch row at least 0.25
     - 0.360
     - 0.108
     - 0.444
   * - bathtub opening at 1e-12 (UI)
     - 0.606
     - 0.477
     - 0.626
   * - lock point from the bathtub's centre (ps)
     - +0.87
     - -1.16
     - +0.25
   * - random jitter, RX supply jitter amplitude (ps)
     - 0.60, 2.41
     - 0.61, 3.13
     - 0.60, 2.14

In the sign-off run of commit 70a74d9, whose detector block run times the pump and comparator
with ``word_timing`` in place of bench sources on the tt timing, the fitted pump gain fell
(3.21 against 3.89 mV/ps a transition at tt), the lock spread grew to 3.53, 5.53 and 2.95 ps
sigma, and the margin read 0.330, 0.036 and 0.404 UI at tt, ss and ff with the same bathtub
openings (model).

At ss the margin misses the stretch row's 0.25 UI. The bench reference, a quarter of the
supply, lies 18 to 24 mV above the middle of the received eye; with it at the middle, a run of
the budget on the block runs of commit 03f345b, with the lock spread taken from the receivers'
edge slopes, read 0.25 UI at ss (design notes, Reference above the middle of the eye). The bathtubs
and the statistical eyes are drawn by ``scripts/plot_budget.py`` (``make budget``) from the
model bench's block runs of the sign-off run of commit 03f345b, which give the budget's figures
of the run of eae24f8 exactly (that run's folders were not kept):

.. image:: img/bathtub.png

.. image:: img/statistical_eye.png

Crossed corners
---------------

The locked corners pair the slow process with 105 C and the fast one with 0 C, with the
passives moving alike. Each block's shortest bench also ran at the crossings that the
specification's ranges allow (``make crossed``, ``benches/crossed.toml``, schematic, the model
bench's training figures from the model): ss at 0.665 V and 0 C, ff at 0.665 V and 105 C, and
ss and ff with the passives at the other end of their spread. The runs of 2026-12-22 and
2026-12-23 gave 0 wrong bits in every deck, the delay line kept its range above 203 ps with no
reversal, the clock receiver's duty cycle stayed within 49 to 51%, and the model bench met
training_time, model_failures, drift_word_errors, drift_pinned and margin_repairs at all four
crossings. These did not hold:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Figure
     - Value
   * - ss, passives 20% low; ff, passives 20% high
     - forwarded clock's duty cycle at the far end (tx_path deck), 49 to 51%
     - 47.98%, 51.73% (``ckd`` behind it 49.65%, 50.78%)
   * - ss, passives 20% low
     - smallest pass range in the mismatch case, about 0.63 UI needed
     - 0.615 UI (no healthy lane repaired on 2026-12-23, one on 2026-12-22)
   * - ss, 0.665 V, 0 C; ss, passives 20% low
     - timing margin at an estimated 1e-12 (stretch, at least 0.25 UI)
     - 0.143, 0.005 UI (0.036 at ss)

The first two stand in ``signoff/pending`` (``crossed_*``), and the stretch row gates
nothing. The design notes (Crossed corners) give every figure.

Register map
------------

Registers of ``rx_control`` are read and written at the RX word clock; a read returns one clock
after the address. Unused addresses read 0.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Address
     - Name
     - Fields
   * - 0x00
     - control
     - [0] retrain (write 1; reads 0)
   * - 0x01
     - status
     - [3:0] state, [4] link up, [5] link failed, [9:6] state that timed out, [10] timed out,
       [15:11] failing lanes
   * - 0x02
     - map
     - [4:0] first failing lane, [5] valid, [10:6] second failing lane, [11] valid
   * - 0x03
     - time-out scale
     - [3:0] n: every time-out and the acknowledgement wait multiplied by 2^n
   * - 0x04
     - sideband
     - [7:0] frames resent, [15:8] frames received with bad parity
   * - 0x10 + 4n
     - lane n code
     - [6:0] live code, [14:8] lock code, [16] locked, [17] pinned, [21:20] word delay,
       [22] marker seen, [28:24] logical lane (31 unmapped)
   * - 0x11 + 4n
     - lane n range
     - [6:0] pass range low, [14:8] pass range high, [22:16] one UI in codes
   * - 0x12 + 4n
     - lane n trims
     - [4:0] even trim, [12:8] odd trim, [16] even out of range, [17] odd out of range
   * - 0x13 + 4n
     - lane n failure
     - [2:0] failure code, [8] repaired, [9] flagged, [31:16] PRBS check errors

Failure codes: 0 none, 1 sampler offset beyond the trim range, 2 no deskew lock, 3 lock inside
the margin guard, 4 errors in the PRBS check, 5 pinned in data mode, 6 no marker.

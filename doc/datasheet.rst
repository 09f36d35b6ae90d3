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
350 mV. The forwarded clock leaves through an identical serializer, with its inputs tied to
1010, and an identical driver, so it is edge-aligned with the data at the TX pads.

On the RX die an AC-coupled clock receiver restores CMOS ``ck`` and ``ckb`` for the delay lines
of all 18 lanes. Each lane's delay line gives ``ckd``. Two PMOS-input StrongARM samplers decide
on the rising edges of ``ckd`` and ``ckdb`` against a reference near 175 mV, each 1:4
deserializer hands four bits to the logic at 1.5 GHz, and ``rx_divider`` makes the 3 GHz and
1.5 GHz clocks. During training the data receiver, its copy on the clock, the phase detector,
the charge pump and the sign comparator give the logic one sign a word, and the logic steps the
delay code until the signs dither. In data mode the detector path is gated off.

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
     - ck, ckb, code0 to code6, ckd, ckdb, vdd, vss
     - coarse stages with thermometer control, switched MOS-gate fine loads
   * - ``sampler``
     - in, ref, ck, cal, trim0 to trim4, q, vdd, vss
     - PMOS-input StrongARM with set-reset latch, 5-bit trim, input select for calibration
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
     - one current onto C during UP and onto 2C during DN
   * - ``sign_comparator``
     - vup, vdn, clk, sign, vdd, vss
     - clocked comparator at the word clock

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

Figures from ``benches/tx_path.sp`` on 2026-12-19, schematic: kit flip-flops on ``ck1g5``
launch 64 PRBS7 bits into the serializer, the driver and pad drive an ideal 50 ohm line into a
second pad and 50 ohm, and the forwarded-clock instance runs beside it.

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
     - 414.1
   * - output resistance from the DC high level (ohm)
     - 48.9
     - 61.2
     - 38.8
   * - far-end rise and fall, 20 to 80% (ps)
     - 18.7, 18.2
     - 25.1, 25.8
     - 16.1, 15.1
   * - far-end eye height and width
     - 339 mV, 79.3 ps
     - 282 mV, 75.3 ps
     - 406 mV, 80.0 ps
   * - forwarded clock duty cycle at the far end (%)
     - 50.20
     - 50.02
     - 50.42
   * - clock-to-data skew, mean and largest (ps)
     - 0.9, 3.1
     - 1.7, 5.3
     - 0.8, 2.9

At tt the data driver takes 0.238 pJ/bit with its termination current and the serializer
0.0019 pJ/bit (its clock load is supplied by the bench). The forwarded clock's driver and
serializer take 0.264 pJ a UI, 0.017 pJ/bit over 16 lanes. ``ck1g5`` first rises 282 ps after
``rst`` falls at tt, and a word's first bit reaches the TX pad 439 ps after the ``ck1g5`` edge
that launches it.

RX data path
------------

Figures from ``benches/rx_path.sp`` on 2026-12-19, schematic: 104 PRBS7 bits at 0 to 350 mV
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
     - 7.7, 9.1
     - 10.4, 11.7
     - 6.4, 6.4
   * - sampler decision time for a full swing, worst (ps)
     - 34.6
     - 46.4
     - 27.7
   * - errors for a +-20 mV input, of 51 decisions
     - 0
     - 0
     - 0
   * - trim threshold at codes 0, 16 and 31 (mV)
     - -87.3, +5.5, +82.1
     - -87.0, +6.8, +90.3
     - -87.6, +4.6, +82.3
   * - mean trim step (mV)
     - 5.46
     - 5.72
     - 5.48

At tt each sampler takes 0.0038 pJ/bit, the divider 0.00095 and each deserializer 0.0016, 0.012
pJ/bit together. The transient has no noise or jitter, so its passing window of about one UI
says nothing of the eye margin.

RX clock path
-------------

Figures from ``benches/delay_line.sp`` (every code on a running 6 GHz clock) and
``benches/clock_path.sp`` (the clock receiver behind a 4 dB stand-in for the trace, with its own
delay line at code 64 and 17 more delay-line input stages) on 2026-12-19, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - delay-line range (ps)
     - 159.4
     - 187.3
     - 148.1
   * - largest step (ps)
     - 2.13
     - 2.29
     - 2.23
   * - reversals
     - 0
     - 0
     - 0
   * - delay at code 0 and 127 (ps)
     - 221.0, 380.5
     - 304.9, 492.3
     - 168.3, 316.3
   * - ``ck`` and ``ckd`` duty cycle with 18 delay-line inputs (%)
     - 50.37, 49.86
     - 50.54, 49.69
     - 50.33, 50.03
   * - clock receiver delay (ps)
     - 30.9
     - 39.6
     - 25.4

At tt the clock receiver takes 0.0075 pJ/bit, 0.00047 pJ/bit over 16 lanes, and the delay line
0.0166 pJ/bit. From 0.735 V to 0.665 V at the ff process and 0 C the delay line's delay grows by
28 ps at code 0 and 44 ps at code 127, which a frozen code does not follow (see the design
review, S1).

Lane
----

The lane bench (``benches/lane.py`` with ``benches/lane.sp``) carries PRBS7 from kit flip-flops
on ``ck1g5`` through both serializers, drivers, pads and channels to the samplers,
deserializers and kit flip-flops on the RX ``ck1g5``, with both aggressors of each trace
switching on their own PRBS7 phases with 20 ps edges, 16 neighbouring drivers switching on the
TX die's supply from 5 ns before the first compared bit, and 17 more delay-line input stages on
the clock receiver. It prints the errors over at least 254 compared bits, the eye at the sampler
input, the data-mode energy with the forwarded-clock path divided by 16, the detector path's
training energy, the TX die's supply ripple and the share of ones among the detector's signs.
The first full run at tt (code 72, the blocks of commit e8a115e, 2026-12-19, schematic) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - PRBS7 errors, bits compared
     - 0 of 264
   * - eye height and width at the sampler input
     - 208 mV, 0.83 UI
   * - data-mode energy, forwarded-clock path over 16 lanes
     - 0.279 pJ/bit
   * - detector path in training
     - 0.022 pJ/bit
   * - ripple on the TX die's supply with 16 neighbours switching
     - 4.5 mV peak to peak
   * - share of detector signs reading 1
     - 16 of 16

A transient run has no device noise, so 0 errors in 264 bits shows that the eye is open, not a
low error rate. The lane bench is not yet part of the sign-off, because one run takes over an
hour, and its rows stay in ``signoff/pending``.

Supply noise
------------

The TX die's supply comes through 30 mohm and 0.3 nH of package to 2 nF of on-die decoupling,
with a damping branch of 0.4 ohm and 6 nF that holds the tank's Q near 1 (``benches/lib/tx_supply.sp``).
A 50 mA step on this network droops the die by 11 to 12 mV (schematic of the network alone, an ngspice
run of the network with an ideal current step, not of the lane). The lane bench states the ripple
of the die supply while the 16 neighbours switch.

Register map
------------

The register block belongs to the logic, which is not built yet.

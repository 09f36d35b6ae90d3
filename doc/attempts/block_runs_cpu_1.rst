Block runs cost, attempt 1: the first complete set of runs
==========================================================

Target: at most 240 CPU s a corner for every block run of the real-number model together
(clock path, detector, samplers, supply, channel and pump bias).

Design: six ngspice processes, two at a time with one thread each, at the lane's solver
(trapezoidal at reltol 5e-4, 2 ps largest step). The clock run starts its clock at 0.6 ns,
lets the receiver's coupling settle for 2 ns at code 0 and then holds each of the eight later
codes for the pins' settle, two rising launches and the code's delay bound, 7.90 ns in all. The
detector run drives the detector path with the kit-cell word logic and its divider
(``detector_logic``) for three words, 5.1 ns. The samplers take 16 decisions on each trim
ramp and on the aperture sweep.

Runs: ``python3 -m golane.block_runs`` at tt through the local runner with the kit files of a
sign-off run (schematic, wire = 1), 2026-12-21. The first four runs stopped on the sampler
figures (trim ramps that did not turn, an aperture sweep that did not turn once). The fifth
completed and is the tt parameter folder ``build/blocks/tt5``.

Result, CPU s by run of the completed run:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU s
   * - clock path
     - 148.6
   * - detector
     - 127.3
   * - samplers
     - 43.5
   * - supply
     - 20.4
   * - channel
     - 16.7
   * - pump bias
     - 10.8
   * - all
     - 367.9

Figures at tt: pulse peak 266.9 mV, flight 102.2 ps, clock path 142.5, 248.9 and 375.0 ps at
codes 0, 47 and 94, ``ckd`` duty cycle 50.30 %, trim step 9.15 mV a code, aperture 7.36 ps,
detector gain 3.40 mV/ps with its zero at -6.23 ps (fit residual 4.95 mV), ripple 7.99 mV
peak to peak at 94.5 MHz.

What the runs show: the clock and detector runs take three quarters of the total. The first
detector word runs from the pump's long start-up reset and reads about 90 mV high, so the
three-word fit leans on it. Words 2 and 3 alone give 2.41 mV/ps and a zero near -9.7 ps.

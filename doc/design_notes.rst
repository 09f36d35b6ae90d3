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
   (``rshunt``), which adds 0.7 nA a node. A run whose step still collapses is repeated once at a
   tighter tolerance.

Run cost
   The lane runs at about 110 CPU seconds for each nanosecond simulated on this machine, so a
   256-bit run takes close to an hour, against the target of one CPU second a bit. Nearly all of
   it is the evaluation of the BSIM-CMG devices (about 13 us a device and iteration). The cost is
   not fixed yet and stands in ``signoff/pending``.

Latency convention
   ``golane.bits.compare`` takes ``received[k] = sent[k - latency]``, while the lane's received
   stream starts after the first sent bit, so no latency in the search matched and the tests of
   ``golane.lane`` failed. The lane passes the received stream in the first place.

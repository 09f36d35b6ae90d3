Block runs cost, attempt 2: one launch a code, a fourth detector word
=====================================================================

Target: as in attempt 1.

Change: the clock run holds each code for the pins' settle, one rising launch and the code's
delay bound, and only the last code half a period longer for a falling edge, which gives the
duty cycle at code 94 alone. The run shrank from 7.90 to 7.17 ns. As a separate trial, the
detector run took a fourth word (6.43 ns), so that the fit no longer leans on the first word.

Runs: the block runs at tt through the local runner, as in attempt 1, 2026-12-21.

Result, CPU s by run:

.. list-table::
   :header-rows: 1

   * - Run
     - Attempt 1
     - Attempt 2
   * - clock path
     - 148.6
     - 139.2
   * - detector
     - 127.3
     - 156.2 (four words)
   * - samplers
     - 43.5
     - 42.1
   * - supply
     - 20.4
     - 23.6
   * - channel
     - 16.7
     - 12.5
   * - pump bias
     - 10.8
     - 12.0

The four-word run failed in the fit (the words were not both clearly early and clearly
late) and cost 29 s more, so it was taken out again. With the three-word detector the runs
come to about 360 CPU s at tt. The supply, channel and bias runs did not change between the
attempts.

What was kept: one launch a code in the clock run. The detector stays at three words.

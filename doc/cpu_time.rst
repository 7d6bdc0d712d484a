CPU time
========

Each run is one ngspice process on one thread. The whole-circuit benches run at a 50 ns print
step, which is also their largest time step, and with the KLU solver and ``chgtol=1e-15``. The
times below are the wall time of each run in one ``signoff run signoff/himosc.toml`` on an 8-core
machine with eight runs at once, read from the run folders' file times.

Step and solver checks
----------------------

The step was set from ``freq_a`` at tt on the first cut, run to 125 us with each print step:

.. list-table::
   :header-rows: 1

   * - Step
     - Time points
     - freq_hz
     - duty_pct
   * - 10 ns
     - 20503
     - 100541
     - 52.207
   * - 20 ns
     - 15004
     - 100554
     - 52.206
   * - 50 ns
     - 12079
     - 100559
     - 52.267
   * - 100 ns
     - 11272
     - 100558
     - 52.268

A 50 ns step gives the frequency within 0.02% and the duty within 0.06 points of the 10 ns
figures. Most time points sit at the clock edges, where the truncation error sets the step, so
the larger step saves less time than points. The same check on the enable toggle bench gave a half
period within 0.02%.

KLU and SPARSE took the same 4153 time points and 13262 Newton iterations over the first 12 us of
``freq_a`` at ss_cold, in 31 s and 142 s, and give the same ``freq_a`` at tt to the printed digit
(98674 Hz). ``chgtol=1e-15`` moves ``freq_a`` at tt by 0.007% (98593 to 98587 Hz) and carries the
runs past the comparator trips at which they stopped with the default.

Run times
---------

From the run of ``signoff run signoff/himosc.toml`` whose figures the README gives, with the drawn
comparator and charge cell extracted (47.6 minutes of wall time for the spec check,
320 CPU-minutes, eight runs at once):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest s
     - Total s
     - What a run holds
   * - freq_a
     - 36
     - 243
     - 7819
     - range A to the fourth measured period, then range B for three periods: about 225 us at tt; 30 mismatch samples at tt
   * - range
     - 6
     - 565
     - 3270
     - range A, range B for 230 us, then five more switches
   * - supply
     - 3
     - 829
     - 2395
     - three supplies in each range
   * - drift
     - 3
     - 669
     - 1968
     - five temperatures, each ended after its third measured period
   * - startup_ramp
     - 3
     - 779
     - 1547
     - a 1 ms supply ramp to the corner's supply and 80 us more
   * - startup
     - 3
     - 360
     - 1044
     - 150 us in range A and 360 us in range B from a 10 us supply ramp
   * - enable_toggle
     - 3
     - 331
     - 978
     - 230 us: EN falls in a high phase and rises again
   * - bias_start
     - 3
     - 62
     - 171
     - the reference alone, three cases

freq_a ends its range A part once the edges that its four measured periods need are in, switches
to range B and ends after the third rising edge there, so a slow corner runs longer and a fast
one stops early, and the 30 mismatch samples give the ratio under mismatch too (the separate
ratio bench and its 30 runs are gone). drift ends each temperature the same way. The spec check
took 29.3 minutes on 8 cores before the slow supply ramp bench was added, and 47.6 minutes with
it, because one of its runs (ff_hot) is the longest of all and starts late. The whole of
``.ci/run`` therefore takes over the 30 minutes that CI aims at, and on a 2-core machine the
320 CPU-minutes would take about 160 minutes, over the 120 minutes that CI allows. The slow
ramp run, the range bench's five extra switches and the supply bench's range B dwell are the
places to shorten next. The same benches without the slow ramp took 218 CPU-minutes in the run
before, on the same circuit but for leg 1's width, so the time of a run also depends on what else
the machine runs.

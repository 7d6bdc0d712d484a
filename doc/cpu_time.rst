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

From the run of ``signoff run signoff/himosc.toml`` whose figures the README gives (40.7 minutes
of wall time for the spec check, 303 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest s
     - Total s
     - What a run holds
   * - freq_a
     - 36
     - 156
     - 4787
     - 125 us: the hold-off, the first period and four settled periods; 30 mismatch samples at tt
   * - ratio
     - 30
     - 225
     - 5835
     - 290 us: range A to 110 us, then range B; only the 30 mismatch samples at tt use it
   * - range
     - 6
     - 414
     - 2299
     - 700 us: range A, range B for 230 us, then five more switches
   * - drift
     - 3
     - 715
     - 2024
     - five runs of 125 us, one at each temperature
   * - supply
     - 3
     - 628
     - 1805
     - 1.4 ms: three supplies in each range
   * - enable_toggle
     - 3
     - 291
     - 835
     - 280 us: EN falls in a high phase and rises again
   * - startup
     - 3
     - 253
     - 731
     - 150 us in range A and 360 us in range B from a 10 us supply ramp
   * - bias_start
     - 3
     - 42
     - 94
     - 1.2 ms of the reference alone, three cases

The block benches (follower_ac, tcap_cv, latch_logic) take seconds. The two analog
configurations of the drawn cells take under a minute each. The whole of ``.ci/run`` therefore
takes about 45 minutes on 8 cores, over the 30 minutes that CI aims at; the ratio samples, the
freq_a samples and the long range, drift and supply runs are the places to shorten next. On a
2-core machine the spec check's 303 CPU-minutes take about 150 minutes, over the 120 minutes that
CI allows, so these runs must be shortened before the project runs on such a machine.

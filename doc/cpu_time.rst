CPU time
========

Each run is one ngspice process on one thread. The times below are the wall time of each run in
one ``signoff run signoff/himosc.toml`` on an 8-core machine with eight runs at once, read from the
run folders' file times. They are close to each run's CPU time, because a run never waits on
another. The whole spec check took 985 s of wall time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Median s
     - Longest s
     - Total s
     - What a run holds
   * - freq_a
     - 36
     - 67
     - 194
     - 2542
     - 125 us: start-up, the 50 us budget and four whole periods; 30 mismatch samples at tt
   * - range
     - 6
     - 184
     - 504
     - 1431
     - about 580 us: range A, range B for 230 us, then five more switches
   * - drift
     - 3
     - 431
     - 453
     - 1219
     - five runs of 125 us, one at each temperature
   * - startup
     - 3
     - 141
     - 400
     - 680
     - 120 us in range A and 360 us in range B from a 10 us supply ramp
   * - bias_start
     - 3
     - 7
     - 8
     - 21
     - 1.2 ms of the reference alone, three cases
   * - follower_ac
     - 3
     - 1
     - 1
     - 2
     - operating point and two AC sweeps
   * - latch_logic
     - 3
     - 1
     - 1
     - 4
     - 2.7 us of the latch alone

The first whole-circuit run, freq_a at tt alone, took 51 s of wall time on a quiet machine. The
whole of ``.ci/run`` in a fresh clone with an empty HOME took 1101 s on 8 cores, of which the spec
check took 1083 s.

The supply bench was changed after the run in the table. Run alone with ``signoff sim``, it took about 4
minutes at tt and ff_hot and 14 minutes at ss_cold, where it holds range B for the longest. A whole-circuit point costs
about 4 ms, twice the plan's estimate. The mismatch samples run as separate jobs, so the 30
samples take about 4 minutes of wall time on 8 cores. On a 2-core machine the spec check takes
about four times as long, within the 120 minutes that CI allows.

Behavioural model
=================

The model in ``model/`` computes the clock period of himosc from a few parameters that block
benches measure at the same corner. Each half period is written on its own, with its own current,
comparator delay at its own slope, offset and injection:

.. code-block:: text

   Q_window    = Ceff (V_TH - V_TL) + C_TH vos_h + C_TL vos_l
   T_charge    = (I_snk td_l + qinj_l + Q_window) / I_src + td_h
   T_discharge = (I_src td_h + qinj_h + Q_window) / I_snk + td_l
   f           = 1 / (T_charge + T_discharge)

Ceff is the charge that vcap takes across the window divided by the window. Comparator H trips at
V_TH + vos_h and comparator L at V_TL - vos_l, so an offset adds its local capacitance times the
offset to the window charge. Each delay runs from the trip point to q at half supply, and during
it the phase's current carries vcap past the threshold. That charge must be returned by the
other current before the window starts again. qinj is the charge that each turn-round leaves on
vcap beyond an instant switch at the q edge, from the threshold crossing before the edge to the
one after it. It holds the steering gates' delay, the charge of the steering switches and the
comparators' kick. With equal currents and no delay, offset or injection the period is
2 Ceff (V_TH - V_TL) / I.

Parameters
----------

A corner's parameters are one plain file of ``name = value`` lines, the unit in each name, and
lines starting with ``#`` are comments. ``model.load`` reads a file and fails with a message that
names the file and the line on a missing file, a missing, unknown, repeated or garbled value, a
current, capacitance or delay that is not positive, or V_TL not below V_TH.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Deck
   * - ``vth_v``, ``vtl_v``
     - thresholds as vcap crosses them, each the mean of its rising and falling crossing
     - ``model_edges``
   * - ``ceff_f``
     - window charge of the capacitor and its well estimate
       (``model_tcap``), plus the loads on vcap over the window, over the window
     - ``model_tcap``, ``model_edges``
   * - ``cth_f``, ``ctl_f``
     - local capacitance at each threshold, with the same loads
     - ``model_tcap``, ``model_edges``
   * - ``isrc_a``, ``isnk_a``
     - charge cell's source and sink current, averaged over the window with vcap held
     - ``model_dc``
   * - ``td_h_s``, ``td_l_s``
     - delay from each comparator's trip point to q at half supply
     - ``model_edges``
   * - ``vos_h_v``, ``vos_l_v``
     - each comparator's trip point against its threshold, in DC
     - ``model_dc``
   * - ``qinj_h_c``, ``qinj_l_c``
     - turn-round charge at the edge that V_TH and V_TL start
     - ``model_edges``

The decks are written by ``model/blocks.py`` into the run folder, each with the kit's
``.spiceinit`` beside it, and use the corner's models and the cells from ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. The drawn comparator and charge cell are simulated from their extracted
netlists, as in the whole-circuit benches.

``model_dc``
   The reference, the ladder and both followers, both comparators and the charge cell, with vcap
   held by a source and q driven through 2 kohm. It gives the thresholds at the operating point,
   the source and sink current from 0.30 to 0.85 V, and each comparator's trip point. The trip
   point is searched for within 20 mV of its threshold in 1 mV steps, because mismatch moves it by
   several mV, and read in 10 uV steps over 1.2 mV on each side of the coarse point.

``model_tcap``
   The timing capacitor and its well estimate on a 10 kV/s ramp, as in ``tcap_cv``, at the
   corner's temperature.

``model_edges``
   The reference, thresholds, comparators, latch and charge cell, with the wiring estimates of
   ``spice/himosc.spice``. vcap follows a drive node outside the IP that holds a copy of the
   timing capacitor and is charged by the DC currents of ``model_dc`` while q is high and
   discharged while q is low. vcap therefore turns round at each q edge and crosses each
   threshold at the loop's own slope, while an ammeter gives the charge that the cell and the
   comparators deliver. One cycle gives both delays, both injections, the loads' charge over the
   window on each ramp and the thresholds as crossed.

   The deck starts from the stopped circuit, with stop, stopb and the latch reset asserted, so
   that its operating point is unique. Many internal nodes of the stopped comparators are held
   by leakage alone, and from zero Newton solved the stopped circuit only through the transient
   fallback at ss_cold in range A from 45 to 75 C. The bench therefore runs the deck with up to
   three starting guesses, in this order, and keeps the first run whose operating point needs
   no fallback:

   #. vcap and the drive node at the start level, 60 mV below V_TL (``.nodeset``)
   #. no guess
   #. the first guess, with q low and qb high

   Stop, stopb and the reset are released at 1 us, and a switch holds the drive node at the
   start level.

   The reference settles with a time constant of about 7 us (ss_cold, -20 C), and more slowly
   when hot. From 90 us on, the deck pauses every 10 us and compares the held source current
   over the last 0.5 us with the same span 10 us before. The drive starts as the switch opens,
   at the first check where the two differ by less than 4.5e-5, or at the sixth (140 us). The
   bench then fails if the held source current still moved by more than 5e-5 over the last
   10 us before the drive started, or differs from the current of ``model_dc`` by more than 1%.
   The second check catches a reference in another state. The deck's own threshold lies 10%
   below the bench's, because its measure and the bench's average of the saved samples differ
   by a few parts in 1e7.

Model bench
-----------

``benches/model.py`` is the command bench ``model`` of ``signoff/himosc.toml``. At each corner it
runs the three decks, writes ``model_CORNER.txt`` into the run folder, reads it back and
computes the model frequency. Then it runs the whole circuit in range A in the fixture of the
whole-circuit benches and measures the two periods from the third to the fifth rising CLK edge.
It prints ``freq_model_hz``, ``freq_transistor_hz``, ``freq_error_pct``, which the row
``model_error`` holds within 1%, and every parameter in the units of the datasheet. It exits
non-zero when a deck fails, an operating point needs ngspice's transient fallback (in
``model_edges``, with every starting guess) or a value cannot be read. To run it at one corner::

    signoff sim signoff/himosc.toml model --corner tt

``settle_pct`` is the change from the first to the second measured period. The whole-circuit
period is still settling by about 0.04% there, which sets how far the two frequencies can be
compared.

Results
-------

From ``signoff sim signoff/himosc.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out
build/helper_model/check``, run on the working tree after commit bf8d942 with the netlists of
``make netlists``. The comparator and the charge cell are extracted, the other leaves schematic,
in the decks and in the whole circuit alike. No operating point needed the transient fallback,
and ``model_edges`` ran with its first starting guess at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model frequency
     - 96396 Hz
     - 95199 Hz
     - 96357 Hz
   * - Transistor frequency
     - 96320 Hz
     - 95084 Hz
     - 96293 Hz
   * - Error (row ``model_error``, at most 1%)
     - 0.079%
     - 0.121%
     - 0.067%
   * - Ceff, loads included
     - 5.319 pF
     - 4.117 pF
     - 7.124 pF
   * - Loads on vcap
     - 81.1 fF
     - 79.9 fF
     - 82.9 fF
   * - Source and sink current
     - 401.5 and 404.3 nA
     - 312.1 and 315.7 nA
     - 526.8 and 528.4 nA
   * - td_h and td_l
     - 331.4 and 233.9 ns
     - 370.3 and 285.7 ns
     - 267.0 and 194.0 ns
   * - vos_h and vos_l
     - -0.066 and -0.076 mV
     - -0.003 and -0.007 mV
     - -0.147 and -0.171 mV
   * - qinj_h and qinj_l
     - 1.74 and -0.56 fC
     - 2.57 and -0.58 fC
     - 0.60 and 2.09 fC
   * - Model duty
     - 50.14%
     - 50.24%
     - 50.09%
   * - ngspice CPU time of the bench
     - 219 s
     - 232 s
     - 210 s

The CPU times were taken while other runs used the machine's other cores. At all three corners
the first settling check passed, with the held source current moving by 2.8e-5, 3.8e-5 and
2.1e-5 (tt, ss_cold, ff_hot), so the drive started at 90 us and the start-up added 89 us of
simulated time to ``model_edges``, as before. Against the run of commit f886030, made before the
bias, control and follower schematics were rebuilt from fewer devices (commit 2f97ddd) and with
a fixed drive start, each frequency moved by 4 Hz or less.

Each term was checked against the transistor waveform at tt, on the circuit of commit 3be6ddc
and that commit's model parameters. The freq_a fixture was run to 100 us outside signoff with
vcap, V_TH, V_TL and q saved, and the table gives one period from 84.1 us on, in ns:

.. list-table::
   :header-rows: 1

   * - Span
     - Transistors
     - Model
   * - q rises to vcap up through V_TL
     - 243.5
     - 233.7
   * - vcap up across the window
     - 4619.5
     - 4638.7
   * - vcap up through V_TH to q falling
     - 330.2
     - 328.9
   * - q falls to vcap down through V_TH
     - 327.0
     - 330.9
   * - vcap down across the window
     - 4624.4
     - 4607.2
   * - vcap down through V_TL to q rising
     - 236.4
     - 233.3
   * - Period
     - 10381.1
     - 10372.7

The two windows differ in the loop because the thresholds move with the comparators' kick: V_TH
is 0.9 mV above its DC value when vcap rises through it and 1.2 mV above when it falls back,
and V_TL 0.9 mV below when vcap falls through it. The model takes one value for each threshold,
the mean of its two crossings, so that the window error of one half cancels that of the other.
With the DC thresholds and without the loads on vcap the model ran 0.6 to 0.7% fast at tt.

Note that the voltage overshoot above V_TH differs more than its time. The model gives
I td_h / C_TH = 16.1 mV and the loop 14.5 mV, because the capacitance still rises above V_TH.
The charge, and so the time, is the same.

Records
-------

The records below are too long for CI. Each is a make target that runs a command bench of its
own through ``signoff sim`` and that no row uses: ``model_params`` (the model in both ranges from
the block decks alone) and ``model_noise`` (the jitter estimates).

Temperature sweep
~~~~~~~~~~~~~~~~~

``make model-sweep`` runs ``model_params`` at every 5 C from -20 to 85 C at each corner's
process and supply, and ``python3 -m model.records sweep`` writes ``build/model/sweep.csv``
(columns corner, range, temp_c, freq_hz) for a plot of frequency against temperature and prints
the table below. The figures are the model's, from the block decks alone, in both ranges.

The sweep was run with ``make model-sweep MODEL_JOBS=8`` on commit 1c68441, one run of
``signoff sim signoff/himosc.toml model_params`` over the three corners and 22 temperatures with
eight points at a time (``--out build/model/sweep``). It took 20 minutes, about 150 s of ngspice
CPU time a point. One point failed: at tt and 65 C the operating point of the first 10 uV trip
sweep in ``model_dc_b`` needed the transient fallback, because that sweep started 0.15 mV from
the comparator's trip point. The search now goes from its 1 mV steps straight to 10 uV steps over
1.2 mV on each side, and that point was run again with it (``--at temp=65,27 --out
build/model/sweep_tt65``). At 27 C the new search gives the same 96396 Hz in range A. Then
``python3 -m model.records sweep build/model/sweep.csv build/model/sweep build/model/sweep_tt65``
gave the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Coldest
     - 27 C
     - Hottest
     - Box drift over the points, ppm/C
   * - tt
     - A
     - 95428 Hz at -20 C
     - 96394 Hz
     - 95576 Hz at 85 C
     - 95
   * - tt
     - B
     - 23919 Hz at -20 C
     - 24169 Hz
     - 23975 Hz at 85 C
     - 98
   * - ss_cold
     - A
     - 95199 Hz at -20 C
     - 97012 Hz
     - 95717 Hz at 85 C
     - 179
   * - ss_cold
     - B
     - 23883 Hz at -20 C
     - 24351 Hz
     - 24032 Hz at 85 C
     - 184
   * - ff_hot
     - A
     - 94587 Hz at -20 C
     - 95936 Hz
     - 96357 Hz at 85 C
     - 176
   * - ff_hot
     - B
     - 23684 Hz at -20 C
     - 24031 Hz
     - 24161 Hz at 85 C
     - 189

Every corner now has all 22 points. The 27 C value is interpolated between 25 and 30 C. At tt the
frequency peaks at 25 C in range A and 30 C in range B and falls by 1.0% towards -20 C and 0.8
to 0.9% towards 85 C. At ss_cold it peaks at 30 C (97019 Hz in range A), falls by 1.9% towards
-20 C and by 1.3% towards 85 C. From 45 C on its steps between points are less even, 30 to
240 Hz for 5 C in range A. At ff_hot the frequency rises with temperature at every step and is
highest at 85 C. The ratio of range B to range A stays between 0.2504 and 0.2511 at every point.
The coldest, 27 C and hottest figures of the earlier sweep of commit f886030 (tt complete,
ss_cold and ff_hot in part) agree with these within 3 Hz where it holds them.

Apart from the tt point at 65 C above, no point needed the transient fallback, and
``model_edges`` ran with its first starting guess at every point. At ss_cold the held source current moved by 3.8e-5 at
-20 C to 5.9e-5 at 85 C over the 10 us before 90 us, rising steadily with temperature. From 30 C
on this is above the deck's 4.5e-5, so the drive started at the second check (100 us), after which
it moved by 1.1e-5 to 1.5e-5 in both ranges. At every tt and ff_hot point the first check passed, with
2.3e-5 to 3.2e-5 at tt and 1.3e-5 to 2.2e-5 at ff_hot.

Frequency yield
~~~~~~~~~~~~~~~

``make model-yield`` runs ``model_params`` at tt for 10 mismatch samples, and at ss_cold and
ff_hot with 3.0 V and 27 C, the conditions of the spread rows. A sample is one run of every
block deck with the kit's mismatch libraries (``mos_tt_mismatch``, ``res_typ_mismatch`` and so
on) and ngspice's seed set to the sample's number, 1 to 10, as signoff sets it. The devices of
the core come first in both ``model_dc`` and ``model_edges``, so they take the same draws in
both: in every sample the thresholds that ``model_edges`` holds before its drive starts equal
those of ``model_dc`` within 0.1 uV. The timing capacitor of ``model_tcap`` takes draws of its own.

``python3 -m model.records yield`` then treats the 10 parameter sets of each range as a normal
distribution with their mean and covariance, which keeps the correlation between parameters
that share a device (the two currents share the reference). Each of the 1000 draws is the mean
plus the ten samples' deviations from it, weighted by independent standard normal numbers and
divided by 3 (the square root of 9), from numpy's default generator with seed 1. The draws
therefore lie in the nine directions that the samples span. The model gives a frequency for
each draw. For ss_cold and ff_hot the same deviations are added to that corner's parameters.

The result is an estimate and not a Monte Carlo run of the circuit. Ten samples give the
covariance only roughly, the normal distribution is assumed and not measured, the model leaves
out what the block decks do not hold, and 1000 draws inside the limits bound the fraction
outside them only to about 0.3% (95% confidence).

From the commands of ``make model-yield`` on commit f886030, run with ``-j 1`` and
``--out build/model/yield_samples`` and ``build/model/yield_corners`` as the target gives them,
then ``python3 -m model.records yield build/model/yield_samples build/model/yield_corners``:

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - Mean of the draws
     - Sigma over mean
     - Spread limits
     - Draws inside
   * - A
     - tt
     - 97742 Hz
     - 2.32%
     - 80 to 120 kHz
     - 1000 of 1000
   * - A
     - ss_cold
     - 97273 Hz
     - 2.42%
     - 80 to 120 kHz
     - 1000 of 1000
   * - A
     - ff_hot
     - 96064 Hz
     - 2.18%
     - 80 to 120 kHz
     - 1000 of 1000
   * - B
     - tt
     - 24583 Hz
     - 2.57%
     - 20 to 30 kHz
     - 1000 of 1000
   * - B
     - ss_cold
     - 24361 Hz
     - 2.69%
     - 20 to 30 kHz
     - 1000 of 1000
   * - B
     - ff_hot
     - 24005 Hz
     - 2.40%
     - 20 to 30 kHz
     - 1000 of 1000

The ten samples themselves gave 95125 to 101630 Hz in range A (mean 97541 Hz, sigma 2250 Hz, or
2.31%) and 23711 to 25629 Hz in range B (mean 24590 Hz, sigma 664 Hz, or 2.70%). Their mean lies
1.2% above the nominal tt frequency (96396 Hz), which ten samples cannot tell from chance. The
nearest limit, 80 kHz in range A, is 7.8 sigma below the mean at tt. The comparators' trip
points moved by up to 4.9 mV under mismatch (sample 1), and the thresholds by up to 9 mV.

Jitter estimate
~~~~~~~~~~~~~~~

``make model-jitter`` runs ``signoff sim signoff/himosc.toml model_noise --corner
tt,ss_cold,ff_hot --samples 0`` (here with ``-j 1``, on commit 3be6ddc). ngspice has no periodic
noise analysis and its devices are silent in a transient, so every figure below is an estimate
from ``.noise`` at operating points of the loop. The deck ``model_noise`` solves with the sparse
solver, because KLU breaks ``.noise``. It takes the noise current of the charge cell at
mid-window in each phase, and the input-referred noise of each comparator held at its trip
point, which carries the noise of its threshold (ladder and follower) too.

* Each crossing adds the comparator's input noise, integrated from a tenth of the clock frequency
  up to the comparator's own corner 1/(2 pi td), over the local slope of vcap.
* Each half period adds the charge that the current's noise carries over its length, the
  integral of S_I(f) sin^2(pi f T) / (pi f)^2 from 1 Hz, over the current.
* Long-term jitter over N periods treats the current noise and both thresholds' noise below half
  the clock frequency as a fractional frequency error, with the same integral over N periods, and
  adds the comparators' crossing jitter N times. Its one-period value is not the period jitter,
  because the two split the spectrum differently.

.. list-table::
   :header-rows: 1

   * - Figure (rms)
     - tt
     - ss_cold
     - ff_hot
   * - Period jitter
     - 6.33 ns
     - 6.36 ns
     - 5.77 ns
   * - from comparator H, L
     - 3.32, 1.62 ns
     - 2.86, 1.75 ns
     - 3.37, 1.65 ns
   * - from the source, sink current
     - 3.63, 3.63 ns
     - 3.65, 3.98 ns
     - 3.04, 3.16 ns
   * - Long-term, 10 periods
     - 35.7 ns
     - 38.0 ns
     - 33.8 ns
   * - Long-term, 100 periods
     - 214 ns
     - 222 ns
     - 211 ns
   * - Long-term, 1000 periods
     - 1.59 us
     - 1.62 us
     - 1.59 us

The period jitter is about 0.06% of the period. The current's noise at 1 kHz is about
1.5 pA/sqrt(Hz), four times the shot noise of 400 nA, and its flicker part, together with the
thresholds' flicker (15 uV/sqrt(Hz) at 1 Hz), makes the long-term jitter grow almost in
proportion to N, to about 150 ppm of the elapsed time over 1000 periods.

Open points
-----------

* Which starting guess lets Newton solve the stopped circuit of ``model_edges`` without the
  transient fallback moves from point to point. The first guess served at every point run here,
  but a mismatch draw or a new temperature can still need the second or third, or fail with all
  three.
* The model's range B frequency is compared with the transistor circuit by no bench. At tt and
  27 C, ``model_params`` gives 24178 Hz (``--at temp=27``, the code of commit 3b833a4).
* The jitter figures are estimates from ``.noise`` (see above), not a transient noise run.

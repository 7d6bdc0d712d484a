himosc datasheet
================

himosc is a two-range relaxation oscillator on IHP SG13G2 for an always-on sensor sequencer. It
clocks at 100 kHz in range A and at 25 kHz in range B from a 2.7 to 3.3 V battery rail over -20 to
85 C, and draws about 4 uA at typical (row ``idd_a`` under Results). A charge current from a weak-inversion beta-multiplier
reference charges and discharges a timing capacitor between two thresholds taken from VREF
(V_TL = 0.40 V and V_TH = 0.75 V at VREF = 1.2 V). Two comparators and an SR latch turn the
current around and drive CLK, which is high while the capacitor charges.

The timing capacitor is sg13_hv gate capacitance, mostly inversion-mode PMOS with a small NMOS
part, biased over the knee of its C-V curve so that its capacitance rises with temperature against
the PTAT charge current. RANGE divides every timing current by four, so range B runs at a quarter
of range A without a second capacitor. Every device is sg13_hv, and no ideal source, switch or
amplifier is used inside the IP.

The absolute frequency is meant to be trimmed in production. No trim is built yet, so the figures
below are untrimmed.

Block diagram
-------------

::

                 VREF
                  |
          +-------v-------+ vth_tap  +-----------------+  vth
          | himosc_ladder |--------->| himosc_follower |--------------+
          |   rppd string |--------->| himosc_follower |-----------+  |
          +---------------+ vtl_tap  +-----------------+  vtl      |  |
                                                                   |  |
    EN ----->+-------------+  enb, stop, stopb, rst, rng, rngb     |  |
    RANGE -->| himosc_ctrl |--------------------------------+      |  |
             +-------------+                                |      |  |
             +-------------+  pbias, pcasc, nbias, ncasc    |      |  |
             | himosc_bias |--------------------------------+      |  |
             +-------------+                                |      |  |
                                                            v      v  v
       +---------------------------- himosc_core -------------------------+
       |  himosc_charge (PMOS source, NMOS sink) --> vcap <-- himosc_tcap  |
       |  comparator H: vcap against vth --> R                             |
       |  comparator L: vtl against vcap --> S                             |
       +--------------------------------+---------------------------------+
                                        | S, R          ^ q, qb
                                 +------v-------+       |
                                 | himosc_latch |-------+
                                 +------+-------+
                                        |
                                        v
                                       CLK

``himosc_ctrl`` holds the input inverters, the stop gate and the start-up hold-off. A supply
detector of its own starts a timer that keeps the latch reset after EN rises or the supply ramps,
so that the clock never runs fast while the reference settles. ``himosc_bias`` is the reference
with its start-up branch and cascoded mirrors. The comparators, the charge cell and the timing
capacitor are drawn in Magic (``layout/``), and the core layout is pictured at the end of this
page.

Ports
-----

The subcircuit is ``himosc VREF EN RANGE CLK VDD VSS`` in ``spice/himosc.spice``. The last column
gives what the whole-circuit testbench (``benches/fixture.inc``) connects to each port.

.. list-table::
   :header-rows: 1
   :widths: 9 9 14 34 34

   * - Port
     - Direction
     - Level
     - Function
     - Testbench drive or load
   * - VDD
     - supply
     - 2.7 to 3.3 V
     - battery rail
     - the corner's supply through 1 ohm into 1 nF of decoupling
   * - VSS
     - ground
     - 0 V
     -
     - ground
   * - VREF
     - input
     - 1.2 V
     - threshold reference, loaded by the ladder (about 0.84 uA at typical, the VREF current
       under Results)
     - 1.2 V through 1 kohm, 2 pF at the pin
   * - EN
     - input
     - VDD logic
     - 1 runs the clock. 0 stops it once CLK is low and turns the reference off. VREF stays
       loaded by the ladder.
     - a VDD step with a 100 ns edge through 10 kohm, 20 fF at the pin, rising at 2 us or tied
       to VDD in the start-up benches
   * - RANGE
     - input
     - VDD logic
     - 0 selects range A (100 kHz), 1 selects range B (25 kHz)
     - a VDD step through 10 kohm and 1 pF, a 10 ns edge
   * - CLK
     - output
     - VDD logic
     - clock, high while the capacitor charges, 50% duty
     - 50 fF and an sg13_hv inverter (NMOS 1 um and PMOS 2 um wide, 0.45 um long) on VDD

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply VDD
     - 2.7 to 3.3 V, 3.0 V typical
   * - Temperature
     - -20 to 85 C
   * - Reference VREF
     - 1.2 V, through 1 kohm in the testbench
   * - CLK load
     - 50 fF and one sg13_hv inverter, as in the testbench
   * - EN and RANGE drive
     - VDD logic levels, through 10 kohm in the testbench

The benches run at the three corners below, and a row that names fewer corners is judged at
those alone. The crossed corners (ss with res bcs, ff with
res wcs) were run outside CI and are described in ``doc/crossed_corners.rst``.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistor, capacitor, HBT
     - VDD
     - Temperature
   * - tt
     - tt
     - typical
     - 3.0 V
     - 27 C
   * - ss_cold
     - ss
     - wcs
     - 2.7 V
     - -20 C
   * - ff_hot
     - ff
     - bcs
     - 3.3 V
     - 85 C

Operation
---------

Once VDD is up and EN is high, the hold-off keeps CLK low while the reference and the thresholds
settle. The first CLK period then starts with the capacitor empty, so it is longer than the rest,
and no period is more than 1% shorter than the settled one. A settled clock is reached within 200 us of a
10 us supply ramp at every corner. You can switch RANGE at any time, because the current changes
at once and the phase in progress finishes at the new current, so no CLK phase is more than 1%
shorter than the range A half period. When
EN falls, the high phase in progress finishes, CLK stays low and the reference is turned off. VREF
stays loaded by the ladder, whose rppd string runs from VREF to VSS with no switch. When
EN rises again, the hold-off runs again before the first edge, which comes about 40 us later at
typical. The figures of this section are those of the tables under Results (rows
``startup``, ``start_period``, ``ramp_start_period``, ``min_half_ratio`` and the restart time
of ``enable_toggle``).

Results
-------

Each row is marked by the netlist that its bench simulated:

- schematic, core extracted: a whole-circuit bench with the drawn core (timing capacitor, charge
  cell and both comparators) from its own extraction, and the reference, control, ladder,
  followers and latch from their schematics.
- schematic: a block bench on schematics, ``follower_ac`` among them.
- model: the behavioural model in ``model/``, with its parameters from block benches at the same
  corner (``doc/model.rst``).

.. include:: datasheet_table.rst

Plots
-----

Every plot is drawn from the same signoff run as the table.

.. include:: datasheet_plots.rst

.. figure:: himosc_core_layout.png
   :alt: Core layout

   The core as drawn: both comparators on the left, mirror images about the vcap trunk, the
   charge cell on the right and the timing capacitor under it, wired on Metal4 and Metal5
   (``make pictures``, from ``layout/``, described in ``doc/core_layout.rst``).

Open items
----------

The items below are listed in ``signoff/pending`` and are still run and printed.

.. include:: datasheet_pending.rst

Regenerating this page
----------------------

The table and the plots are generated from a signoff run folder and the commit that it was made
on. To regenerate them after a full run, give both:

::

    make datasheet RUN=build/signoff/himosc COMMIT=<commit of the run>
    make plots RUN=build/signoff/himosc COMMIT=<commit of the run>

``make datasheet`` reads ``spec/table.md``, ``spec/values.csv``, ``report.json``, the netlists and
each bench's ``cells.spice`` and ``post.log`` in the run folder, with ``signoff/himosc.toml`` and
``signoff/pending``, and writes ``doc/datasheet_table.rst`` and ``doc/datasheet_pending.rst``.
``make plots`` needs matplotlib (``python3 -m pip install matplotlib``). It reads the drift,
supply, tcap_cv and startup outputs of the run, and ``build/model/sweep.csv`` when the model has
written it, and writes the PNG files and ``doc/datasheet_plots.rst``. To take one bench from
another run folder, such as a ``signoff sim`` run, add
``PLOT_FLAGS="--bench NAME FOLDER COMMIT"``.

Core layout
===========

The core places the four drawn instances of ``himosc_core`` and wires them on Metal4 and
Metal5, above the cells, which use Metal1 to Metal3 only (``layout/himosc_core.tcl``, pictured in
``himosc_core_layout.png``). The two comparators form the left column as mirror images about a
horizontal axis, with their input rows facing it. The charge cell stands to their right with its
vcap track on that axis, and the timing capacitor lies under the charge cell, turned so that its
vcap bus lies under the 1 um gap between the columns. The block is 305.94 x 270.40 um
(82,726 um2).

The room to the right of the capacitor, 113 x 51 um, is left empty for the production trim
array, which needs about two thirds of the capacitor's 4,206 um2.

Wiring
------

vcap is one Metal4 bar through both comparator inputs (inp of H, inn of L), a Metal5 trunk along
the axis to the charge cell's vcap track, and a Metal4 branch down the gap to the capacitor's
bus and the bottom edge. The bar reaches equally far into each comparator, so both inputs see
the same wire, although inp lies 1 um farther from the axis than inn in the cell.

V_TH and V_TL leave each comparator's threshold input on Metal5 to the left edge, each between
two VSS shield lines 1 um away, and no switching net runs beside them. The nets that both
comparators share (VDD, VSS, pbias, pcasc, rng, rngb, stopb) run on Metal4 rails up the
comparators' spine channels, between the cells' Metal2 spines, and end at the top edge. VDD,
VSS, pbias, pcasc and rngb reach the charge cell on Metal5, each landing on its own track there.
The charge cell's own ports run on Metal5 over their own tracks to the right
edge, and the comparator outputs and tails continue their Metal3 tracks to the left edge.

Ports
-----

Every port is labelled in the top cell on the metal that reaches the block's edge. Positions are
the pin centres in um, from the block's lower left corner.

.. list-table::
   :header-rows: 1

   * - Edge
     - Layer
     - Ports and positions
   * - left, x = 0
     - Metal5
     - vtl at y = 110.85, vth at 158.55
   * - left, x = 0
     - Metal3
     - tail_l at y = 117.35, S at 121.35, R at 149.05, tail_h at 153.05
   * - top, y = 270.40
     - Metal4
     - rngb at x = 5.65, rng at 7.65, stopb at 9.65, VDD at 10.65, pcasc at 14.65, pbias at 15.65,
       VSS at 16.65
   * - right, x = 305.94
     - Metal5
     - ncasc at y = 54.90, nbias at 55.90, qb at 117.00, q at 122.00, stop at 123.00
   * - bottom, y = 0
     - Metal4
     - vcap at x = 110.30

The n-well junction estimates of the capacitor (``himosc_well``) and of the comparator tails
(``himosc_comparator_well``) sit in ``himosc``, one level up, because LVS refuses ideal
elements. tail_h and tail_l are ports of the core for that reason.

Extraction
----------

Magic's netlist of the core holds 2,897 fF. The table gives each net's total capacitance in it,
beside the same net in the cells' own extractions, so that the difference is what the core's
wiring and placement add.

.. list-table::
   :header-rows: 1

   * - Net
     - Core (fF)
     - Cells alone (fF)
     - Added (fF)
   * - vcap
     - 311.96
     - 292.53
     - 19.4
   * - vth
     - 13.57
     - 6.16
     - 7.4
   * - vtl
     - 13.70
     - 6.64
     - 7.1
   * - pbias
     - 300.59
     - 258.46
     - 42.1
   * - nbias
     - 141.17
     - 123.32
     - 17.9
   * - all nets
     - 2,896.79
     - 2,683.62
     - 213.2

The kit's Magic rules give area capacitance to the alias allpoly, which includes the transistor
types, so every gate area is counted a second time as poly-to-well or poly-to-substrate
capacitance (87.433 aF/um2), while the MOS model already holds it. On the timing capacitor's
21 PMOS and 1 NMOS of 10 x 10 um that is 192.35 fF from vcap to VSS. ``make extraction`` runs
``layout/core_extraction.py``, which takes that term out of Magic's netlist and writes
``build/extracted/himosc_core_own.spice``. vcap to VSS falls from 286.97 to 94.62 fF, and the
netlist keeps 2,704 fF, 93% of Magic's, where signoff requires half. The script also drops the
17 dummies and writes identical devices in parallel as one device with m, which leaves 241 of
292 MOS devices and saves simulation time (CPU time page). The rules' perimeter term
(44.537 aF/um) is left in, because it falls on the poly around the channel and on no gate edge:
a test extraction of 10 x 10 and 5 x 10 um devices differed by exactly the area term. The
model has no gate-to-bulk overlap, so the poly around the channel is real wiring. The input
pairs' gates on vcap carry the same double count, about 2.1 fF to each tail, which is left in.

Sign-off
--------

``signoff run signoff/himosc_core.toml`` signs the core off on its own extraction. The row holds
the range B over range A source current into vcap at 0.55 V through the core in the charge
cell's band.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - zero errors
   * - LVS
     - match, 242 devices and 19 ports
   * - LU.b and wide-metal spacing (``make rules``)
     - pass
   * - core_ratio_src_ba, 0.2425 to 0.2475
     - 0.24550 at tt, 0.24556 at ss_cold, 0.24544 at ff_hot (the same on Magic's netlist)

Every whole-circuit bench of ``signoff/himosc.toml`` and the model's core decks simulate the
core's own extraction. On it, range A at tt is 100.42 kHz after the reference resistors were
shortened from 404 to 392 um to centre it (97.03 kHz before), and on Magic's netlist as it comes
it is 97.13 kHz: ``make freq`` runs ``freq_a`` at tt, 3.0 V and 27 C on both, and ``make check``
runs the second beside the whole circuit's check (CI run of commit f948968).

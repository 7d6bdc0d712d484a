Core layout
===========

The core places the four drawn instances of ``himosc_core`` and wires them on Metal4 and
Metal5, above the cells (``layout/himosc_core.tcl``, pictured in ``himosc_core_layout.png``). The
comparators use Metal1 to Metal3 only, and the charge cell ends its nets on Metal4 columns whose
tops are its ports. The two comparators form the left column as mirror images about a horizontal
axis, with their input rows facing it. The charge cell stands 2.2 um to their right with its vcap
port on that axis, and the timing capacitor lies below it, turned so that its vcap bus lies in
the gap between the columns. The block is 281.10 x 270.40 um (76,009 um2).

The room to the right of the capacitor, 88 x 100 um under the charge cell, is left empty for the
production trim array, which needs about two thirds of the capacitor's 4,206 um2.

Charge cell
-----------

The charge cell (``layout/himosc_charge.tcl``, 168.2 x 58.4 um) is drawn by the row planner
``layout/compact.tcl`` in eight matched rows that abut, each with its substrate or well tie along
its lower edge. From the bottom they are the NMOS capacitor row, the sink unit row, the sink
cascode row with the dump reference, the NMOS steering and gate row, the PMOS steering and gate
row, the source cascode row with the stop ties, the source unit row and the PMOS capacitor row.
The unit rows hold the first halves of the five legs left of their centre and the second halves
mirrored right of it, so that every leg, and range A and range B alike, share one centroid. Each
cascode stands under the drain of its unit, which keeps the stack wiring within the row.

Every row carries its own wiring on Metal3 tracks over its devices and a gate track along its
gate contacts, and a net that leaves its row rises on a Metal4 column over the cell. Only what
does not fit goes to a channel between rows, and no channel is wider than the rows that it serves
(2.75 um at most, beside rows 3 um high). Bias lines and filtered gates take no track or column
next to a switching net (vcap, q, qb, the steering gates and nodes, dump and dref). The bias lines
and pcgate leave on columns at the left edge, towards the comparators.

The mirror and cascode gates of the legs sit behind gate filters, so that the charge that each
steering edge puts on them stays off the shared bias lines:

.. list-table::
   :header-rows: 1

   * - Gate
     - Line
     - Series device (W/L, um)
     - Capacitor
   * - pgate (source units)
     - pbias
     - PMOS 0.3/2, gate on VSS
     - the mirror gates alone, about 0.8 pF
   * - pcgate (source cascodes)
     - pcasc
     - NMOS 0.3/10, gate on VDD, and PMOS 0.3/10, gate on VSS, in parallel
     - PMOS 100 um2
   * - ngate (sink units)
     - nbias
     - NMOS 0.3/10, gate on VDD
     - NMOS 200 um2
   * - ncgate (sink cascodes)
     - ncasc
     - NMOS 0.3/10, gate on VDD
     - NMOS 100 um2

The series devices carry no DC current. Over the three corners they give 120 to 370 kohm, so each
gate settles in 0.1 to 0.3 us, under a tenth of the shortest phase. pcasc moves from 0.5 V at
ss_cold to 1.6 V at ff_hot while running and rests at VDD while stopped, which is why pcgate needs
both device types. The series devices and the filter capacitors sit in the capacitor rows beside
the line capacitors, and the NMOS of pcgate at the left end of its row, under the bias columns.

Wiring
------

vcap is one Metal4 bar through both comparator inputs (inp of H, inn of L), a Metal5 trunk along
the axis to the top of the charge cell's vcap column, and a Metal4 branch down the gap to the
capacitor's bus and the bottom edge. The bar reaches equally far into each comparator, so both
inputs see the same wire, although inp lies 1 um farther from the axis than inn in the cell.

V_TH and V_TL leave each comparator's threshold input on Metal5 to the left edge, each between
two VSS shield lines 1 um away, and no switching net runs beside them. The nets that both
comparators share (VDD, VSS, pbias, pcasc, rng, rngb, stopb) run on Metal4 rails up the
comparators' spine channels, between the cells' Metal2 spines, and end at the top edge. VDD,
VSS, pbias, pcasc and rngb reach the charge cell on Metal5, each landing on the top of its own
column there. nbias and ncasc run on Metal5 from their columns to the left edge, and q, qb and
stop to the right edge. The VSS rail continues down under the charge cell and reaches the
capacitor's VSS bus on Metal5 and Metal4. The comparator outputs and tails continue their Metal3
tracks to the left edge.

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
     - ncasc at y = 103.61, nbias at 105.41, vtl at 110.85, vth at 158.55
   * - left, x = 0
     - Metal3
     - tail_l at y = 117.35, S at 121.35, R at 149.05, tail_h at 153.05
   * - top, y = 270.40
     - Metal4
     - rngb at x = 5.65, rng at 7.65, stopb at 9.65, VDD at 10.65, pcasc at 14.65, pbias at 15.65,
       VSS at 16.65
   * - right, x = 281.10
     - Metal5
     - q at y = 131.93, stop at 132.48, qb at 133.58
   * - bottom, y = 0
     - Metal4
     - vcap at x = 110.30

The n-well junction estimates of the capacitor (``himosc_well``) and of the comparator tails
(``himosc_comparator_well``) sit in ``himosc``, one level up, because LVS refuses ideal
elements. tail_h and tail_l are ports of the core for that reason.

Extraction
----------

Magic's netlist of the core holds 2,619 fF. The table gives each net's total capacitance in it,
beside the same net in the cells' own extractions, so that the difference is what the core's
wiring and placement add.

.. list-table::
   :header-rows: 1

   * - Net
     - Core (fF)
     - Cells alone (fF)
     - Added (fF)
   * - vcap
     - 328.03
     - 306.08
     - 21.9
   * - vth
     - 13.49
     - 6.16
     - 7.3
   * - vtl
     - 13.80
     - 6.64
     - 7.2
   * - pbias
     - 263.37
     - 214.81
     - 48.6
   * - nbias
     - 77.60
     - 70.35
     - 7.2
   * - all nets
     - 2,619.35
     - 2,375.34
     - 244.0

pbias and nbias hold less than before the gate filters (300.59 and 141.17 fF), because the mirror
gates and the filter capacitors now hang on pgate and ngate behind the series devices.

The kit's Magic rules give area capacitance to the alias allpoly, which includes the transistor
types, so every gate area is counted a second time as poly-to-well or poly-to-substrate
capacitance (87.433 aF/um2), while the MOS model already holds it. On the timing capacitor's
21 PMOS and 1 NMOS of 10 x 10 um that is 192.35 fF from vcap to VSS. ``make extraction`` runs
``layout/core_extraction.py``, which takes that term out of Magic's netlist and writes
``build/extracted/himosc_core_own.spice``. vcap to VSS falls from 280.59 to 88.24 fF, and the
netlist keeps 2,427 fF, 93% of Magic's, where signoff requires half. The script also drops the
12 dummies and writes identical devices in parallel as one device with m, which leaves 249 of
296 MOS devices and saves simulation time (CPU time page). The rules' perimeter term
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
     - match, 251 devices and 19 ports
   * - LU.b and wide-metal spacing (``make rules``)
     - pass
   * - core_ratio_src_ba, 0.2425 to 0.2475
     - 0.24550 at tt, 0.24556 at ss_cold, 0.24544 at ff_hot (the same on Magic's netlist)

Every whole-circuit bench of ``signoff/himosc.toml`` and the model's core decks simulate the core's
own extraction. The reference resistors were shortened from 404 to 392 um to centre range A on it,
which gave 100.42 kHz at tt (CI run of commit f948968). With the gate filters and the compact charge
cell, ``signoff sim signoff/himosc.toml freq_a --samples 0`` gives 100.18 kHz at tt, 98.82 kHz at
ss_cold and 100.25 kHz at ff_hot, with a duty of 49.93, 50.04 and 49.92%. Range A at tt is 0.24%
lower than before, and Magic's netlist holds 16 fF more on vcap. ``make freq`` runs ``freq_a`` at
tt, 3.0 V and 27 C on the core's own extraction and on Magic's netlist as it comes, and ``make
check`` runs the second beside the whole circuit's check.

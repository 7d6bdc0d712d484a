* himosc_well

* The n-well under the timing capacitor's PMOS part, 35.7 x 78.4 um as drawn, has a junction to the
* substrate that neither the kit's MOS models nor its Magic extraction contain. Estimate: the kit's
* deep n-well outer junction (isolbox) of the same size gives 0.23 pF over the 0.40 to 0.75 V window
* at 27 C. It stays a fixed capacitor, because the isolbox on vcap stopped the whole-circuit
* operating point at tt and 85 C.
.subckt himosc_well vcap VSS
cjunction vcap VSS 0.23p
.ends

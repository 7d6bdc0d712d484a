* himosc_comparator_well

* Each comparator's input pair sits in an n-well of its own on the tail node, 23.7 x 13.8 um as
* drawn (327 um2 and 75 um of edge), whose junction to the substrate neither the kit's MOS models
* nor its Magic extraction contain. Estimate: the kit's deep n-well outer junction (isolbox) of the
* same size gives 44.5 fF at 1.0 V and 41.6 fF at 1.35 V at 27 C, the span of the tail voltage in
* range A. It stays a fixed capacitor, as the timing capacitor's well estimate does.
.subckt himosc_comparator_well tail VSS
cjunction tail VSS 43f
.ends

* Whole-circuit fixture for himosc

.include ../spice/himosc.spice
.param en_delay=2u

* supply through 1 ohm into 1 nF of decoupling from the deck's own vsupply, and VREF from a real source impedance
rsupply vdd_src VDD 1
cdecouple VDD 0 1n
vref vref_src 0 {vref}
rref vref_src VREF 1k
cref VREF 0 2p

* EN rises at en_delay through 10 kohm with a 100 ns edge, at the supply's level, while en_ctl is 1
ven_ctl en_ctl 0 dc 1
ben en_src 0 v = v(VDD) * v(en_ctl) * min(1, max(0, (time - {en_delay}) / 100n))
ren en_src EN 10k
cen_pin EN 0 20f

* RANGE follows range_ctl (0 or 1) through 10 kohm and 1 pF, a 10 ns edge
vrange_ctl range_ctl 0 dc 0
brange range_src 0 v = v(VDD) * v(range_ctl)
rrange range_src RANGE 10k
crange_pin RANGE 0 1p

* clock load: an sg13_hv inverter on its own supply and 50 fF
bload vdd_load 0 v = v(VDD)
xload_n clkb CLK 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_p clkb CLK vdd_load vdd_load sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cload CLK 0 50f
cload_b clkb 0 5f

xdut VREF EN RANGE CLK VDD 0 himosc

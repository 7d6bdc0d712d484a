v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Timing capacitor} -260 -420 0 0 0.4 0.4 {}
T {Long-gate PMOS and NMOS gate capacitance on vcap, both referred to VSS} -260 -380 0 0 0.25 0.25 {}
T {PMOS in inversion mode: gate on VSS, source, drain and
n-well on vcap. 21 x 10/10 um, knee near 0.67 V at 27 C,
moving about -1.1 mV/K. Over the 0.40 to 0.75 V window the
knee stays inside except at ss and -20 C, where it reaches
0.77 V. The mix gives 5.2 pF at typical, which sets 100 kHz
with the comparator delays} 60 -320 0 0 0.25 0.25 {}
T {NMOS: gate on vcap, every other plate on VSS.
1 x 10/10 um, knee near 0.56 V at 27 C. Its small share
raises the slope at ff and lowers it at ss, which evens
the predicted drift over the corners} 60 -160 0 0 0.25 0.25 {}
T {The n-well of MP1 adds its junction to the substrate, which
neither the MOS models nor the extraction contain. It is an
estimate, himosc_well, placed beside this cell by himosc_core,
so that this cell stays equal to its layout for LVS} 60 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MP1 l=10u w=10u ng=1 m=21 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l2 lab=vcap}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l3 lab=vcap}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l4 lab=vcap}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=vcap}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l8 lab=VSS}
C {devices/iopin.sym} -220 -320 0 0 {name=p1 lab=vcap}
C {devices/iopin.sym} -220 -290 0 0 {name=p2 lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Timing capacitor} -260 -360 0 0 0.4 0.4 {}
T {Long-gate NMOS gate capacitance on vcap, every plate on VSS} -260 -320 0 0 0.25 0.25 {}
T {24 x 10/10 um: 2400 um2 for 6.0 pF over 0.4 to 0.7 V, which sets
100 kHz at typical with the comparator delays.
Long gates keep the threshold spread small, so the knee stays
inside the window at every corner. The knee gives a Ceff that
rises with temperature against the PTAT charge current} 120 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN1 l=10u w=10u ng=1 m=24 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=vcap}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 lab=VSS}
C {devices/iopin.sym} -220 -260 0 0 {name=p1 lab=vcap}
C {devices/iopin.sym} -220 -230 0 0 {name=p2 lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR latch and drivers} -160 -560 0 0 0.4 0.4 {}
T {NOR latch with its set gated by enb and its reset held by stop. q is low while S and R are both high.} -160 -510 0 0 0.22 0.22 {}
T {Every gate is static with L = 1 um for little crowbar on slow comparator edges.} -160 -485 0 0 0.22 0.22 {}
T {en: static,
minimum logic} -20 250 0 0 0.18 0.18 {}
T {set gate: S passes
only while en is high} 220 250 0 0 0.18 0.18 {}
T {reset gate: three PMOS in
series, static, speed not needed.
MB5 holds q low in stop} 580 250 0 0 0.18 0.18 {}
T {first stages: minimum size,
light load on the latch} 1020 250 0 0 0.18 0.18 {}
T {output stages: PMOS 2 um, NMOS 1 um,
drive 30 to 50 fF of switch gates
in a few ns} 1200 250 0 0 0.18 0.18 {}
N -120 -420 20 -420 {}
N 20 -420 260 -420 {}
N 260 -420 620 -420 {}
N 620 -420 1060 -420 {}
N 1060 -420 1220 -420 {}
N 1220 -420 1380 -420 {}
N 1380 -420 1560 -420 {}
N 1560 -420 1720 -420 {}
N 1720 -420 1760 -420 {}
N -120 220 20 220 {}
N 20 220 260 220 {}
N 260 220 420 220 {}
N 420 220 620 220 {}
N 620 220 780 220 {}
N 780 220 940 220 {}
N 940 220 1060 220 {}
N 1060 220 1220 220 {}
N 1220 220 1380 220 {}
N 1380 220 1560 220 {}
N 1560 220 1720 220 {}
N 1720 220 1760 220 {}
N 20 -420 20 -370 {}
N 20 170 20 220 {}
N 20 -310 20 -140 {}
N 20 -140 20 110 {}
N -20 -340 -20 -100 {}
N -20 -100 -20 140 {}
N -140 -100 -20 -100 {}
N 260 -420 260 -370 {}
N 260 170 260 220 {}
N 420 170 420 220 {}
N 260 -310 260 -290 {}
N 260 -290 260 -270 {}
N 260 -290 300 -290 {}
N 300 -290 420 -290 {}
N 420 -290 420 -270 {}
N 260 -210 260 -180 {}
N 260 -180 420 -180 {}
N 420 -210 420 -180 {}
N 260 -180 260 -20 {}
N 260 -20 260 110 {}
N 260 -20 300 -20 {}
N 300 -20 420 -20 {}
N 420 -20 420 10 {}
N 420 70 420 90 {}
N 420 90 420 110 {}
N -140 -240 160 -240 {}
N 160 -240 220 -240 {}
N 160 -240 160 40 {}
N 160 40 380 40 {}
N 20 -140 340 -140 {}
N 340 -240 380 -240 {}
N 340 -240 340 -140 {}
N 340 -140 340 140 {}
N 340 140 380 140 {}
N 200 -340 220 -340 {}
N 200 -340 200 -60 {}
N 200 -60 200 140 {}
N 200 140 220 140 {}
N 200 -60 620 -60 {}
N 620 -420 620 -370 {}
N 620 -310 620 -300 {}
N 620 -300 620 -280 {}
N 620 -220 620 -210 {}
N 620 -210 620 -190 {}
N 620 -130 620 -60 {}
N 620 -60 620 80 {}
N 620 80 660 80 {}
N 660 80 780 80 {}
N 780 80 940 80 {}
N 940 80 940 110 {}
N 620 80 620 110 {}
N 780 80 780 110 {}
N 620 170 620 220 {}
N 780 170 780 220 {}
N 940 170 940 220 {}
N 420 -20 540 -20 {}
N 540 -20 860 -20 {}
N 860 -20 860 140 {}
N 860 140 900 140 {}
N 540 -160 540 -20 {}
N 540 -160 580 -160 {}
N 1060 -420 1060 -370 {}
N 1060 170 1060 220 {}
N 1060 -310 1060 -60 {}
N 1060 -60 1060 110 {}
N 1020 -340 1020 80 {}
N 1020 80 1020 140 {}
N 1220 -420 1220 -370 {}
N 1220 170 1220 220 {}
N 1220 -310 1220 20 {}
N 1220 20 1220 110 {}
N 1180 -340 1180 -100 {}
N 1180 -100 1180 -60 {}
N 1180 -60 1180 140 {}
N 1380 -420 1380 -370 {}
N 1380 170 1380 220 {}
N 1380 -310 1380 20 {}
N 1380 20 1380 110 {}
N 1340 -340 1340 -100 {}
N 1340 -100 1340 140 {}
N 940 80 1020 80 {}
N 1060 -60 1100 -60 {}
N 1100 -60 1180 -60 {}
N 1180 -100 1340 -100 {}
N 1220 20 1260 20 {}
N 1380 20 1420 20 {}
N 1560 -420 1560 -370 {}
N 1560 170 1560 220 {}
N 1560 -310 1560 -60 {}
N 1560 -60 1560 110 {}
N 1520 -340 1520 -20 {}
N 1520 -20 1520 140 {}
N 1720 -420 1720 -370 {}
N 1720 170 1720 220 {}
N 1720 -310 1720 20 {}
N 1720 20 1720 110 {}
N 1680 -340 1680 -60 {}
N 1680 -60 1680 140 {}
N 860 -20 1520 -20 {}
N 1560 -60 1600 -60 {}
N 1600 -60 1680 -60 {}
N 1720 20 1760 20 {}
C {devices/iopin.sym} -140 -240 0 1 {name=p1 lab=S}
C {devices/iopin.sym} -140 -60 0 1 {name=p2 lab=R}
C {devices/iopin.sym} -140 -100 0 1 {name=p3 lab=enb}
C {devices/iopin.sym} -140 -20 0 1 {name=p4 lab=stop}
C {devices/iopin.sym} 1260 20 0 0 {name=p5 lab=q}
C {devices/iopin.sym} 1760 20 0 0 {name=p6 lab=qb}
C {devices/iopin.sym} 1420 20 0 0 {name=p7 lab=CLK}
C {devices/iopin.sym} -120 -420 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -120 220 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=ME1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=ME2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -340 0 0 {name=MA1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -240 0 0 {name=MA2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -240 0 0 {name=MA3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 140 0 0 {name=MA4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MA5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 140 0 0 {name=MA6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -340 0 0 {name=MB1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MB2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -160 0 0 {name=MB3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 140 0 0 {name=MB4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 140 0 0 {name=MB5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 140 0 0 {name=MB6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -340 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 140 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -340 0 0 {name=MD3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 140 0 0 {name=MD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -340 0 0 {name=MF1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 140 0 0 {name=MF2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -340 0 0 {name=MF3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 140 0 0 {name=MF4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -340 0 0 {name=MG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 140 0 0 {name=MG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 140 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 20 -140 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 260 -340 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -240 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 40 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 140 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 300 -290 0 0 {name=l10 sig_type=std_logic lab=pa}
C {devices/lab_wire.sym} 420 90 0 0 {name=l11 sig_type=std_logic lab=na}
C {devices/lab_wire.sym} 300 -20 0 0 {name=l12 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 140 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 140 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 140 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 620 -300 0 0 {name=l19 sig_type=std_logic lab=pb1}
C {devices/lab_wire.sym} 620 -210 0 0 {name=l20 sig_type=std_logic lab=pb2}
C {devices/lab_wire.sym} 660 80 0 0 {name=l21 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l22 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 740 140 0 0 {name=l23 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l24 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 580 140 0 0 {name=l25 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1060 -340 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 140 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -340 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -340 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 140 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1100 -60 0 0 {name=l32 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1560 -340 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 140 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -340 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 140 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1600 -60 0 0 {name=l37 sig_type=std_logic lab=qbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 420 0 0 {name=MT1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 390 0 1 {name=l901 sig_type=std_logic lab=pb1}
C {devices/lab_pin.sym} 580 420 0 0 {name=l902 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 620 420 0 1 {name=l903 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 450 0 1 {name=l904 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 420 0 0 {name=MT2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 390 0 1 {name=l905 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 740 420 0 0 {name=l906 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 780 420 0 1 {name=l907 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 450 0 1 {name=l908 sig_type=std_logic lab=VSS}
T {MT1, MT2: hold the reset gate's inner nodes at VSS in stop,
where MB1 is off and only leakage would set them} 560 480 0 0 0.18 0.18 {}

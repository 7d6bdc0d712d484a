v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference} -160 -1620 0 0 0.4 0.4 {}
T {Beta multiplier in weak inversion, I = UT ln(K)/R_B with the pair's bulk at VSS.} -160 -1570 0 0 0.22 0.22 {}
T {Every branch carries one unit (100 nA at tt, 27 C), the cascode bias branches half a unit.} -160 -1548 0 0 0.22 0.22 {}
T {pbias is a separate plain diode, so that its 4 pF load stays out of the core loop and it never slews at one unit.} -160 -1526 0 0 0.22 0.22 {}
T {Every mirror is four 4/10 um devices of two fingers in series, 4/40 um in all.} -160 -1504 0 0 0.22 0.22 {}
T {4 x 4/10 um in series:
mirror match 0.7%} -40 -1010 0 0 0.18 0.18 {}
T {MP2: unit cascode
MN1: W/L = 4, more VDS
for the pair} 60 -900 0 0 0.18 0.18 {}
T {MN2: pair, one side,
100 um2 for dVT} 60 -130 0 0 0.18 0.18 {}
T {MN4: pair, K side, 8 fingers of 10/10 um in weak inversion} 440 -560 0 0 0.18 0.18 {}
T {R_B: 6 x 392 um rppd, UT ln(8) at 100 nA;
length centres range A on the core's extraction} 860 -440 0 0 0.18 0.18 {}
T {NMOS master: 4 x 4/10 um
in series, under unit cascodes} 1300 -560 0 0 0.18 0.18 {}
T {MP7: plain diode,
fast from either side.
MN7: mirror match} 1740 -980 0 0 0.18 0.18 {}
T {half units, so half a unit of current.
Narrow diodes: unit VDS ~0.18 V,
VSD ~0.2 V} 2080 -980 0 0 0.18 0.18 {}
T {MP13: MOS cap, kick
follows the VDD ramp.
MP12 presets kick in stop.
MN16 wide: ends kick early} 2660 -1200 0 0 0.18 0.18 {}
T {MN12 to MN14: 0.15/10 um,
limit the kick current.
MN15: switch, minimum L} 2980 -620 0 0 0.18 0.18 {}
T {Power-down: minimum-L switches pull every bias
line to its rail in stop. MP17 to MP20, MN20 and
MN21 tie the cascode sources, a_src and n1,
MN22 to MN24 the nodes b, n2 and n3,
which would float} 3260 -1200 0 0 0.18 0.18 {}
T {MP21 to MP34 hold the inner nodes of the PMOS stacks at VDD in stop.
Between two off 10 um devices they have no conductance to speak of,
and the operating point of the stopped circuit would not converge} 3760 -1260 0 0 0.18 0.18 {}
N -160 -1400 20 -1400 {}
N 20 -1400 180 -1400 {}
N 180 -1400 260 -1400 {}
N 260 -1400 380 -1400 {}
N 380 -1400 540 -1400 {}
N 540 -1400 660 -1400 {}
N 660 -1400 1260 -1400 {}
N 1260 -1400 1420 -1400 {}
N 1420 -1400 1540 -1400 {}
N 1540 -1400 1700 -1400 {}
N 1700 -1400 1860 -1400 {}
N 1860 -1400 2120 -1400 {}
N 2120 -1400 2220 -1400 {}
N 2220 -1400 2420 -1400 {}
N 2420 -1400 2700 -1400 {}
N 2700 -1400 2860 -1400 {}
N 2860 -1400 3300 -1400 {}
N 3300 -1400 3460 -1400 {}
N 3460 -1400 3620 -1400 {}
N 3620 -1400 3760 -1400 {}
N -160 0 20 0 {}
N 20 0 260 0 {}
N 260 0 780 0 {}
N 780 0 1260 0 {}
N 1260 0 1420 0 {}
N 1420 0 1540 0 {}
N 1540 0 1700 0 {}
N 1700 0 1860 0 {}
N 1860 0 2120 0 {}
N 2120 0 2420 0 {}
N 2420 0 2860 0 {}
N 2860 0 3020 0 {}
N 3020 0 3300 0 {}
N 3300 0 3460 0 {}
N 3460 0 3620 0 {}
N 3620 0 3760 0 {}
N 20 -1320 20 -1310 {}
N 20 -1310 20 -1300 {}
N -20 -1350 -20 -1270 {}
N 20 -1140 20 -1130 {}
N 20 -1130 20 -1120 {}
N -20 -1170 -20 -1090 {}
N 20 -1400 20 -1380 {}
N 20 -1240 20 -1220 {}
N 20 -1220 20 -1200 {}
N -20 -1270 -20 -1170 {}
N 20 -1220 60 -1220 {}
N 20 -1060 20 -1040 {}
N 20 -1040 60 -1040 {}
N 20 -1040 20 -990 {}
N 20 -930 20 -800 {}
N 20 -800 20 -740 {}
N 20 -740 20 -470 {}
N 20 -410 20 -300 {}
N 20 -300 20 -80 {}
N 20 -20 20 0 {}
N -60 -50 -20 -50 {}
N -60 -740 -60 -50 {}
N -60 -740 20 -740 {}
N 260 -1400 260 -1150 {}
N 260 -1090 260 -1040 {}
N 60 -1040 260 -1040 {}
N 260 -170 260 0 {}
N 260 -300 260 -230 {}
N 20 -300 260 -300 {}
N 380 -1320 380 -1310 {}
N 380 -1310 380 -1300 {}
N 340 -1350 340 -1270 {}
N 380 -1140 380 -1130 {}
N 380 -1130 380 -1120 {}
N 340 -1170 340 -1090 {}
N 380 -1400 380 -1380 {}
N 380 -1240 380 -1220 {}
N 380 -1220 380 -1200 {}
N 340 -1270 340 -1170 {}
N 380 -1220 420 -1220 {}
N 380 -1060 380 -1040 {}
N 380 -1040 420 -1040 {}
N 380 -1040 380 -990 {}
N 380 -930 380 -850 {}
N 380 -850 380 -830 {}
N 380 -770 380 -700 {}
N 380 -700 420 -700 {}
N 380 -700 380 -670 {}
N 380 -610 380 -580 {}
N 340 -740 340 -640 {}
N 20 -740 340 -740 {}
N 380 -580 420 -580 {}
N 380 -580 380 -460 {}
N 380 -400 380 -380 {}
N 380 -380 420 -380 {}
N 420 -480 420 -380 {}
N 420 -480 460 -480 {}
N 460 -480 460 -460 {}
N 460 -400 460 -380 {}
N 460 -380 500 -380 {}
N 500 -480 500 -380 {}
N 500 -480 540 -480 {}
N 540 -480 540 -460 {}
N 540 -400 540 -380 {}
N 540 -380 580 -380 {}
N 580 -480 580 -380 {}
N 580 -480 620 -480 {}
N 620 -480 620 -460 {}
N 620 -400 620 -380 {}
N 620 -380 660 -380 {}
N 660 -480 660 -380 {}
N 660 -480 700 -480 {}
N 700 -480 700 -460 {}
N 700 -400 700 -380 {}
N 700 -380 740 -380 {}
N 740 -480 740 -380 {}
N 740 -480 780 -480 {}
N 780 -480 780 -460 {}
N 780 -400 780 0 {}
N 660 -1400 660 -1150 {}
N 660 -1090 660 -1040 {}
N 420 -1040 660 -1040 {}
N 1260 -1320 1260 -1310 {}
N 1260 -1310 1260 -1300 {}
N 1220 -1350 1220 -1270 {}
N 1260 -1140 1260 -1130 {}
N 1260 -1130 1260 -1120 {}
N 1220 -1170 1220 -1090 {}
N 1260 -1400 1260 -1380 {}
N 1260 -1240 1260 -1220 {}
N 1260 -1220 1260 -1200 {}
N 1220 -1270 1220 -1170 {}
N 1260 -1220 1300 -1220 {}
N 1260 -1060 1260 -1040 {}
N 1260 -1040 1300 -1040 {}
N 1260 -100 1260 -90 {}
N 1260 -90 1260 -80 {}
N 1220 -130 1220 -50 {}
N 1260 -280 1260 -270 {}
N 1260 -270 1260 -260 {}
N 1220 -310 1220 -230 {}
N 1260 -20 1260 0 {}
N 1260 -180 1260 -160 {}
N 1260 -200 1260 -180 {}
N 1220 -230 1220 -130 {}
N 1260 -180 1300 -180 {}
N 1260 -360 1260 -340 {}
N 1260 -360 1300 -360 {}
N 1260 -1040 1260 -990 {}
N 1260 -930 1260 -700 {}
N 1260 -700 1260 -470 {}
N 1260 -410 1260 -360 {}
N 1540 -1400 1540 -1150 {}
N 1540 -1090 1540 -1040 {}
N 1300 -1040 1540 -1040 {}
N 1540 -220 1540 0 {}
N 1540 -360 1540 -280 {}
N 1300 -360 1540 -360 {}
N 1700 -1320 1700 -1310 {}
N 1700 -1310 1700 -1300 {}
N 1660 -1350 1660 -1270 {}
N 1700 -1140 1700 -1130 {}
N 1700 -1130 1700 -1120 {}
N 1660 -1170 1660 -1090 {}
N 1700 -1400 1700 -1380 {}
N 1700 -1240 1700 -1220 {}
N 1700 -1220 1700 -1200 {}
N 1660 -1270 1660 -1170 {}
N 1700 -1220 1740 -1220 {}
N 1700 -1060 1700 -1040 {}
N 1700 -100 1700 -90 {}
N 1700 -90 1700 -80 {}
N 1660 -130 1660 -50 {}
N 1700 -280 1700 -270 {}
N 1700 -270 1700 -260 {}
N 1660 -310 1660 -230 {}
N 1700 -20 1700 0 {}
N 1700 -180 1700 -160 {}
N 1700 -200 1700 -180 {}
N 1660 -230 1660 -130 {}
N 1700 -180 1740 -180 {}
N 1700 -360 1700 -340 {}
N 1700 -360 1740 -360 {}
N 1700 -1040 1700 -700 {}
N 1700 -700 1700 -470 {}
N 1700 -410 1700 -360 {}
N 2120 -1320 2120 -1310 {}
N 2120 -1310 2120 -1300 {}
N 2080 -1350 2080 -1270 {}
N 2120 -100 2120 -90 {}
N 2120 -90 2120 -80 {}
N 2080 -130 2080 -50 {}
N 2120 -1400 2120 -1380 {}
N 2120 -1240 2120 -1230 {}
N 2120 -1230 2120 -1220 {}
N 2120 -1160 2120 -700 {}
N 2120 -700 2120 -600 {}
N 2120 -600 2120 -160 {}
N 2120 -20 2120 0 {}
N 2060 -130 2080 -130 {}
N 2060 -600 2060 -130 {}
N 2060 -600 2120 -600 {}
N 2220 -1400 2220 -1330 {}
N 2220 -1270 2220 -1230 {}
N 2120 -1230 2220 -1230 {}
N 2420 -1320 2420 -1310 {}
N 2420 -1310 2420 -1300 {}
N 2380 -1350 2380 -1270 {}
N 2420 -100 2420 -90 {}
N 2420 -90 2420 -80 {}
N 2380 -130 2380 -50 {}
N 2420 -1400 2420 -1380 {}
N 2420 -1240 2420 -1180 {}
N 2420 -1180 2420 -700 {}
N 2420 -700 2420 -240 {}
N 2360 -1270 2380 -1270 {}
N 2360 -1270 2360 -1180 {}
N 2360 -1180 2420 -1180 {}
N 2420 -180 2420 -170 {}
N 2420 -170 2420 -160 {}
N 2420 -20 2420 0 {}
N 2700 -1400 2700 -1380 {}
N 2860 -1400 2860 -1380 {}
N 2860 -20 2860 0 {}
N 2860 -1320 2860 -1260 {}
N 2860 -1260 2860 -900 {}
N 2860 -900 2860 -520 {}
N 2860 -520 2860 -80 {}
N 2640 -1350 2660 -1350 {}
N 2640 -1350 2640 -1260 {}
N 2640 -1260 2860 -1260 {}
N 2980 -520 2980 -440 {}
N 3020 -410 3020 -380 {}
N 3100 -520 3100 -440 {}
N 3140 -410 3140 -380 {}
N 3220 -520 3220 -440 {}
N 3260 -410 3260 -380 {}
N 2860 -520 2980 -520 {}
N 2980 -520 3100 -520 {}
N 3100 -520 3220 -520 {}
N 3020 -380 3060 -380 {}
N 3060 -380 3140 -380 {}
N 3140 -380 3260 -380 {}
N 3020 -380 3020 -330 {}
N 3020 -270 3020 0 {}
N 3300 -1400 3300 -1380 {}
N 3460 -1400 3460 -1380 {}
N 3620 -1400 3620 -1380 {}
N 3300 -20 3300 0 {}
N 3460 -20 3460 0 {}
N 3620 -20 3620 0 {}
N 3760 0 3920 0 {}
N 3920 0 4080 0 {}
N 3760 -20 3760 0 {}
N 3920 -20 3920 0 {}
N 4080 -20 4080 0 {}
N 3760 -1400 3920 -1400 {}
N 3920 -1400 3920 -1380 {}
N 4060 -1400 4060 -1380 {}
N 3920 -1400 4060 -1400 {}
N 4200 -1400 4200 -1380 {}
N 4060 -1400 4200 -1400 {}
N 4340 -1400 4340 -1380 {}
N 4200 -1400 4340 -1400 {}
N 4480 -1400 4480 -1380 {}
N 4340 -1400 4480 -1400 {}
N 4620 -1400 4620 -1380 {}
N 4480 -1400 4620 -1400 {}
N 4760 -1400 4760 -1380 {}
N 4620 -1400 4760 -1400 {}
N 4900 -1400 4900 -1380 {}
N 4760 -1400 4900 -1400 {}
N 5040 -1400 5040 -1380 {}
N 4900 -1400 5040 -1400 {}
N 5180 -1400 5180 -1380 {}
N 5040 -1400 5180 -1400 {}
N 5320 -1400 5320 -1380 {}
N 5180 -1400 5320 -1400 {}
N 5460 -1400 5460 -1380 {}
N 5320 -1400 5460 -1400 {}
N 5600 -1400 5600 -1380 {}
N 5460 -1400 5600 -1400 {}
N 5740 -1400 5740 -1380 {}
N 5600 -1400 5740 -1400 {}
C {devices/iopin.sym} -140 -800 0 1 {name=p1 lab=stop}
C {devices/iopin.sym} -140 -770 0 1 {name=p2 lab=stopb}
C {devices/iopin.sym} 3800 -800 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} 3800 -770 0 0 {name=p4 lab=pcasc}
C {devices/iopin.sym} 3800 -740 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} 3800 -710 0 0 {name=p6 lab=ncasc}
C {devices/iopin.sym} -160 -1400 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -160 0 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1350 0 0 {name=MP1A l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1270 0 0 {name=MP1B l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1170 0 0 {name=MP1C l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1090 0 0 {name=MP1D l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -960 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MN2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -1350 0 0 {name=MP3A l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -1270 0 0 {name=MP3B l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -1170 0 0 {name=MP3C l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -1090 0 0 {name=MP3D l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -960 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -800 0 0 {name=MN3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -640 0 0 {name=MN4 l=10u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=18.2p ad=15.2p ps=103.64u pd=83.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 380 -430 0 0 {name=R1 w=1u l=392u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 460 -430 0 0 {name=R2 w=1u l=392u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 -430 0 0 {name=R3 w=1u l=392u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 620 -430 0 0 {name=R4 w=1u l=392u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 -430 0 0 {name=R5 w=1u l=392u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 780 -430 0 0 {name=R6 w=1u l=392u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1350 0 0 {name=MP5A l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1270 0 0 {name=MP5B l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1170 0 0 {name=MP5C l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1090 0 0 {name=MP5D l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -960 0 0 {name=MP6 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -440 0 0 {name=MN5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -230 0 0 {name=MN6B l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -310 0 0 {name=MN6A l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -50 0 0 {name=MN6D l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -130 0 0 {name=MN6C l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -230 0 0 {name=MN7B l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -310 0 0 {name=MN7A l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -50 0 0 {name=MN7D l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -130 0 0 {name=MN7C l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -440 0 0 {name=MN8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -1350 0 0 {name=MP7A l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -1270 0 0 {name=MP7B l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -1170 0 0 {name=MP7C l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -1090 0 0 {name=MP7D l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -1350 0 0 {name=MP9A l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -1270 0 0 {name=MP9B l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -1190 0 0 {name=MP10 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -50 0 0 {name=MN9A l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -130 0 0 {name=MN9B l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1350 0 0 {name=MP11A l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1270 0 0 {name=MP11B l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -210 0 0 {name=MN10 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -50 0 0 {name=MN11A l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -130 0 0 {name=MN11B l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -440 0 0 {name=MN12 l=10u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 -440 0 0 {name=MN13 l=10u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 -440 0 0 {name=MN14 l=10u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -300 0 0 {name=MN15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 -50 0 0 {name=MN16 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -1350 0 0 {name=MP12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -1350 0 0 {name=MP13 l=5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -1350 0 0 {name=MP14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -1120 0 0 {name=MP17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -1120 0 0 {name=MP18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -1120 0 0 {name=MP19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1300 0 0 {name=MP20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -200 0 0 {name=MN20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -250 0 0 {name=MN21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 -1350 0 0 {name=MP15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -1350 0 0 {name=MP16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 -50 0 0 {name=MN17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 -50 0 0 {name=MN18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -50 0 0 {name=MN19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -1350 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 20 -1310 0 0 {name=l3 sig_type=std_logic lab=mp1_s1}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1090 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 20 -1130 0 0 {name=l6 sig_type=std_logic lab=mp1_s3}
C {devices/lab_wire.sym} 60 -1220 0 0 {name=l13 sig_type=std_logic lab=mp1_s2}
C {devices/lab_pin.sym} -20 -1350 0 0 {name=l14 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 20 -960 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 60 -1040 0 0 {name=l19 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 -960 0 0 {name=l20 sig_type=std_logic lab=pcasc}
C {devices/lab_wire.sym} 20 -800 0 0 {name=l21 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l22 sig_type=std_logic lab=ncasc}
C {devices/lab_wire.sym} 20 -300 0 0 {name=l23 sig_type=std_logic lab=a_src}
C {devices/lab_pin.sym} 260 -1120 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -1120 0 0 {name=l25 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l27 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 380 -1350 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -1270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 380 -1310 0 0 {name=l30 sig_type=std_logic lab=mp3_s1}
C {devices/lab_pin.sym} 380 -1170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -1090 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 380 -1130 0 0 {name=l33 sig_type=std_logic lab=mp3_s3}
C {devices/lab_wire.sym} 420 -1220 0 0 {name=l40 sig_type=std_logic lab=mp3_s2}
C {devices/lab_pin.sym} 340 -1350 0 0 {name=l41 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 380 -960 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -800 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 420 -1040 0 0 {name=l45 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 340 -960 0 0 {name=l46 sig_type=std_logic lab=pcasc}
C {devices/lab_wire.sym} 380 -850 0 0 {name=l47 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 340 -800 0 0 {name=l48 sig_type=std_logic lab=ncasc}
C {devices/lab_wire.sym} 420 -700 0 0 {name=l49 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 380 -640 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 420 -580 0 0 {name=l58 sig_type=std_logic lab=r}
C {devices/lab_wire.sym} 420 -380 0 0 {name=l59 sig_type=std_logic lab=r1}
C {devices/lab_wire.sym} 500 -380 0 0 {name=l60 sig_type=std_logic lab=r2}
C {devices/lab_wire.sym} 580 -380 0 0 {name=l61 sig_type=std_logic lab=r3}
C {devices/lab_wire.sym} 660 -380 0 0 {name=l62 sig_type=std_logic lab=r4}
C {devices/lab_wire.sym} 740 -380 0 0 {name=l63 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 660 -1120 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -1120 0 0 {name=l65 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 1260 -1350 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -1270 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1260 -1310 0 0 {name=l68 sig_type=std_logic lab=mp5_s1}
C {devices/lab_pin.sym} 1260 -1170 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -1090 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1260 -1130 0 0 {name=l71 sig_type=std_logic lab=mp5_s3}
C {devices/lab_wire.sym} 1300 -1220 0 0 {name=l78 sig_type=std_logic lab=mp5_s2}
C {devices/lab_pin.sym} 1220 -1350 0 0 {name=l79 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 1260 -960 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -440 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1260 -90 0 0 {name=l85 sig_type=std_logic lab=mn6_s3}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -310 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1260 -270 0 0 {name=l88 sig_type=std_logic lab=mn6_s1}
C {devices/lab_wire.sym} 1300 -180 0 0 {name=l95 sig_type=std_logic lab=mn6_s2}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l96 sig_type=std_logic lab=nbias}
C {devices/lab_wire.sym} 1300 -1040 0 0 {name=l98 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1220 -960 0 0 {name=l99 sig_type=std_logic lab=pcasc}
C {devices/lab_wire.sym} 1260 -700 0 0 {name=l100 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 -440 0 0 {name=l101 sig_type=std_logic lab=ncasc}
C {devices/lab_wire.sym} 1300 -360 0 0 {name=l102 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1540 -1120 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -1120 0 0 {name=l104 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 1540 -250 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -250 0 0 {name=l106 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 1700 -1350 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -1270 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1700 -1310 0 0 {name=l109 sig_type=std_logic lab=mp7_s1}
C {devices/lab_pin.sym} 1700 -1170 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -1090 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1700 -1130 0 0 {name=l112 sig_type=std_logic lab=mp7_s3}
C {devices/lab_wire.sym} 1740 -1220 0 0 {name=l119 sig_type=std_logic lab=mp7_s2}
C {devices/lab_pin.sym} 1660 -1350 0 0 {name=l120 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1700 -440 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1700 -90 0 0 {name=l125 sig_type=std_logic lab=mn7_s3}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -310 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1700 -270 0 0 {name=l128 sig_type=std_logic lab=mn7_s1}
C {devices/lab_wire.sym} 1740 -180 0 0 {name=l135 sig_type=std_logic lab=mn7_s2}
C {devices/lab_pin.sym} 1660 -50 0 0 {name=l136 sig_type=std_logic lab=nbias}
C {devices/lab_wire.sym} 1700 -700 0 0 {name=l138 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1660 -440 0 0 {name=l139 sig_type=std_logic lab=ncasc}
C {devices/lab_wire.sym} 1740 -360 0 0 {name=l140 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2120 -1350 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -1270 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2120 -1310 0 0 {name=l143 sig_type=std_logic lab=mp9_mid}
C {devices/lab_pin.sym} 2120 -1190 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2120 -90 0 0 {name=l147 sig_type=std_logic lab=mn9_mid}
C {devices/lab_wire.sym} 2120 -1230 0 0 {name=l148 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 2080 -1350 0 0 {name=l149 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 2080 -1190 0 0 {name=l150 sig_type=std_logic lab=pcasc}
C {devices/lab_wire.sym} 2120 -700 0 0 {name=l151 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 2220 -1300 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -1300 0 0 {name=l153 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 2420 -1350 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -1270 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2420 -1310 0 0 {name=l156 sig_type=std_logic lab=mp11_mid}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2420 -90 0 0 {name=l160 sig_type=std_logic lab=mn11_mid}
C {devices/lab_wire.sym} 2420 -700 0 0 {name=l161 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2380 -210 0 0 {name=l162 sig_type=std_logic lab=ncasc}
C {devices/lab_wire.sym} 2420 -170 0 0 {name=l163 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l164 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2700 -1350 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 -1350 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 -50 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 -1320 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -1350 0 0 {name=l169 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 2820 -50 0 0 {name=l170 sig_type=std_logic lab=a}
C {devices/lab_wire.sym} 2860 -900 0 0 {name=l171 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 3020 -440 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 -470 0 0 {name=l173 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 3140 -440 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3140 -470 0 0 {name=l175 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 3260 -440 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3260 -470 0 0 {name=l177 sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} 3060 -380 0 0 {name=l178 sig_type=std_logic lab=kick_src}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l180 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 3300 -1350 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3300 -1320 0 1 {name=l182 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 3260 -1350 0 0 {name=l183 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 3460 -1350 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3460 -1320 0 1 {name=l185 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3420 -1350 0 0 {name=l186 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 3620 -1350 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 -1320 0 1 {name=l188 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 3580 -1350 0 0 {name=l189 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 3300 -50 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 -80 0 1 {name=l191 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3260 -50 0 0 {name=l192 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 3460 -50 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3460 -80 0 1 {name=l194 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 3420 -50 0 0 {name=l195 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 3620 -50 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 -80 0 1 {name=l197 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 3580 -50 0 0 {name=l198 sig_type=std_logic lab=stop}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 -50 0 0 {name=MN22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3760 -50 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3760 -80 0 1 {name=l200 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 3720 -50 0 0 {name=l201 sig_type=std_logic lab=stop}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -50 0 0 {name=MN23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3920 -50 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 -80 0 1 {name=l203 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3880 -50 0 0 {name=l204 sig_type=std_logic lab=stop}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 -50 0 0 {name=MN24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4080 -50 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4080 -80 0 1 {name=l206 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 4040 -50 0 0 {name=l207 sig_type=std_logic lab=stop}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -1350 0 0 {name=MP21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3920 -1350 0 1 {name=lc21a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3920 -1320 0 1 {name=lc21b sig_type=std_logic lab=mp1_s1}
C {devices/lab_pin.sym} 3880 -1350 0 0 {name=lc21c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 -1350 0 0 {name=MP22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4060 -1350 0 1 {name=lc22a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4060 -1320 0 1 {name=lc22b sig_type=std_logic lab=mp1_s2}
C {devices/lab_pin.sym} 4020 -1350 0 0 {name=lc22c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 -1350 0 0 {name=MP23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4200 -1350 0 1 {name=lc23a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4200 -1320 0 1 {name=lc23b sig_type=std_logic lab=mp1_s3}
C {devices/lab_pin.sym} 4160 -1350 0 0 {name=lc23c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 -1350 0 0 {name=MP24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4340 -1350 0 1 {name=lc24a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4340 -1320 0 1 {name=lc24b sig_type=std_logic lab=mp3_s1}
C {devices/lab_pin.sym} 4300 -1350 0 0 {name=lc24c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4460 -1350 0 0 {name=MP25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4480 -1350 0 1 {name=lc25a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4480 -1320 0 1 {name=lc25b sig_type=std_logic lab=mp3_s2}
C {devices/lab_pin.sym} 4440 -1350 0 0 {name=lc25c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -1350 0 0 {name=MP26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4620 -1350 0 1 {name=lc26a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4620 -1320 0 1 {name=lc26b sig_type=std_logic lab=mp3_s3}
C {devices/lab_pin.sym} 4580 -1350 0 0 {name=lc26c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4740 -1350 0 0 {name=MP27 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4760 -1350 0 1 {name=lc27a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4760 -1320 0 1 {name=lc27b sig_type=std_logic lab=mp5_s1}
C {devices/lab_pin.sym} 4720 -1350 0 0 {name=lc27c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 -1350 0 0 {name=MP28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4900 -1350 0 1 {name=lc28a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4900 -1320 0 1 {name=lc28b sig_type=std_logic lab=mp5_s2}
C {devices/lab_pin.sym} 4860 -1350 0 0 {name=lc28c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5020 -1350 0 0 {name=MP29 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5040 -1350 0 1 {name=lc29a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5040 -1320 0 1 {name=lc29b sig_type=std_logic lab=mp5_s3}
C {devices/lab_pin.sym} 5000 -1350 0 0 {name=lc29c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5160 -1350 0 0 {name=MP30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5180 -1350 0 1 {name=lc30a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5180 -1320 0 1 {name=lc30b sig_type=std_logic lab=mp7_s1}
C {devices/lab_pin.sym} 5140 -1350 0 0 {name=lc30c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -1350 0 0 {name=MP31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5320 -1350 0 1 {name=lc31a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5320 -1320 0 1 {name=lc31b sig_type=std_logic lab=mp7_s2}
C {devices/lab_pin.sym} 5280 -1350 0 0 {name=lc31c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5440 -1350 0 0 {name=MP32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5460 -1350 0 1 {name=lc32a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5460 -1320 0 1 {name=lc32b sig_type=std_logic lab=mp7_s3}
C {devices/lab_pin.sym} 5420 -1350 0 0 {name=lc32c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 -1350 0 0 {name=MP33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5600 -1350 0 1 {name=lc33a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5600 -1320 0 1 {name=lc33b sig_type=std_logic lab=mp9_mid}
C {devices/lab_pin.sym} 5560 -1350 0 0 {name=lc33c sig_type=std_logic lab=stopb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5720 -1350 0 0 {name=MP34 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 5740 -1350 0 1 {name=lc34a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5740 -1320 0 1 {name=lc34b sig_type=std_logic lab=mp11_mid}
C {devices/lab_pin.sym} 5700 -1350 0 0 {name=lc34c sig_type=std_logic lab=stopb}

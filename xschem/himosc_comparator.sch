v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold comparator} -160 -1180 0 0 0.4 0.4 {}
T {PMOS pair with an NMOS mirror, then a current-starved inverter and a plain inverter.} -160 -1130 0 0 0.22 0.22 {}
T {Every PMOS unit is W/L = 0.1 as two 10 um halves. The range legs are steered to VSS in range B, so none ever turns off.} -160 -1105 0 0 0.22 0.22 {}
T {tail: four 100 nA legs, each a unit W/L = 0.1
and a cascode. Legs 2 to 4 are steered by a short pair
that carries no signal, to VSS in range B} 120 -1060 0 0 0.18 0.18 {}
T {pair: W/L = 17 in weak inversion, so gm and delay
scale with the tail. 24 um2 for offset. Bulk on the
common source: no body effect at 0.3 V inputs} 60 -430 0 0 0.18 0.18 {}
T {mirror: W/L = 1 keeps the trip voltage
low, 16 um2 for matching} 60 -40 0 0 0.18 0.18 {}
T {pull-up: four 50 nA legs, half units as two 10 um halves,
on the cell's own pbias_local and pcasc_local. The half
cascode keeps the unit drain within 0.3 V while x1 rests high} 1120 -1060 0 0 0.18 0.18 {}
T {MN3 small: its gate and Miller charge
load o1, which sets the delay.
MN4 cuts the inverter in stop} 1060 -260 0 0 0.18 0.18 {}
T {MX clamp: takes the pull-up current once x1 is
~0.3 V under VDD. Minimum square: a wide clamp
opens the next inverter} 2050 -420 0 0 0.18 0.18 {}
T {MP5 holds x1 high,
so out low, in stop} 2260 -960 0 0 0.18 0.18 {}
T {L = 1 um bounds crowbar
on the slow x1 edge} 2460 -200 0 0 0.18 0.18 {}
N -160 -1000 20 -1000 {}
N 20 -1000 260 -1000 {}
N 260 -1000 500 -1000 {}
N 500 -1000 740 -1000 {}
N 740 -1000 1020 -1000 {}
N 1020 -1000 1260 -1000 {}
N 1260 -1000 1500 -1000 {}
N 1500 -1000 1740 -1000 {}
N 1740 -1000 2220 -1000 {}
N 2220 -1000 2420 -1000 {}
N 2420 -1000 2560 -1000 {}
N -160 0 20 0 {}
N 20 0 320 0 {}
N 320 0 1020 0 {}
N 1020 0 2020 0 {}
N 2020 0 2420 0 {}
N 2420 0 2560 0 {}
N 20 -1000 20 -950 {}
N 20 -890 20 -880 {}
N 20 -880 20 -870 {}
N 20 -810 20 -800 {}
N 20 -800 20 -790 {}
N -20 -920 -20 -840 {}
N 20 -730 20 -600 {}
N 260 -1000 260 -950 {}
N 260 -890 260 -880 {}
N 260 -880 260 -870 {}
N 260 -810 260 -800 {}
N 260 -800 260 -790 {}
N 220 -920 220 -840 {}
N 260 -730 260 -710 {}
N 260 -710 260 -690 {}
N 260 -710 380 -710 {}
N 380 -710 380 -690 {}
N 260 -630 260 -600 {}
N 500 -1000 500 -950 {}
N 500 -890 500 -880 {}
N 500 -880 500 -870 {}
N 500 -810 500 -800 {}
N 500 -800 500 -790 {}
N 460 -920 460 -840 {}
N 500 -730 500 -710 {}
N 500 -710 500 -690 {}
N 500 -710 620 -710 {}
N 620 -710 620 -690 {}
N 500 -630 500 -600 {}
N 740 -1000 740 -950 {}
N 740 -890 740 -880 {}
N 740 -880 740 -870 {}
N 740 -810 740 -800 {}
N 740 -800 740 -790 {}
N 700 -920 700 -840 {}
N 740 -730 740 -710 {}
N 740 -710 740 -690 {}
N 740 -710 860 -710 {}
N 860 -710 860 -690 {}
N 740 -630 740 -600 {}
N 20 -600 60 -600 {}
N 60 -600 260 -600 {}
N 260 -600 320 -600 {}
N 320 -600 500 -600 {}
N 500 -600 740 -600 {}
N 20 -600 20 -510 {}
N 320 -600 320 -510 {}
N 20 -450 20 -300 {}
N 20 -300 20 -160 {}
N 20 -160 20 -110 {}
N 320 -450 320 -300 {}
N 320 -300 320 -110 {}
N 20 -50 20 0 {}
N 320 -50 320 0 {}
N -20 -160 -20 -80 {}
N -20 -160 20 -160 {}
N 20 -160 260 -160 {}
N 260 -160 260 -80 {}
N 260 -80 280 -80 {}
N -140 -480 -20 -480 {}
N 240 -480 280 -480 {}
N 1020 -1000 1020 -950 {}
N 1020 -890 1020 -880 {}
N 1020 -880 1020 -870 {}
N 1020 -810 1020 -800 {}
N 1020 -800 1020 -790 {}
N 980 -920 980 -840 {}
N 1020 -730 1020 -600 {}
N 1260 -1000 1260 -950 {}
N 1260 -890 1260 -880 {}
N 1260 -880 1260 -870 {}
N 1260 -810 1260 -800 {}
N 1260 -800 1260 -790 {}
N 1220 -920 1220 -840 {}
N 1260 -730 1260 -710 {}
N 1260 -710 1260 -690 {}
N 1260 -710 1380 -710 {}
N 1380 -710 1380 -690 {}
N 1260 -630 1260 -600 {}
N 1500 -1000 1500 -950 {}
N 1500 -890 1500 -880 {}
N 1500 -880 1500 -870 {}
N 1500 -810 1500 -800 {}
N 1500 -800 1500 -790 {}
N 1460 -920 1460 -840 {}
N 1500 -730 1500 -710 {}
N 1500 -710 1500 -690 {}
N 1500 -710 1620 -710 {}
N 1620 -710 1620 -690 {}
N 1500 -630 1500 -600 {}
N 1740 -1000 1740 -950 {}
N 1740 -890 1740 -880 {}
N 1740 -880 1740 -870 {}
N 1740 -810 1740 -800 {}
N 1740 -800 1740 -790 {}
N 1700 -920 1700 -840 {}
N 1740 -730 1740 -710 {}
N 1740 -710 1740 -690 {}
N 1740 -710 1860 -710 {}
N 1860 -710 1860 -690 {}
N 1740 -630 1740 -600 {}
N 1020 -600 1060 -600 {}
N 1060 -600 1260 -600 {}
N 1260 -600 1500 -600 {}
N 1500 -600 1740 -600 {}
N 1020 -600 1020 -230 {}
N 1020 -170 1020 -150 {}
N 1020 -150 1020 -110 {}
N 1020 -50 1020 0 {}
N 320 -300 960 -300 {}
N 960 -300 960 -200 {}
N 960 -200 980 -200 {}
N 1740 -600 2020 -600 {}
N 2020 -600 2020 -510 {}
N 2020 -450 2020 0 {}
N 2220 -1000 2220 -950 {}
N 2220 -890 2220 -600 {}
N 2020 -600 2220 -600 {}
N 2420 -1000 2420 -510 {}
N 2420 -50 2420 0 {}
N 2420 -450 2420 -300 {}
N 2420 -300 2420 -110 {}
N 2380 -480 2380 -80 {}
N 2220 -600 2380 -600 {}
N 2380 -600 2380 -480 {}
N 2420 -300 2480 -300 {}
C {devices/iopin.sym} -140 -480 0 1 {name=p1 lab=inp}
C {devices/iopin.sym} 240 -480 0 1 {name=p2 lab=inn}
C {devices/iopin.sym} 2480 -300 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -140 -770 0 1 {name=p4 lab=pbias}
C {devices/iopin.sym} -140 -740 0 1 {name=p5 lab=pcasc}
C {devices/iopin.sym} -140 -710 0 1 {name=p6 lab=rng}
C {devices/iopin.sym} -140 -680 0 1 {name=p7 lab=rngb}
C {devices/iopin.sym} -140 -650 0 1 {name=p8 lab=stopb}
C {devices/iopin.sym} -140 -620 0 1 {name=p11 lab=tail}
C {devices/iopin.sym} -160 -1000 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} -160 0 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -920 0 0 {name=MT1A l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -840 0 0 {name=MT1B l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -760 0 0 {name=MC1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -920 0 0 {name=MT2A l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -840 0 0 {name=MT2B l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -760 0 0 {name=MC2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -660 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -660 0 0 {name=MSD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -920 0 0 {name=MT3A l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -840 0 0 {name=MT3B l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -760 0 0 {name=MC3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -660 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -660 0 0 {name=MSD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -920 0 0 {name=MT4A l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -840 0 0 {name=MT4B l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -760 0 0 {name=MC4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -660 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -660 0 0 {name=MSD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=M1 l=1.2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -480 0 0 {name=M2 l=1.2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -80 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -920 0 0 {name=MP1A l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -840 0 0 {name=MP1B l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -760 0 0 {name=MK1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -920 0 0 {name=MP2A l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -840 0 0 {name=MP2B l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -760 0 0 {name=MK2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -660 0 0 {name=MQ2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -660 0 0 {name=MQD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -920 0 0 {name=MP3A l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -840 0 0 {name=MP3B l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -760 0 0 {name=MK3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -660 0 0 {name=MQ3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -660 0 0 {name=MQD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -920 0 0 {name=MP4A l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -840 0 0 {name=MP4B l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -760 0 0 {name=MK4 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -660 0 0 {name=MQ4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -660 0 0 {name=MQD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -480 0 0 {name=MX l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -80 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -920 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -480 0 0 {name=MP6 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -80 0 0 {name=MN5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -920 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -840 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -760 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 20 -880 0 0 {name=l4 sig_type=std_logic lab=m1}
C {devices/lab_wire.sym} 20 -800 0 0 {name=l5 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -20 -920 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 -760 0 0 {name=l7 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 260 -920 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -840 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -760 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 260 -880 0 0 {name=l11 sig_type=std_logic lab=m2}
C {devices/lab_wire.sym} 260 -800 0 0 {name=l12 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 220 -920 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -760 0 0 {name=l14 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 260 -660 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -660 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 260 -710 0 0 {name=l17 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 220 -660 0 0 {name=l18 sig_type=std_logic lab=rng}
C {devices/lab_pin.sym} 340 -660 0 0 {name=l19 sig_type=std_logic lab=rngb}
C {devices/lab_pin.sym} 380 -630 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -920 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -840 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -760 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 500 -880 0 0 {name=l24 sig_type=std_logic lab=m3}
C {devices/lab_wire.sym} 500 -800 0 0 {name=l25 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 460 -920 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 460 -760 0 0 {name=l27 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 500 -660 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -660 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 500 -710 0 0 {name=l30 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 460 -660 0 0 {name=l31 sig_type=std_logic lab=rng}
C {devices/lab_pin.sym} 580 -660 0 0 {name=l32 sig_type=std_logic lab=rngb}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -920 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -840 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -760 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 740 -880 0 0 {name=l37 sig_type=std_logic lab=m4}
C {devices/lab_wire.sym} 740 -800 0 0 {name=l38 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 700 -920 0 0 {name=l39 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 700 -760 0 0 {name=l40 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 740 -660 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -660 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 740 -710 0 0 {name=l43 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 700 -660 0 0 {name=l44 sig_type=std_logic lab=rng}
C {devices/lab_pin.sym} 820 -660 0 0 {name=l45 sig_type=std_logic lab=rngb}
C {devices/lab_pin.sym} 860 -630 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 60 -600 0 0 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 20 -300 0 0 {name=l52 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 320 -300 0 0 {name=l53 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1020 -920 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -840 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -760 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1020 -880 0 0 {name=l57 sig_type=std_logic lab=v1}
C {devices/lab_wire.sym} 1020 -800 0 0 {name=l58 sig_type=std_logic lab=w1}
C {devices/lab_pin.sym} 980 -920 0 0 {name=l59 sig_type=std_logic lab=pbias_local}
C {devices/lab_pin.sym} 980 -760 0 0 {name=l60 sig_type=std_logic lab=pcasc_local}
C {devices/lab_pin.sym} 1260 -920 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -840 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -760 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1260 -880 0 0 {name=l64 sig_type=std_logic lab=v2}
C {devices/lab_wire.sym} 1260 -800 0 0 {name=l65 sig_type=std_logic lab=w2}
C {devices/lab_pin.sym} 1220 -920 0 0 {name=l66 sig_type=std_logic lab=pbias_local}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l67 sig_type=std_logic lab=pcasc_local}
C {devices/lab_pin.sym} 1260 -660 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -660 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1260 -710 0 0 {name=l70 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1220 -660 0 0 {name=l71 sig_type=std_logic lab=rng}
C {devices/lab_pin.sym} 1340 -660 0 0 {name=l72 sig_type=std_logic lab=rngb}
C {devices/lab_pin.sym} 1380 -630 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -920 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -840 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -760 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1500 -880 0 0 {name=l77 sig_type=std_logic lab=v3}
C {devices/lab_wire.sym} 1500 -800 0 0 {name=l78 sig_type=std_logic lab=w3}
C {devices/lab_pin.sym} 1460 -920 0 0 {name=l79 sig_type=std_logic lab=pbias_local}
C {devices/lab_pin.sym} 1460 -760 0 0 {name=l80 sig_type=std_logic lab=pcasc_local}
C {devices/lab_pin.sym} 1500 -660 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -660 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1500 -710 0 0 {name=l83 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 1460 -660 0 0 {name=l84 sig_type=std_logic lab=rng}
C {devices/lab_pin.sym} 1580 -660 0 0 {name=l85 sig_type=std_logic lab=rngb}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -920 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 -840 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 -760 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1740 -880 0 0 {name=l90 sig_type=std_logic lab=v4}
C {devices/lab_wire.sym} 1740 -800 0 0 {name=l91 sig_type=std_logic lab=w4}
C {devices/lab_pin.sym} 1700 -920 0 0 {name=l92 sig_type=std_logic lab=pbias_local}
C {devices/lab_pin.sym} 1700 -760 0 0 {name=l93 sig_type=std_logic lab=pcasc_local}
C {devices/lab_pin.sym} 1740 -660 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 -660 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1740 -710 0 0 {name=l96 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 1700 -660 0 0 {name=l97 sig_type=std_logic lab=rng}
C {devices/lab_pin.sym} 1820 -660 0 0 {name=l98 sig_type=std_logic lab=rngb}
C {devices/lab_pin.sym} 1860 -630 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1060 -600 0 0 {name=l100 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1020 -150 0 0 {name=l103 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l104 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 2020 -480 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -480 0 0 {name=l106 sig_type=std_logic lab=pcasc_local}
C {devices/lab_pin.sym} 2220 -920 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -920 0 0 {name=l108 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -80 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {local bias: one pbias half unit into an NMOS mirror that feeds
copies of pbias and pcasc for the pull-up legs and the clamp.
x1 swings rail to rail and kicks these lines at every trip, so
the kick stays in this cell and never reaches the shared pbias} 2780 -1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -920 0 0 {name=MR1A l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2820 -950 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -890 0 1 {name=l112 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 2780 -920 0 0 {name=l113 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2820 -920 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -840 0 0 {name=MR1B l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2820 -870 0 1 {name=l115 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 2820 -810 0 1 {name=l116 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2780 -840 0 0 {name=l117 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2820 -840 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -760 0 0 {name=MRC l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2820 -790 0 1 {name=l119 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2820 -730 0 1 {name=l120 sig_type=std_logic lab=nlocal}
C {devices/lab_pin.sym} 2780 -760 0 0 {name=l121 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2820 -760 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -80 0 0 {name=MNR l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2820 -110 0 1 {name=l123 sig_type=std_logic lab=nlocal}
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 -80 0 0 {name=l125 sig_type=std_logic lab=nlocal}
C {devices/lab_pin.sym} 2820 -80 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -80 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3020 -110 0 1 {name=l127 sig_type=std_logic lab=pbias_local}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 -80 0 0 {name=l129 sig_type=std_logic lab=nlocal}
C {devices/lab_pin.sym} 3020 -80 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -80 0 0 {name=MND l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3220 -110 0 1 {name=l131 sig_type=std_logic lab=pcasc_local}
C {devices/lab_pin.sym} 3220 -50 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 -80 0 0 {name=l133 sig_type=std_logic lab=nlocal}
C {devices/lab_pin.sym} 3220 -80 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -920 0 0 {name=MBA l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3020 -950 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 -890 0 1 {name=l136 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2980 -920 0 0 {name=l137 sig_type=std_logic lab=pbias_local}
C {devices/lab_pin.sym} 3020 -920 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -840 0 0 {name=MBB l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3020 -870 0 1 {name=l139 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 3020 -810 0 1 {name=l140 sig_type=std_logic lab=pbias_local}
C {devices/lab_pin.sym} 2980 -840 0 0 {name=l141 sig_type=std_logic lab=pbias_local}
C {devices/lab_pin.sym} 3020 -840 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -920 0 0 {name=MDA l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3220 -950 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -890 0 1 {name=l144 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 3180 -920 0 0 {name=l145 sig_type=std_logic lab=pcasc_local}
C {devices/lab_pin.sym} 3220 -920 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -840 0 0 {name=MDB l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3220 -870 0 1 {name=l147 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 3220 -810 0 1 {name=l148 sig_type=std_logic lab=pcasc_local}
C {devices/lab_pin.sym} 3180 -840 0 0 {name=l149 sig_type=std_logic lab=pcasc_local}
C {devices/lab_pin.sym} 3220 -840 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -920 0 0 {name=MP7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3420 -950 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -890 0 1 {name=l152 sig_type=std_logic lab=pbias_local}
C {devices/lab_pin.sym} 3380 -920 0 0 {name=l153 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 3420 -920 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -760 0 0 {name=MP8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3420 -790 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -730 0 1 {name=l156 sig_type=std_logic lab=pcasc_local}
C {devices/lab_pin.sym} 3380 -760 0 0 {name=l157 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 3420 -760 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {stop ties: with stopb low, stop_local holds the tail at VSS and
the cascode sources of every pbias leg rise to VDD, so no node
is left between two off devices for the stopped operating point} 3580 -1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -920 0 0 {name=MP9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3620 -950 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 -890 0 1 {name=l160 sig_type=std_logic lab=stop_local}
C {devices/lab_pin.sym} 3580 -920 0 0 {name=l161 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 3620 -920 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -80 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3620 -110 0 1 {name=l163 sig_type=std_logic lab=stop_local}
C {devices/lab_pin.sym} 3620 -50 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 -80 0 0 {name=l165 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 3620 -80 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -80 0 0 {name=MN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3820 -110 0 1 {name=l167 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3820 -50 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3780 -80 0 0 {name=l169 sig_type=std_logic lab=stop_local}
C {devices/lab_pin.sym} 3820 -80 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -920 0 0 {name=MP10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3820 -950 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 -890 0 1 {name=l172 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 3780 -920 0 0 {name=l173 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 3820 -920 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -920 0 0 {name=MP11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4020 -950 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 -890 0 1 {name=l176 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 3980 -920 0 0 {name=l177 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 4020 -920 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -920 0 0 {name=MP12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4220 -950 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4220 -890 0 1 {name=l180 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 4180 -920 0 0 {name=l181 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 4220 -920 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -920 0 0 {name=MP13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4420 -950 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4420 -890 0 1 {name=l184 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 4380 -920 0 0 {name=l185 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 4420 -920 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -760 0 0 {name=MP14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3820 -790 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 -730 0 1 {name=l188 sig_type=std_logic lab=w1}
C {devices/lab_pin.sym} 3780 -760 0 0 {name=l189 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 3820 -760 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -760 0 0 {name=MP15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4020 -790 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 -730 0 1 {name=l192 sig_type=std_logic lab=w2}
C {devices/lab_pin.sym} 3980 -760 0 0 {name=l193 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 4020 -760 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -760 0 0 {name=MP16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4220 -790 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4220 -730 0 1 {name=l196 sig_type=std_logic lab=w3}
C {devices/lab_pin.sym} 4180 -760 0 0 {name=l197 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 4220 -760 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -760 0 0 {name=MP17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4420 -790 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4420 -730 0 1 {name=l200 sig_type=std_logic lab=w4}
C {devices/lab_pin.sym} 4380 -760 0 0 {name=l201 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 4420 -760 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -600 0 0 {name=MP18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3420 -630 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -570 0 1 {name=l204 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l205 sig_type=std_logic lab=stopb}
C {devices/lab_pin.sym} 3420 -600 0 1 {name=l206 sig_type=std_logic lab=VDD}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable and range control} -160 -1200 0 0 0.4 0.4 {}
T {stop = NOR(enable, q): the reference stops only once EN is low and q is low.} -160 -1150 0 0 0.22 0.22 {}
T {After stop falls, a weak PMOS stack with its gates at VSS charges the timer capacitor, independent of the reference.} -160 -1128 0 0 0.22 0.22 {}
T {Until the Schmitt trigger trips (37 to 38 us after EN, 48 to 51 us after a 10 us ramp crosses 2.7 V), rst holds the latch reset and enb blocks its set.} -160 -1106 0 0 0.22 0.22 {}
T {stop empties the timer at once, so every restart gets the whole hold-off. The stack rests at VDD while stopped and shares its channel charge with the timer on restart, which the sizes allow for.} -160 -1084 0 0 0.22 0.22 {}
T {Net names differ from the port names in more than case, because SPICE ignores case.} -160 -1062 0 0 0.22 0.22 {}
T {EN and RANGE inputs: small first stage,
the second one restores the edge} -20 250 0 0 0.18 0.18 {}
T {NOR: series PMOS at 2x width,
drives ~100 fF} 340 250 0 0 0.18 0.18 {}
T {rng, rngb: drive ~20 gates} 1040 250 0 0 0.18 0.18 {}
T {weak pull-up stack: 45 x 0.5/10 um PMOS,
its own current, no reference} 1400 250 0 0 0.18 0.18 {}
T {MU1 opens in stop: the stack
rests at VDD, no node floats.
MD1 empties the timer at once} 2060 250 0 0 0.18 0.18 {}
T {MF1: weak, lifts the timer to
VDD once tripped: no stack
tail current, no crowbar} 2220 -420 0 0 0.18 0.18 {}
T {MOS capacitor: 7 x 10/10 um NMOS,
inversion above ~0.7 V} 2280 250 0 0 0.18 0.18 {}
T {Schmitt trigger: L = 4 um bounds
crowbar on the slow ramp. Weak
feedback MS3 and MS6 (L = 8 um)
trips near 0.35 and 0.53 VDD} 2980 250 0 0 0.18 0.18 {}
T {rst drives the latch reset.
NAND with enable blocks
the latch set until ready} 3300 250 0 0 0.18 0.18 {}
N -160 -1000 -80 -1000 {}
N -80 -1000 1460 -1000 {}
N 1460 -1000 2260 -1000 {}
N 2260 -1000 2940 -1000 {}
N 2940 -1000 3960 -1000 {}
N -160 200 20 200 {}
N 20 200 180 200 {}
N 180 200 380 200 {}
N 380 200 540 200 {}
N 540 200 700 200 {}
N 700 200 920 200 {}
N 920 200 1080 200 {}
N 1080 200 1240 200 {}
N 1240 200 1400 200 {}
N 1400 200 1560 200 {}
N 1560 200 1720 200 {}
N 1720 200 1880 200 {}
N 1880 200 2040 200 {}
N 2040 200 2100 200 {}
N 2100 200 2320 200 {}
N 2320 200 2350 200 {}
N 2350 200 2420 200 {}
N 2420 200 2450 200 {}
N 2450 200 2520 200 {}
N 2520 200 2550 200 {}
N 2550 200 2620 200 {}
N 2620 200 2650 200 {}
N 2650 200 2720 200 {}
N 2720 200 2750 200 {}
N 2750 200 2820 200 {}
N 2820 200 2850 200 {}
N 2850 200 2920 200 {}
N 2920 200 2950 200 {}
N 2950 200 3020 200 {}
N 3020 200 3340 200 {}
N 3340 200 3500 200 {}
N 3500 200 3720 200 {}
N 3720 200 3960 200 {}
N -80 -1000 -80 -380 {}
N -80 -380 20 -380 {}
N 20 -380 180 -380 {}
N 180 -380 380 -380 {}
N 380 -380 700 -380 {}
N 700 -380 920 -380 {}
N 920 -380 1080 -380 {}
N 1080 -380 1240 -380 {}
N 1240 -380 1260 -380 {}
N 2940 -1000 2940 -380 {}
N 2940 -380 3020 -380 {}
N 3020 -380 3340 -380 {}
N 3340 -380 3500 -380 {}
N 3500 -380 3720 -380 {}
N 3720 -380 3880 -380 {}
N 3880 -380 3900 -380 {}
N 20 -380 20 -330 {}
N 20 150 20 200 {}
N 20 -270 20 -60 {}
N 20 -60 20 90 {}
N -20 -300 -20 -60 {}
N -20 -60 -20 120 {}
N 180 -380 180 -330 {}
N 180 150 180 200 {}
N 180 -270 180 -250 {}
N 180 -250 180 90 {}
N 140 -300 140 -60 {}
N 140 -60 140 120 {}
N -140 -60 -20 -60 {}
N 20 -60 60 -60 {}
N 60 -60 140 -60 {}
N 380 -380 380 -330 {}
N 380 150 380 200 {}
N 540 150 540 200 {}
N 380 -270 380 -250 {}
N 380 -250 380 -230 {}
N 380 -170 380 -120 {}
N 380 -120 380 0 {}
N 380 0 380 60 {}
N 380 60 380 90 {}
N 380 60 540 60 {}
N 540 60 540 90 {}
N 180 -250 200 -250 {}
N 200 -250 300 -250 {}
N 300 -300 300 -250 {}
N 300 -300 340 -300 {}
N 300 -250 300 120 {}
N 300 120 340 120 {}
N 380 -120 420 -120 {}
N 700 -380 700 -330 {}
N 700 150 700 200 {}
N 700 -270 700 -120 {}
N 700 -120 700 90 {}
N 660 -300 660 0 {}
N 660 0 660 120 {}
N 380 0 660 0 {}
N 700 -120 740 -120 {}
N 920 -380 920 -330 {}
N 920 150 920 200 {}
N 920 -270 920 -40 {}
N 920 -40 920 90 {}
N 880 -300 880 -40 {}
N 880 -40 880 120 {}
N 1080 -380 1080 -330 {}
N 1080 150 1080 200 {}
N 1080 -270 1080 -120 {}
N 1080 -120 1080 -40 {}
N 1080 -40 1080 90 {}
N 1040 -300 1040 -40 {}
N 1040 -40 1040 120 {}
N 1240 -380 1240 -330 {}
N 1240 150 1240 200 {}
N 1240 -270 1240 -120 {}
N 1240 -120 1240 90 {}
N 1200 -300 1200 -40 {}
N 1200 -40 1200 120 {}
N 840 -40 880 -40 {}
N 920 -40 950 -40 {}
N 950 -40 1040 -40 {}
N 1080 -40 1200 -40 {}
N 1080 -120 1120 -120 {}
N 1240 -120 1280 -120 {}
N 1460 -890 1460 -880 {}
N 1460 -880 1460 -870 {}
N 1460 -810 1460 -800 {}
N 1460 -800 1460 -790 {}
N 1460 -730 1460 -720 {}
N 1460 -720 1460 -710 {}
N 1460 -650 1460 -640 {}
N 1460 -640 1460 -630 {}
N 1460 -570 1460 -560 {}
N 1460 -560 1460 -550 {}
N 1460 -490 1460 -480 {}
N 1460 -480 1460 -470 {}
N 1460 -410 1460 -400 {}
N 1460 -400 1460 -390 {}
N 1460 -330 1460 -320 {}
N 1460 -320 1460 -310 {}
N 1420 -920 1420 -840 {}
N 1420 -840 1420 -760 {}
N 1420 -760 1420 -680 {}
N 1420 -680 1420 -600 {}
N 1420 -600 1420 -520 {}
N 1420 -520 1420 -440 {}
N 1420 -440 1420 -360 {}
N 1420 -360 1420 -280 {}
N 1400 -280 1420 -280 {}
N 1400 -280 1400 200 {}
N 1460 -1000 1460 -950 {}
N 1460 -250 1460 -230 {}
N 1460 -230 1470 -230 {}
N 1470 -230 1540 -230 {}
N 1540 -970 1540 -230 {}
N 1540 -970 1620 -970 {}
N 1620 -970 1620 -950 {}
N 1620 -890 1620 -880 {}
N 1620 -880 1620 -870 {}
N 1620 -810 1620 -800 {}
N 1620 -800 1620 -790 {}
N 1620 -730 1620 -720 {}
N 1620 -720 1620 -710 {}
N 1620 -650 1620 -640 {}
N 1620 -640 1620 -630 {}
N 1620 -570 1620 -560 {}
N 1620 -560 1620 -550 {}
N 1620 -490 1620 -480 {}
N 1620 -480 1620 -470 {}
N 1620 -410 1620 -400 {}
N 1620 -400 1620 -390 {}
N 1620 -330 1620 -320 {}
N 1620 -320 1620 -310 {}
N 1580 -920 1580 -840 {}
N 1580 -840 1580 -760 {}
N 1580 -760 1580 -680 {}
N 1580 -680 1580 -600 {}
N 1580 -600 1580 -520 {}
N 1580 -520 1580 -440 {}
N 1580 -440 1580 -360 {}
N 1580 -360 1580 -280 {}
N 1560 -280 1580 -280 {}
N 1560 -280 1560 200 {}
N 1620 -250 1620 -230 {}
N 1620 -230 1630 -230 {}
N 1630 -230 1700 -230 {}
N 1700 -970 1700 -230 {}
N 1700 -970 1780 -970 {}
N 1780 -970 1780 -950 {}
N 1780 -890 1780 -880 {}
N 1780 -880 1780 -870 {}
N 1780 -810 1780 -800 {}
N 1780 -800 1780 -790 {}
N 1780 -730 1780 -720 {}
N 1780 -720 1780 -710 {}
N 1780 -650 1780 -640 {}
N 1780 -640 1780 -630 {}
N 1780 -570 1780 -560 {}
N 1780 -560 1780 -550 {}
N 1780 -490 1780 -480 {}
N 1780 -480 1780 -470 {}
N 1780 -410 1780 -400 {}
N 1780 -400 1780 -390 {}
N 1780 -330 1780 -320 {}
N 1780 -320 1780 -310 {}
N 1740 -920 1740 -840 {}
N 1740 -840 1740 -760 {}
N 1740 -760 1740 -680 {}
N 1740 -680 1740 -600 {}
N 1740 -600 1740 -520 {}
N 1740 -520 1740 -440 {}
N 1740 -440 1740 -360 {}
N 1740 -360 1740 -280 {}
N 1720 -280 1740 -280 {}
N 1720 -280 1720 200 {}
N 1780 -250 1780 -230 {}
N 1780 -230 1790 -230 {}
N 1790 -230 1860 -230 {}
N 1860 -970 1860 -230 {}
N 1860 -970 1940 -970 {}
N 1940 -970 1940 -950 {}
N 1940 -890 1940 -880 {}
N 1940 -880 1940 -870 {}
N 1940 -810 1940 -800 {}
N 1940 -800 1940 -790 {}
N 1940 -730 1940 -720 {}
N 1940 -720 1940 -710 {}
N 1940 -650 1940 -640 {}
N 1940 -640 1940 -630 {}
N 1940 -570 1940 -560 {}
N 1940 -560 1940 -550 {}
N 1940 -490 1940 -480 {}
N 1940 -480 1940 -470 {}
N 1940 -410 1940 -400 {}
N 1940 -400 1940 -390 {}
N 1940 -330 1940 -320 {}
N 1940 -320 1940 -310 {}
N 1900 -920 1900 -840 {}
N 1900 -840 1900 -760 {}
N 1900 -760 1900 -680 {}
N 1900 -680 1900 -600 {}
N 1900 -600 1900 -520 {}
N 1900 -520 1900 -440 {}
N 1900 -440 1900 -360 {}
N 1900 -360 1900 -280 {}
N 1880 -280 1900 -280 {}
N 1880 -280 1880 200 {}
N 1940 -250 1940 -230 {}
N 1940 -230 1950 -230 {}
N 1950 -230 2020 -230 {}
N 2020 -970 2020 -230 {}
N 2020 -970 2100 -970 {}
N 2100 -970 2100 -950 {}
N 2100 -890 2100 -880 {}
N 2100 -880 2100 -870 {}
N 2100 -810 2100 -800 {}
N 2100 -800 2100 -790 {}
N 2100 -730 2100 -720 {}
N 2100 -720 2100 -710 {}
N 2100 -650 2100 -640 {}
N 2100 -640 2100 -630 {}
N 2100 -570 2100 -560 {}
N 2100 -560 2100 -550 {}
N 2100 -490 2100 -480 {}
N 2100 -480 2100 -470 {}
N 2100 -410 2100 -400 {}
N 2100 -400 2100 -390 {}
N 2100 -330 2100 -320 {}
N 2100 -320 2100 -310 {}
N 2060 -920 2060 -840 {}
N 2060 -840 2060 -760 {}
N 2060 -760 2060 -680 {}
N 2060 -680 2060 -600 {}
N 2060 -600 2060 -520 {}
N 2060 -520 2060 -440 {}
N 2060 -440 2060 -360 {}
N 2060 -360 2060 -280 {}
N 2040 -280 2060 -280 {}
N 2040 -280 2040 200 {}
N 2100 -250 2100 -230 {}
N 2100 -230 2100 -210 {}
N 2100 -150 2100 -60 {}
N 2100 -60 2100 40 {}
N 2100 40 2100 90 {}
N 2100 150 2100 200 {}
N 2260 -1000 2260 -330 {}
N 2260 -270 2260 -60 {}
N 2100 -60 2260 -60 {}
N 2320 90 2350 90 {}
N 2350 90 2350 200 {}
N 2320 150 2320 200 {}
N 2280 40 2280 120 {}
N 2420 90 2450 90 {}
N 2450 90 2450 200 {}
N 2420 150 2420 200 {}
N 2380 40 2380 120 {}
N 2520 90 2550 90 {}
N 2550 90 2550 200 {}
N 2520 150 2520 200 {}
N 2480 40 2480 120 {}
N 2620 90 2650 90 {}
N 2650 90 2650 200 {}
N 2620 150 2620 200 {}
N 2580 40 2580 120 {}
N 2720 90 2750 90 {}
N 2750 90 2750 200 {}
N 2720 150 2720 200 {}
N 2680 40 2680 120 {}
N 2820 90 2850 90 {}
N 2850 90 2850 200 {}
N 2820 150 2820 200 {}
N 2780 40 2780 120 {}
N 2920 90 2950 90 {}
N 2950 90 2950 200 {}
N 2920 150 2920 200 {}
N 2880 40 2880 120 {}
N 2100 40 2140 40 {}
N 2140 40 2280 40 {}
N 2280 40 2380 40 {}
N 2380 40 2480 40 {}
N 2480 40 2580 40 {}
N 2580 40 2680 40 {}
N 2680 40 2780 40 {}
N 2780 40 2880 40 {}
N 2880 40 2980 40 {}
N 3020 -380 3020 -330 {}
N 3020 150 3020 200 {}
N 3020 -270 3020 -250 {}
N 3020 -250 3020 -230 {}
N 3020 -170 3020 -100 {}
N 3020 -100 3020 -10 {}
N 3020 50 3020 70 {}
N 3020 70 3020 90 {}
N 2980 -300 2980 -200 {}
N 2980 -200 2980 20 {}
N 2980 20 2980 40 {}
N 2980 40 2980 120 {}
N 3180 -170 3180 -140 {}
N 3100 -140 3180 -140 {}
N 3100 -250 3100 -140 {}
N 3020 -250 3100 -250 {}
N 3180 -40 3180 -10 {}
N 3100 -40 3180 -40 {}
N 3100 -40 3100 70 {}
N 3020 70 3100 70 {}
N 3140 -200 3140 -100 {}
N 3140 -100 3140 20 {}
N 3140 -400 3140 -200 {}
N 2200 -400 3140 -400 {}
N 2200 -400 2200 -300 {}
N 2200 -300 2220 -300 {}
N 3020 -100 3040 -100 {}
N 3040 -100 3140 -100 {}
N 3140 -100 3300 -100 {}
N 3340 -380 3340 -330 {}
N 3340 150 3340 200 {}
N 3340 -270 3340 -40 {}
N 3340 -40 3340 60 {}
N 3340 60 3340 90 {}
N 3300 -300 3300 -100 {}
N 3300 -100 3300 120 {}
N 3500 -380 3500 -330 {}
N 3500 150 3500 200 {}
N 3500 -270 3500 -120 {}
N 3500 -120 3500 90 {}
N 3460 -300 3460 -40 {}
N 3460 -40 3460 120 {}
N 3340 -40 3360 -40 {}
N 3360 -40 3460 -40 {}
N 3500 -120 3540 -120 {}
N 3720 -380 3720 -330 {}
N 3880 -380 3880 -330 {}
N 3720 150 3720 200 {}
N 3720 -270 3720 -240 {}
N 3720 -240 3720 -140 {}
N 3720 -140 3720 -10 {}
N 3880 -270 3880 -240 {}
N 3720 -240 3880 -240 {}
N 3720 50 3720 70 {}
N 3720 70 3720 90 {}
N 3680 -300 3680 20 {}
N 3680 -340 3680 -300 {}
N 3340 60 3640 60 {}
N 3640 60 3640 120 {}
N 3640 120 3680 120 {}
N 3640 -360 3640 60 {}
N 3640 -360 3820 -360 {}
N 3820 -360 3820 -300 {}
N 3820 -300 3840 -300 {}
N 3720 -140 3760 -140 {}
C {devices/iopin.sym} -140 -60 0 1 {name=p1 lab=EN}
C {devices/iopin.sym} 840 -40 0 1 {name=p2 lab=RANGE}
C {devices/iopin.sym} -140 0 0 1 {name=p3 lab=q}
C {devices/iopin.sym} 3760 -140 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 420 -120 0 0 {name=p5 lab=stop}
C {devices/iopin.sym} 740 -120 0 0 {name=p6 lab=stopb}
C {devices/iopin.sym} 3540 -120 0 0 {name=p7 lab=rst}
C {devices/iopin.sym} 1120 -120 0 0 {name=p8 lab=rng}
C {devices/iopin.sym} 1280 -120 0 0 {name=p9 lab=rngb}
C {devices/iopin.sym} -160 -1000 0 1 {name=p10 lab=VDD}
C {devices/iopin.sym} -160 200 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -300 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 120 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -300 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -200 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 120 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 120 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -300 0 0 {name=MP6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 120 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MP7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 120 0 0 {name=MN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -300 0 0 {name=MP8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 120 0 0 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -300 0 0 {name=MP9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 120 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -920 0 0 {name=MT1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -840 0 0 {name=MT2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -760 0 0 {name=MT3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -680 0 0 {name=MT4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -600 0 0 {name=MT5 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -520 0 0 {name=MT6 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -440 0 0 {name=MT7 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -360 0 0 {name=MT8 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -280 0 0 {name=MT9 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -920 0 0 {name=MT10 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -840 0 0 {name=MT11 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -760 0 0 {name=MT12 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -680 0 0 {name=MT13 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=MT14 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -520 0 0 {name=MT15 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -440 0 0 {name=MT16 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -360 0 0 {name=MT17 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -280 0 0 {name=MT18 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -920 0 0 {name=MT19 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -840 0 0 {name=MT20 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -760 0 0 {name=MT21 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -680 0 0 {name=MT22 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -600 0 0 {name=MT23 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -520 0 0 {name=MT24 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -440 0 0 {name=MT25 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -360 0 0 {name=MT26 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -280 0 0 {name=MT27 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -920 0 0 {name=MT28 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -840 0 0 {name=MT29 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -760 0 0 {name=MT30 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -680 0 0 {name=MT31 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -600 0 0 {name=MT32 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -520 0 0 {name=MT33 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -440 0 0 {name=MT34 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -360 0 0 {name=MT35 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -280 0 0 {name=MT36 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -920 0 0 {name=MT37 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -840 0 0 {name=MT38 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -760 0 0 {name=MT39 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -680 0 0 {name=MT40 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -600 0 0 {name=MT41 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -520 0 0 {name=MT42 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -440 0 0 {name=MT43 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -360 0 0 {name=MT44 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -280 0 0 {name=MT45 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -180 0 0 {name=MU1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -300 0 0 {name=MF1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 120 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 120 0 0 {name=MC1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 120 0 0 {name=MC2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 120 0 0 {name=MC3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 120 0 0 {name=MC4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 120 0 0 {name=MC5 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 120 0 0 {name=MC6 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 120 0 0 {name=MC7 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -300 0 0 {name=MS1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -200 0 0 {name=MS2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 -200 0 0 {name=MS3 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 120 0 0 {name=MS4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 20 0 0 {name=MS5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 20 0 0 {name=MS6 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -300 0 0 {name=MP10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 120 0 0 {name=MN10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -300 0 0 {name=MP11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 120 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -300 0 0 {name=MP12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3860 -300 0 0 {name=MP13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 20 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 120 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 120 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 120 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 60 -60 0 0 {name=l5 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 120 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 380 -250 0 0 {name=l10 sig_type=std_logic lab=nor_mid}
C {devices/lab_wire.sym} 200 -250 0 0 {name=l11 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l12 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 500 120 0 0 {name=l13 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 120 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 120 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 120 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 950 -40 0 0 {name=l22 sig_type=std_logic lab=rng_n}
C {devices/lab_pin.sym} 1460 -920 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -840 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1460 -880 0 0 {name=l25 sig_type=std_logic lab=tm1}
C {devices/lab_pin.sym} 1460 -760 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1460 -800 0 0 {name=l27 sig_type=std_logic lab=tm2}
C {devices/lab_pin.sym} 1460 -680 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1460 -720 0 0 {name=l29 sig_type=std_logic lab=tm3}
C {devices/lab_pin.sym} 1460 -600 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1460 -640 0 0 {name=l31 sig_type=std_logic lab=tm4}
C {devices/lab_pin.sym} 1460 -520 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1460 -560 0 0 {name=l33 sig_type=std_logic lab=tm5}
C {devices/lab_pin.sym} 1460 -440 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1460 -480 0 0 {name=l35 sig_type=std_logic lab=tm6}
C {devices/lab_pin.sym} 1460 -360 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1460 -400 0 0 {name=l37 sig_type=std_logic lab=tm7}
C {devices/lab_pin.sym} 1460 -280 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1460 -320 0 0 {name=l39 sig_type=std_logic lab=tm8}
C {devices/lab_wire.sym} 1470 -230 0 0 {name=l40 sig_type=std_logic lab=tm9}
C {devices/lab_pin.sym} 1620 -920 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -840 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -880 0 0 {name=l43 sig_type=std_logic lab=tm10}
C {devices/lab_pin.sym} 1620 -760 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -800 0 0 {name=l45 sig_type=std_logic lab=tm11}
C {devices/lab_pin.sym} 1620 -680 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -720 0 0 {name=l47 sig_type=std_logic lab=tm12}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -640 0 0 {name=l49 sig_type=std_logic lab=tm13}
C {devices/lab_pin.sym} 1620 -520 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -560 0 0 {name=l51 sig_type=std_logic lab=tm14}
C {devices/lab_pin.sym} 1620 -440 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -480 0 0 {name=l53 sig_type=std_logic lab=tm15}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -400 0 0 {name=l55 sig_type=std_logic lab=tm16}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -320 0 0 {name=l57 sig_type=std_logic lab=tm17}
C {devices/lab_wire.sym} 1630 -230 0 0 {name=l58 sig_type=std_logic lab=tm18}
C {devices/lab_pin.sym} 1780 -920 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -840 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1780 -880 0 0 {name=l61 sig_type=std_logic lab=tm19}
C {devices/lab_pin.sym} 1780 -760 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1780 -800 0 0 {name=l63 sig_type=std_logic lab=tm20}
C {devices/lab_pin.sym} 1780 -680 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1780 -720 0 0 {name=l65 sig_type=std_logic lab=tm21}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1780 -640 0 0 {name=l67 sig_type=std_logic lab=tm22}
C {devices/lab_pin.sym} 1780 -520 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1780 -560 0 0 {name=l69 sig_type=std_logic lab=tm23}
C {devices/lab_pin.sym} 1780 -440 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1780 -480 0 0 {name=l71 sig_type=std_logic lab=tm24}
C {devices/lab_pin.sym} 1780 -360 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1780 -400 0 0 {name=l73 sig_type=std_logic lab=tm25}
C {devices/lab_pin.sym} 1780 -280 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1780 -320 0 0 {name=l75 sig_type=std_logic lab=tm26}
C {devices/lab_wire.sym} 1790 -230 0 0 {name=l76 sig_type=std_logic lab=tm27}
C {devices/lab_pin.sym} 1940 -920 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 -840 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1940 -880 0 0 {name=l79 sig_type=std_logic lab=tm28}
C {devices/lab_pin.sym} 1940 -760 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1940 -800 0 0 {name=l81 sig_type=std_logic lab=tm29}
C {devices/lab_pin.sym} 1940 -680 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1940 -720 0 0 {name=l83 sig_type=std_logic lab=tm30}
C {devices/lab_pin.sym} 1940 -600 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1940 -640 0 0 {name=l85 sig_type=std_logic lab=tm31}
C {devices/lab_pin.sym} 1940 -520 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1940 -560 0 0 {name=l87 sig_type=std_logic lab=tm32}
C {devices/lab_pin.sym} 1940 -440 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1940 -480 0 0 {name=l89 sig_type=std_logic lab=tm33}
C {devices/lab_pin.sym} 1940 -360 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1940 -400 0 0 {name=l91 sig_type=std_logic lab=tm34}
C {devices/lab_pin.sym} 1940 -280 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1940 -320 0 0 {name=l93 sig_type=std_logic lab=tm35}
C {devices/lab_wire.sym} 1950 -230 0 0 {name=l94 sig_type=std_logic lab=tm36}
C {devices/lab_pin.sym} 2100 -920 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 -840 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2100 -880 0 0 {name=l97 sig_type=std_logic lab=tm37}
C {devices/lab_pin.sym} 2100 -760 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2100 -800 0 0 {name=l99 sig_type=std_logic lab=tm38}
C {devices/lab_pin.sym} 2100 -680 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2100 -720 0 0 {name=l101 sig_type=std_logic lab=tm39}
C {devices/lab_pin.sym} 2100 -600 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2100 -640 0 0 {name=l103 sig_type=std_logic lab=tm40}
C {devices/lab_pin.sym} 2100 -520 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2100 -560 0 0 {name=l105 sig_type=std_logic lab=tm41}
C {devices/lab_pin.sym} 2100 -440 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2100 -480 0 0 {name=l107 sig_type=std_logic lab=tm42}
C {devices/lab_pin.sym} 2100 -360 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2100 -400 0 0 {name=l109 sig_type=std_logic lab=tm43}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2100 -320 0 0 {name=l111 sig_type=std_logic lab=tm44}
C {devices/lab_pin.sym} 2100 -180 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2100 -230 0 0 {name=l114 sig_type=std_logic lab=tm_end}
C {devices/lab_pin.sym} 2060 -180 0 0 {name=l115 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 2060 120 0 0 {name=l116 sig_type=std_logic lab=stop}
C {devices/lab_wire.sym} 2140 40 0 0 {name=l117 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 2260 -300 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 120 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 120 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 120 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 -200 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 20 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 120 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 20 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3020 -250 0 0 {name=l132 sig_type=std_logic lab=sp}
C {devices/lab_wire.sym} 3020 70 0 0 {name=l133 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 3180 -230 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 50 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 3040 -100 0 0 {name=l136 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3340 -300 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 120 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3500 -300 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3500 120 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3360 -40 0 0 {name=l141 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3880 -300 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 20 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 120 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3720 70 0 0 {name=l146 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 3680 -340 0 0 {name=l147 sig_type=std_logic lab=enable}

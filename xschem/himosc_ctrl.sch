v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable and range control} -160 -1200 0 0 0.4 0.4 {}
T {stop = NOR(enable, q): the reference stops only once EN is low and q is low.} -160 -1150 0 0 0.22 0.22 {}
T {After stop falls, a weak PMOS stack with its gates at VSS charges the timer capacitor, independent of the reference.} -160 -1128 0 0 0.22 0.22 {}
T {Until the Schmitt trigger trips (about 39 us after EN, about 42 us after a 10 us ramp crosses 2.7 V, at tt), rst holds the latch reset and enb blocks its set.} -160 -1106 0 0 0.22 0.22 {}
T {A supply detector of its own holds the timer empty while VDD is low, so that the hold-off counts from a supply the comparators can use.} -160 -1040 0 0 0.22 0.22 {}
T {stop empties the timer at once, so every restart gets the whole hold-off. The stack rests at VDD while stopped and shares its channel charge with the timer on restart, which the sizes allow for.} -160 -1084 0 0 0.22 0.22 {}
T {Net names differ from the port names in more than case, because SPICE ignores case.} -160 -1062 0 0 0.22 0.22 {}
T {EN and RANGE inputs: small first stage,
the second one restores the edge} -20 250 0 0 0.18 0.18 {}
T {NOR: series PMOS at 2x width,
drives ~100 fF} 340 250 0 0 0.18 0.18 {}
T {rng, rngb: drive ~20 gates} 1040 250 0 0 0.18 0.18 {}
T {weak pull-up stack: 14 x 0.3/10 um PMOS,
its own current, no reference} 1400 250 0 0 0.18 0.18 {}
T {MU1 opens in stop: the stack
rests at VDD, no node floats.
MD1 empties the timer at once} 2060 250 0 0 0.18 0.18 {}
T {MF1: weak, lifts the timer to
VDD once tripped: no stack
tail current, no crowbar} 2220 -420 0 0 0.18 0.18 {}
T {MOS capacitor: 140/10 um NMOS, 14 fingers,
inversion above ~0.7 V} 2280 250 0 0 0.18 0.18 {}
T {Schmitt trigger: L = 4 um bounds
crowbar on the slow ramp. Weak
feedback MS3 and MS6 (L = 8 um)
trips near 0.35 and 0.53 VDD} 2980 250 0 0 0.18 0.18 {}
T {rst drives the latch reset.
NAND with enable blocks
the latch set until ready} 3300 250 0 0 0.18 0.18 {}
T {Supply detector, no reference: supply_low stays high until the
diode MV1 outruns the pull-down MV2A to MV2D (about 1 uA, flat over
the corners) and lifts supply_sense past MV5. supply_low then opens
MV2 and closes MV3, which hold the state with no static current,
and releases the timer (MD2). Release near 2.2 V at tt, 2.57 V at
ss_cold and 1.75 V at ff_hot on a 1 ms ramp} 4000 -900 0 0 0.18 0.18 {}
T {MV6 and MV7 preset the low state on the ramp, where
below about 1 V no device holds it} 4720 -420 0 0 0.18 0.18 {}
T {MD2 holds the timer empty
while the supply is low} 3860 160 0 0 0.18 0.18 {}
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
N 2100 200 2320 200 {}
N 2320 200 2350 200 {}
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
N 1620 -230 1630 -230 {}
N 1630 -230 1700 -230 {}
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
N 2100 40 2140 40 {}
N 2140 40 2280 40 {}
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
N 1460 -400 1460 -230 {}
N 1620 -400 1620 -230 {}
N 1700 -230 2100 -230 {}
N 1560 200 2100 200 {}
N 2280 40 2980 40 {}
N 2350 200 3020 200 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -920 0 0 {name=MT1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -840 0 0 {name=MT2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -760 0 0 {name=MT3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -680 0 0 {name=MT4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -600 0 0 {name=MT5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -520 0 0 {name=MT6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -440 0 0 {name=MT7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -920 0 0 {name=MT8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -840 0 0 {name=MT9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -760 0 0 {name=MT10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -680 0 0 {name=MT11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=MT12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -520 0 0 {name=MT13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -440 0 0 {name=MT14 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -180 0 0 {name=MU1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -300 0 0 {name=MF1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 120 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 120 0 0 {name=MC1 l=10u w=140u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X as=29.6p ad=26.6p ps=165.92u pd=145.32u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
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
C {devices/lab_wire.sym} 1460 -400 0 0 {name=l37 sig_type=std_logic lab=tm7}
C {devices/lab_pin.sym} 1620 -920 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -840 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -880 0 0 {name=l43 sig_type=std_logic lab=tm8}
C {devices/lab_pin.sym} 1620 -760 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -800 0 0 {name=l45 sig_type=std_logic lab=tm9}
C {devices/lab_pin.sym} 1620 -680 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -720 0 0 {name=l47 sig_type=std_logic lab=tm10}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -640 0 0 {name=l49 sig_type=std_logic lab=tm11}
C {devices/lab_pin.sym} 1620 -520 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -560 0 0 {name=l51 sig_type=std_logic lab=tm12}
C {devices/lab_pin.sym} 1620 -440 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 -480 0 0 {name=l53 sig_type=std_logic lab=tm13}
C {devices/lab_pin.sym} 2100 -180 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2100 -230 0 0 {name=l114 sig_type=std_logic lab=tm_end}
C {devices/lab_pin.sym} 2060 -180 0 0 {name=l115 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 2060 120 0 0 {name=l116 sig_type=std_logic lab=stop}
C {devices/lab_wire.sym} 2140 40 0 0 {name=l117 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 2260 -300 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l119 sig_type=std_logic lab=VSS}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 100 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3920 70 0 1 {name=l148 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 3880 100 0 0 {name=l149 sig_type=std_logic lab=supply_low}
C {devices/lab_pin.sym} 3920 130 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 100 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -600 0 0 {name=MV1 l=10u w=4.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.564p ad=1.564p ps=9.88u pd=9.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4020 -570 0 1 {name=l152 sig_type=std_logic lab=supply_sense}
C {devices/lab_pin.sym} 3980 -600 0 0 {name=l153 sig_type=std_logic lab=supply_sense}
C {devices/lab_pin.sym} 4020 -630 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 -600 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -420 0 0 {name=MV2A l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4020 -450 0 1 {name=l156 sig_type=std_logic lab=supply_sense}
C {devices/lab_pin.sym} 3980 -420 0 0 {name=l157 sig_type=std_logic lab=supply_low}
C {devices/lab_pin.sym} 4020 -390 0 1 {name=l158 sig_type=std_logic lab=sense_pd1}
C {devices/lab_pin.sym} 4020 -420 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -320 0 0 {name=MV2B l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4020 -350 0 1 {name=l160 sig_type=std_logic lab=sense_pd1}
C {devices/lab_pin.sym} 3980 -320 0 0 {name=l161 sig_type=std_logic lab=supply_low}
C {devices/lab_pin.sym} 4020 -290 0 1 {name=l162 sig_type=std_logic lab=sense_pd2}
C {devices/lab_pin.sym} 4020 -320 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -220 0 0 {name=MV2C l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4020 -250 0 1 {name=l164 sig_type=std_logic lab=sense_pd2}
C {devices/lab_pin.sym} 3980 -220 0 0 {name=l165 sig_type=std_logic lab=supply_low}
C {devices/lab_pin.sym} 4020 -190 0 1 {name=l166 sig_type=std_logic lab=sense_pd3}
C {devices/lab_pin.sym} 4020 -220 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -120 0 0 {name=MV2D l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l168 sig_type=std_logic lab=sense_pd3}
C {devices/lab_pin.sym} 3980 -120 0 0 {name=l169 sig_type=std_logic lab=supply_low}
C {devices/lab_pin.sym} 4020 -90 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 -120 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 -600 0 0 {name=MV3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4260 -570 0 1 {name=l172 sig_type=std_logic lab=supply_sense}
C {devices/lab_pin.sym} 4220 -600 0 0 {name=l173 sig_type=std_logic lab=supply_low}
C {devices/lab_pin.sym} 4260 -630 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 -600 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 -600 0 0 {name=MV4 l=10u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4500 -570 0 1 {name=l176 sig_type=std_logic lab=supply_low}
C {devices/lab_pin.sym} 4460 -600 0 0 {name=l177 sig_type=std_logic lab=supply_sense}
C {devices/lab_pin.sym} 4500 -630 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4500 -600 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 -420 0 0 {name=MV5 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4500 -450 0 1 {name=l180 sig_type=std_logic lab=supply_low}
C {devices/lab_pin.sym} 4460 -420 0 0 {name=l181 sig_type=std_logic lab=supply_sense}
C {devices/lab_pin.sym} 4500 -390 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4500 -420 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -600 0 0 {name=MV6 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4740 -570 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 -600 0 0 {name=l185 sig_type=std_logic lab=supply_low}
C {devices/lab_pin.sym} 4740 -630 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4740 -600 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4720 -300 0 0 {name=MV7 l=10u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4740 -330 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4700 -300 0 0 {name=l189 sig_type=std_logic lab=supply_sense}
C {devices/lab_pin.sym} 4740 -270 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4740 -300 0 1 {name=l191 sig_type=std_logic lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold ladder} -260 -520 0 0 0.4 0.4 {}
T {24 equal rppd units: VTH tap at 15/24 and VTL tap at 8/24 of VREF} -260 -480 0 0 0.25 0.25 {}
T {230.5 um long, 1 um wide: 60 kohm each, so VREF
carries 0.83 uA and stays under 1 uA at res bcs, -20 C.
Units of 230 um2 keep the tap ratios to about 0.15%.
The window is 0.40 to 0.75 V: VTL stays at 0.40 V for the
sink headroom. VTH at 0.75 V keeps the PMOS capacitor
knee within the window up to its edge at ss and -20 C} 140 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=R1 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -320 0 0 {name=R2 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -240 0 0 {name=R3 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -160 0 0 {name=R4 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -80 0 0 {name=R5 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R6 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 80 0 0 {name=R7 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 160 0 0 {name=R8 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 240 0 0 {name=R9 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=R10 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=R11 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 480 0 0 {name=R12 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 560 0 0 {name=R13 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 640 0 0 {name=R14 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 720 0 0 {name=R15 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=R16 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 880 0 0 {name=R17 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 960 0 0 {name=R18 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 1040 0 0 {name=R19 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 1120 0 0 {name=R20 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 1200 0 0 {name=R21 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 1280 0 0 {name=R22 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 1360 0 0 {name=R23 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 1440 0 0 {name=R24 w=1u l=230.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 100 -470 100 -430 {lab=VREF}
N 100 -370 100 -350 {lab=#net1}
N 100 -290 100 -270 {lab=#net2}
N 100 -210 100 -190 {lab=#net3}
N 100 -130 100 -110 {lab=#net4}
N 100 -50 100 -30 {lab=#net5}
N 100 30 100 50 {lab=#net6}
N 100 110 100 130 {lab=#net7}
N 100 190 100 210 {lab=#net8}
N 100 270 100 290 {lab=vth_tap}
N 100 280 200 280 {lab=vth_tap}
C {devices/lab_pin.sym} 200 280 0 1 {name=p6 lab=vth_tap}
N 100 350 100 370 {lab=#net9}
N 100 430 100 450 {lab=#net10}
N 100 510 100 530 {lab=#net11}
N 100 590 100 610 {lab=#net12}
N 100 670 100 690 {lab=#net13}
N 100 750 100 770 {lab=#net14}
N 100 830 100 850 {lab=vtl_tap}
N 100 840 200 840 {lab=vtl_tap}
C {devices/lab_pin.sym} 200 840 0 1 {name=p7 lab=vtl_tap}
N 100 910 100 930 {lab=#net15}
N 100 990 100 1010 {lab=#net16}
N 100 1070 100 1090 {lab=#net17}
N 100 1150 100 1170 {lab=#net18}
N 100 1230 100 1250 {lab=#net19}
N 100 1310 100 1330 {lab=#net20}
N 100 1390 100 1410 {lab=#net21}
N 100 1470 100 1500 {lab=VSS}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VREF}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=vth_tap}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=vtl_tap}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 100 -470 0 0 {name=p5 lab=VREF}
C {devices/lab_pin.sym} 100 1500 0 0 {name=p8 lab=VSS}

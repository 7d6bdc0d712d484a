v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold ladder} -260 -520 0 0 0.4 0.4 {}
T {12 equal rppd units: VTH tap at 7/12 and VTL tap at 4/12 of VREF} -260 -480 0 0 0.25 0.25 {}
T {461 um long, 1 um wide: 120 kohm each, so VREF
carries 0.83 uA and stays under 1 uA at res bcs, -20 C.
Units of 461 um2 keep the tap ratios to 0.1%} 140 -420 0 0 0.25 0.25 {}
N 100 -470 100 -430 {lab=VREF}
N 100 -370 100 -350 {lab=#net1}
N 100 -290 100 -270 {lab=#net2}
N 100 -210 100 -190 {lab=#net3}
N 100 -130 100 -110 {lab=#net4}
N 100 -50 100 -30 {lab=vth_tap}
N 100 30 100 50 {lab=#net5}
N 100 110 100 130 {lab=#net6}
N 100 190 100 210 {lab=vtl_tap}
N 100 270 100 290 {lab=#net7}
N 100 350 100 370 {lab=#net8}
N 100 430 100 450 {lab=#net9}
N 100 510 100 540 {lab=VSS}
N 100 -40 200 -40 {lab=vth_tap}
N 100 200 200 200 {lab=vtl_tap}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=R1 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -320 0 0 {name=R2 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -240 0 0 {name=R3 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -160 0 0 {name=R4 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -80 0 0 {name=R5 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R6 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 80 0 0 {name=R7 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 160 0 0 {name=R8 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 240 0 0 {name=R9 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=R10 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=R11 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 480 0 0 {name=R12 w=1u l=461u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VREF}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=vth_tap}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=vtl_tap}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 100 -470 0 0 {name=p5 lab=VREF}
C {devices/lab_pin.sym} 200 -40 0 1 {name=p6 lab=vth_tap}
C {devices/lab_pin.sym} 200 200 0 1 {name=p7 lab=vtl_tap}
C {devices/lab_pin.sym} 100 540 0 0 {name=p8 lab=VSS}

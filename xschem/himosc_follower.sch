v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold follower} -420 -640 0 0 0.4 0.4 {}
T {Five-transistor OTA, PMOS input, 200 nA tail: fb is tied to out one level up,
so that a bench can open the loop} -420 -600 0 0 0.25 0.25 {}
T {tail: two PMOS units of 100 nA as two fingers,
W/L=0.2 as two 10 um halves, and their cascode} -120 -640 0 0 0.2 0.2 {}
T {24 um2 pair devices: offset under 1.5 mV rms} -120 -260 0 0 0.2 0.2 {}
T {short NMOS load: its pole stays well above the output pole} -120 -70 0 0 0.2 0.2 {}
T {0.55 pF MIM: dominant pole at the output, margin over 70 deg
with the comparator gate load, and a stiff threshold against kickback} 360 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=MT1B l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l1 lab=mt1_mid}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -540 0 0 {name=MT1A l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 20 -540 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l63 lab=mt1_mid}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l4 lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=MC1 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l5 lab=t1}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l6 lab=pcasc}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l8 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l20 lab=mirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M2 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l22 lab=fb}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l24 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l25 lab=mirror}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l26 lab=mirror}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 10 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -20 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 10 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -120 0 0 {name=C1 model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l34 lab=VSS}
C {devices/iopin.sym} -380 -460 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -380 -430 0 0 {name=p7 lab=fb}
C {devices/iopin.sym} -380 -400 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -380 -370 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} -380 -340 0 0 {name=p4 lab=pcasc}
C {devices/iopin.sym} -380 -310 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -380 -280 0 0 {name=p6 lab=VSS}
T {stop switches: the output and the tail go to VSS while stopped,
so that no node of the loop floats} 360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MK1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 30 0 1 {name=l35 lab=out}
C {devices/lab_pin.sym} 380 60 0 0 {name=l36 lab=stop}
C {devices/lab_pin.sym} 420 60 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 420 90 0 1 {name=l38 lab=VSS}
T {minimum switch: leaks far under the 200 nA tail} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 180 0 0 {name=MK2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 150 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 380 180 0 0 {name=l40 lab=stop}
C {devices/lab_pin.sym} 420 180 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 420 210 0 1 {name=l42 lab=VSS}
T {holds the tail below the inputs, so the pair is off} 460 170 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -250 0 0 {name=p8 lab=stop}
T {MK3 and MK4 make a local stopb. MK5 and MK7 hold the cascode source t1
and the inner node of the tail stack at VDD while stopped, where they would
float between two off devices} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=MK3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 380 320 0 0 {name=l66 lab=stop}
C {devices/lab_pin.sym} 420 290 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 420 320 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 420 350 0 1 {name=l69 lab=stopb}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=MK4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 380 420 0 0 {name=l70 lab=stop}
C {devices/lab_pin.sym} 420 390 0 1 {name=l71 lab=stopb}
C {devices/lab_pin.sym} 420 420 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 420 450 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 0 0 {name=MK5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 580 320 0 0 {name=l74 lab=stopb}
C {devices/lab_pin.sym} 620 290 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 620 320 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 620 350 0 1 {name=l77 lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MK7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 320 0 0 {name=l82 lab=stopb}
C {devices/lab_pin.sym} 820 290 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 820 320 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 820 350 0 1 {name=l85 lab=mt1_mid}

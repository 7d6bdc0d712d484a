v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VREF dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=vth_tap dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vtl_tap dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {@symname} 0 -55 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
T {VREF} -55 -25 0 0 0.15 0.15 {}
T {vth_tap} 55 -25 0 1 0.15 0.15 {}
T {vtl_tap} 55 -5 0 1 0.15 0.15 {}
T {VSS} -55 15 0 0 0.15 0.15 {}

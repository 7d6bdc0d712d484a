v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -40 -60 -40 {}
L 4 60 0 80 0 {}
L 4 -80 0 -60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=fb dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=pbias dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=pcasc dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=stop dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -55 65 0 0 0.2 0.2 {}
T {@name} -55 -80 0 0 0.2 0.2 {}
T {in} -55 -48 0 0 0.15 0.15 {}
T {fb} -55 -28 0 0 0.15 0.15 {}
T {pbias} -55 -8 0 0 0.15 0.15 {}
T {pcasc} -55 12 0 0 0.15 0.15 {}
T {stop} -55 32 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
L 4 -60 -80 -80 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inp dir=inout}
T {inp} -55 -85 0 0 0.15 0.15 {}
L 4 -60 -60 -80 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inn dir=inout}
T {inn} -55 -65 0 0 0.15 0.15 {}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=out dir=inout}
T {out} 55 -85 0 1 0.15 0.15 {}
L 4 -60 -40 -80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pbias dir=inout}
T {pbias} -55 -45 0 0 0.15 0.15 {}
L 4 -60 -20 -80 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pcasc dir=inout}
T {pcasc} -55 -25 0 0 0.15 0.15 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rng dir=inout}
T {rng} -55 -5 0 0 0.15 0.15 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=rngb dir=inout}
T {rngb} -55 15 0 0 0.15 0.15 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=stopb dir=inout}
T {stopb} -55 35 0 0 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=tail dir=inout}
T {tail} 55 75 0 1 0.15 0.15 {}
L 4 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VDD dir=inout}
T {VDD} -55 55 0 0 0.15 0.15 {}
L 4 -60 80 -80 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
T {VSS} -55 75 0 0 0.15 0.15 {}
T {@symname} 0 -115 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}

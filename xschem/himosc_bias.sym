v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -60 -50 -80 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=stop dir=inout}
T {stop} -55 -55 0 0 0.15 0.15 {}
L 4 -60 -30 -80 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=stopb dir=inout}
T {stopb} -55 -35 0 0 0.15 0.15 {}
L 4 -60 -10 -80 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=pbias dir=inout}
T {pbias} -55 -15 0 0 0.15 0.15 {}
L 4 -60 10 -80 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pcasc dir=inout}
T {pcasc} -55 5 0 0 0.15 0.15 {}
L 4 -60 30 -80 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=nbias dir=inout}
T {nbias} -55 25 0 0 0.15 0.15 {}
L 4 -60 50 -80 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ncasc dir=inout}
T {ncasc} -55 45 0 0 0.15 0.15 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=VDD dir=inout}
T {VDD} 55 -55 0 1 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VSS dir=inout}
T {VSS} 55 -35 0 1 0.15 0.15 {}
T {@symname} 0 -85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}

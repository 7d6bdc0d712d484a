v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vcap dir=inout}
T {vcap} -55 -75 0 0 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=q dir=inout}
T {q} -55 -55 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=qb dir=inout}
T {qb} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=pbias dir=inout}
T {pbias} -55 -15 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pcasc dir=inout}
T {pcasc} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=nbias dir=inout}
T {nbias} -55 25 0 0 0.15 0.15 {}
L 4 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=ncasc dir=inout}
T {ncasc} 55 -75 0 1 0.15 0.15 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=rngb dir=inout}
T {rngb} 55 -55 0 1 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=stop dir=inout}
T {stop} 55 -35 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VDD dir=inout}
T {VDD} 55 -15 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
T {VSS} 55 5 0 1 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}

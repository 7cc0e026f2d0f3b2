v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 80 80 80 {}
L 4 -80 -60 -80 80 {}
L 4 80 -60 80 80 {}
T {@symname} -70 85 0 0 0.25 0.25 {}
T {@name} -70 -85 0 0 0.25 0.25 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=raw dir=in}
L 4 -100 -40 -80 -40 {}
T {raw} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gate dir=in}
L 4 -100 -20 -80 -20 {}
T {gate} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rst dir=in}
L 4 -100 0 -80 0 {}
T {rst} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=q dir=out}
L 4 100 -40 80 -40 {}
T {q} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=stop dir=out}
L 4 100 -20 80 -20 {}
T {stop} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=rst_n dir=out}
L 4 100 0 80 0 {}
T {rst_n} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=release dir=out}
L 4 100 20 80 20 {}
T {release} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 100 40 80 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 100 60 80 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}

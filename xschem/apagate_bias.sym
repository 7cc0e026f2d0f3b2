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
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
T {@symname} -70 65 0 0 0.25 0.25 {}
T {@name} -70 -85 0 0 0.25 0.25 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=nbias dir=in}
L 4 -100 -40 -80 -40 {}
T {nbias} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=pbias dir=out}
L 4 100 -40 80 -40 {}
T {pbias} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vcas dir=out}
L 4 100 -20 80 -20 {}
T {vcas} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=nkeep dir=out}
L 4 100 0 80 0 {}
T {nkeep} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 4 100 20 80 20 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 100 40 80 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}

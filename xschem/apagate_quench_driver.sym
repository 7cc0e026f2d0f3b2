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
B 5 -102.5 -42.5 -97.5 -37.5 {name=quench dir=in}
L 4 -100 -40 -80 -40 {}
T {quench} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=reset_n dir=in}
L 4 -100 20 -80 20 {}
T {reset_n} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=reset dir=in}
L 4 -100 0 -80 0 {}
T {reset} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=release dir=in}
L 4 -100 -20 -80 -20 {}
T {release} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=pad dir=inout}
L 4 100 -40 80 -40 {}
T {pad} 75 -46 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=nkeep dir=in}
L 4 -100 40 -80 40 {}
T {nkeep} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vddh dir=inout}
L 4 100 -20 80 -20 {}
T {vddh} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
L 4 100 0 80 0 {}
T {vss} 75 -6 0 1 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
T {@symname} -70 55 0 0 0.25 0.25 {}
T {@name} -70 -75 0 0 0.25 0.25 {}
B 5 97.5 -32.5 102.5 -27.5 {name=pad dir=inout}
L 4 100 -30 80 -30 {}
T {pad} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=s dir=out}
L 4 100 -10 80 -10 {}
T {s} 75 -16 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rst_n dir=in}
L 4 -100 -30 -80 -30 {}
T {rst_n} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vcas dir=in}
L 4 -100 -10 -80 -10 {}
T {vcas} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pbias dir=in}
L 4 -100 10 -80 10 {}
T {pbias} -75 4 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
L 4 100 10 80 10 {}
T {vdd} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
L 4 100 30 80 30 {}
T {vss} 75 24 0 1 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 680 -160 0 0 {name=p1 lab=vth}
C {iopin.sym} 0 -300 0 1 {name=p2 lab=vdd}
C {iopin.sym} 0 100 0 1 {name=p3 lab=vss}
T {DIVIDER} 60 -380 0 0 0.3 0.3 {}
N 0 -300 100 -300 {lab=vdd}
N 100 -300 100 -250 {lab=vdd}
C {sg13g2_pr/rppd.sym} 100 -220 0 1 {name=R1 w=0.5u l=130u model=rppd body=vss spiceprefix=X b=0 m=1}
T {three equal units, about 67 kohm each, 6 uA in all} 140 -225 0 0 0.18 0.18 {}
N 100 -190 100 -160 {lab=vth}
N 100 -160 100 -130 {lab=vth}
C {sg13g2_pr/rppd.sym} 100 -100 0 1 {name=R2 w=0.5u l=130u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal unit, so vth is 2/3 vdd at every corner} 140 -105 0 0 0.18 0.18 {}
N 100 -70 100 -10 {lab=mid}
C {lab_wire.sym} 100 -40 0 0 {name=l1 lab=mid}
C {sg13g2_pr/rppd.sym} 100 20 0 1 {name=R3 w=0.5u l=130u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal unit} 140 15 0 0 0.18 0.18 {}
N 100 50 100 100 {lab=vss}
N 0 100 100 100 {lab=vss}
N 100 100 500 100 {lab=vss}
N 100 -160 500 -160 {lab=vth}
N 500 -160 680 -160 {lab=vth}
T {DECOUPLING} 460 -380 0 0 0.3 0.3 {}
N 500 -160 500 -90 {lab=vth}
C {sg13g2_pr/cap_cmim.sym} 500 -60 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {about 150 fF against comparator kickback} 590 -65 0 0 0.18 0.18 {}
N 500 -30 500 100 {lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -200 -400 0 0 {name=p1 lab=vth}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=vss}
T {DIVIDER} 60 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R1 w=0.5u l=130u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -270 0 0 {name=l2 lab=vth}
T {three equal units, about 67 kohm each, 6 uA in all} 60 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 -300 0 0 {name=R2 w=0.5u l=130u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -330 0 0 {name=l3 lab=vth}
C {lab_pin.sym} 420 -270 0 0 {name=l4 lab=mid}
T {equal unit, so vth is 2/3 vdd at every corner} 380 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 740 -300 0 0 {name=R3 w=0.5u l=130u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -330 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 740 -270 0 0 {name=l6 lab=vss}
T {equal unit} 700 -250 0 0 0.18 0.18 {}
T {DECOUPLING} 1020 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1060 -300 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 0 {name=l7 lab=vth}
C {lab_pin.sym} 1060 -270 0 0 {name=l8 lab=vss}
T {about 150 fF against comparator kickback} 1020 -250 0 0 0.18 0.18 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=pad}
C {opin.sym} -200 -360 0 0 {name=p2 lab=s}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=rst_n}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=vcas}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=pbias}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vss}
T {SENSE INPUT} 60 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -300 0 0 {name=MIN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=x}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=pad}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vss}
T {gate sees vddh; wide so s falls once D passes about 1 V} 60 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -300 0 0 {name=MCAS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=l5 lab=s}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 440 -270 0 0 {name=l7 lab=x}
C {lab_pin.sym} 440 -300 0 0 {name=l8 lab=vss}
T {keeps the D step off s} 380 -250 0 0 0.18 0.18 {}
T {LOAD AND PRECHARGE} 700 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -300 0 0 {name=MLOAD1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 720 -300 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 760 -270 0 0 {name=l11 lab=s}
C {lab_pin.sym} 760 -300 0 0 {name=l12 lab=vdd}
T {two halves of 2 uA, interleaved in the layout} 700 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -120 0 0 {name=MLOAD2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -150 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 720 -120 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 760 -90 0 0 {name=l19 lab=s}
C {lab_pin.sym} 760 -120 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=MPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1040 -300 0 0 {name=l14 lab=rst_n}
C {lab_pin.sym} 1080 -270 0 0 {name=l15 lab=s}
C {lab_pin.sym} 1080 -300 0 0 {name=l16 lab=vdd}
T {restores s within RST, not in 10 ns at 2 uA} 1020 -250 0 0 0.18 0.18 {}

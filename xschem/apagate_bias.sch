v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=nbias}
C {opin.sym} -200 -360 0 0 {name=p2 lab=pbias}
C {opin.sym} -200 -320 0 0 {name=p3 lab=vcas}
C {opin.sym} -200 -280 0 0 {name=p4 lab=nkeep}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
T {REFERENCE} 60 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MREF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vss}
T {takes the 2 uA bench current, unit for the tails} 60 -250 0 0 0.18 0.18 {}
T {PBIAS BRANCH} 380 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 0 {name=MNP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 440 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 -300 0 0 {name=l8 lab=vss}
T {2 uA, unit copy} 380 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -300 0 0 {name=MPD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 720 -300 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 760 -270 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 760 -300 0 0 {name=l12 lab=vdd}
T {long, so the sense loads match well} 700 -250 0 0 0.18 0.18 {}
T {VCAS BRANCH} 1020 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=MPC l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1040 -300 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1080 -270 0 0 {name=l15 lab=vcas}
C {lab_pin.sym} 1080 -300 0 0 {name=l16 lab=vdd}
T {1 uA} 1020 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -40 0 0 {name=MHC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l17 lab=vcas}
C {lab_pin.sym} 80 -40 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 120 -10 0 0 {name=l19 lab=vl}
C {lab_pin.sym} 120 -40 0 0 {name=l20 lab=vss}
T {same kind as the sense cascodes} 60 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -40 0 0 {name=MLC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -70 0 0 {name=l21 lab=vl}
C {lab_pin.sym} 400 -40 0 0 {name=l22 lab=vl}
C {lab_pin.sym} 440 -10 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 -40 0 0 {name=l24 lab=vss}
T {lifts vcas to about 1 V} 380 10 0 0 0.18 0.18 {}
T {KEEPER BRANCH} 700 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -40 0 0 {name=MPK l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 720 -40 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 760 -10 0 0 {name=l27 lab=nkeep}
C {lab_pin.sym} 760 -40 0 0 {name=l28 lab=vdd}
T {0.5 uA} 700 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -40 0 0 {name=MHK l=2u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -70 0 0 {name=l29 lab=nkeep}
C {lab_pin.sym} 1040 -40 0 0 {name=l30 lab=nkeep}
C {lab_pin.sym} 1080 -10 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1080 -40 0 0 {name=l32 lab=vss}
T {five times the keeper, which gets 0.1 uA} 1020 10 0 0 0.18 0.18 {}
T {WIRE LOAD} 60 110 0 0 0.3 0.3 {}
C {capa.sym} 100 220 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 100 190 0 0 {name=l33 lab=vcas}
C {lab_pin.sym} 100 250 0 0 {name=l34 lab=vss}
T {estimate, runs to both channels} 60 270 0 0 0.18 0.18 {}
C {capa.sym} 420 220 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 420 190 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 420 250 0 0 {name=l36 lab=vss}
T {estimate, runs to both channels} 380 270 0 0 0.18 0.18 {}

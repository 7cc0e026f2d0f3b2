v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 -180 0 0 {name=p1 lab=nbias}
C {opin.sym} 1180 -250 0 0 {name=p2 lab=pbias}
C {opin.sym} 1180 -150 0 0 {name=p3 lab=vcas}
C {opin.sym} 1180 -50 0 0 {name=p4 lab=nkeep}
C {iopin.sym} -120 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -120 140 0 0 {name=p6 lab=vss}
N -120 -400 1020 -400 {lab=vdd}
N -120 140 1020 140 {lab=vss}
T {REFERENCE} -20 -470 0 0 0.3 0.3 {}
N -120 -180 20 -180 {lab=nbias}
N 20 -180 20 -130 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MREFC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=ncas}
C {lab_pin.sym} 20 -100 2 0 {name=l2 lab=vss}
T {wide-swing cascode} 40 -170 0 0 0.18 0.18 {}
N 20 -70 20 10 {lab=nref}
C {lab_wire.sym} 20 -30 0 0 {name=l3 lab=nref}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MREF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 40 -60 40 {lab=nbias}
N -60 40 -60 -180 {lab=nbias}
C {lab_pin.sym} 20 40 2 0 {name=l4 lab=vss}
N 20 70 20 140 {lab=vss}
T {unit device of the comparator tails} 40 80 0 0 0.18 0.18 {}
T {PBIAS} 180 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -330 0 0 {name=MPD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -400 220 -360 {lab=vdd}
C {lab_pin.sym} 220 -330 2 0 {name=l5 lab=vdd}
N 220 -300 220 -130 {lab=pbias}
N 180 -330 160 -330 {lab=pbias}
N 160 -330 160 -250 {lab=pbias}
N 160 -250 220 -250 {lab=pbias}
N 220 -250 1180 -250 {lab=pbias}
T {2 uA diode, copied by the sense loads} 240 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MNPC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=ncas}
C {lab_pin.sym} 220 -100 2 0 {name=l7 lab=vss}
N 220 -70 220 10 {lab=np}
C {lab_wire.sym} 220 -30 0 0 {name=l8 lab=np}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MNP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 220 40 2 0 {name=l10 lab=vss}
N 220 70 220 140 {lab=vss}
T {copy of the reference} 240 80 0 0 0.18 0.18 {}
T {CASCODE GATE} 380 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -330 0 0 {name=MPC l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -400 420 -360 {lab=vdd}
C {lab_pin.sym} 420 -330 2 0 {name=l11 lab=vdd}
N 380 -330 360 -330 {lab=pc}
N 360 -330 360 -280 {lab=pc}
N 360 -280 420 -280 {lab=pc}
N 420 -300 420 10 {lab=pc}
C {lab_pin.sym} 420 -200 2 0 {name=l12 lab=pc}
T {1 uA from nbias, never from pbias} 440 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MNC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 40 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 420 40 2 0 {name=l14 lab=vss}
N 420 70 420 140 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -330 0 0 {name=MPN l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -400 620 -360 {lab=vdd}
C {lab_pin.sym} 620 -330 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 580 -330 0 0 {name=l16 lab=pc}
N 620 -300 620 10 {lab=ncas}
C {lab_pin.sym} 620 -200 2 0 {name=l17 lab=ncas}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MNN l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 40 560 40 {lab=ncas}
N 560 40 560 -20 {lab=ncas}
N 560 -20 620 -20 {lab=ncas}
C {lab_pin.sym} 620 40 2 0 {name=l18 lab=vss}
N 620 70 620 140 {lab=vss}
T {long, so the reference keeps about 0.2 V of drain} 640 80 0 0 0.18 0.18 {}
T {VCAS} 780 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -330 0 0 {name=MPV l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -400 820 -360 {lab=vdd}
C {lab_pin.sym} 820 -330 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 -330 0 0 {name=l20 lab=pc}
N 820 -300 820 -130 {lab=vcas}
N 820 -150 1180 -150 {lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MHC l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -70 820 140 {lab=vss}
N 780 -100 760 -100 {lab=vcas}
N 760 -100 760 -150 {lab=vcas}
N 760 -150 820 -150 {lab=vcas}
C {lab_pin.sym} 820 -100 2 0 {name=l21 lab=vss}
T {narrow long HV diode, about 0.15 V above the cascode's Vgs, leaves vdd - vcas of 0.14 V at ss, 1.08 V} 840 -40 0 0 0.18 0.18 {}
N 1120 -150 1120 -130 {lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 1120 -100 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 0 {name=l31 lab=vss}
T {about 150 fF, holds the shared vcas} 1140 -120 0 0 0.18 0.18 {}
T {against kicks from either pad} 1140 -100 0 0 0.18 0.18 {}
T {KEEPER GATE} 980 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -330 0 0 {name=MPK l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -400 1020 -360 {lab=vdd}
C {lab_pin.sym} 1020 -330 2 0 {name=l24 lab=vdd}
C {lab_pin.sym} 980 -330 0 0 {name=l25 lab=pbias}
N 1020 -300 1020 10 {lab=nkeep}
N 1020 -50 1180 -50 {lab=nkeep}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=MHK l=2u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 40 960 40 {lab=nkeep}
N 960 40 960 -20 {lab=nkeep}
N 960 -20 1020 -20 {lab=nkeep}
C {lab_pin.sym} 1020 40 2 0 {name=l26 lab=vss}
N 1020 70 1020 140 {lab=vss}
T {0.5 uA; the keeper copies it at 0.1 uA} 1040 80 0 0 0.18 0.18 {}
T {WIRE LOAD} 1240 -470 0 0 0.3 0.3 {}
C {capa.sym} 1280 -330 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 1280 -360 0 0 {name=l27 lab=vcas}
C {lab_pin.sym} 1280 -300 0 0 {name=l28 lab=vss}
C {capa.sym} 1380 -330 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 1380 -360 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 1380 -300 0 0 {name=l30 lab=vss}
T {estimates, routes to both channels} 1240 -270 0 0 0.18 0.18 {}

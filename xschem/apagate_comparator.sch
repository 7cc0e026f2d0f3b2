v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=s}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=vth}
C {opin.sym} -200 -320 0 0 {name=p3 lab=raw}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=nbias}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
T {INPUT PAIR} 60 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MTAIL l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vss}
T {12 uA from the 2 uA diode, Vdsat under 70 mV} 60 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=l5 lab=o1}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=vth}
C {lab_pin.sym} 440 -270 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 440 -300 0 0 {name=l8 lab=vss}
T {1 um2 for 8 mV offset sigma} 380 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -300 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l9 lab=m}
C {lab_pin.sym} 720 -300 0 0 {name=l10 lab=s}
C {lab_pin.sym} 760 -270 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 760 -300 0 0 {name=l12 lab=vss}
T {matched to xm1} 700 -250 0 0 0.18 0.18 {}
T {MIRROR LOAD AND HYSTERESIS} 1020 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=M3 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1040 -300 0 0 {name=l14 lab=m}
C {lab_pin.sym} 1080 -270 0 0 {name=l15 lab=m}
C {lab_pin.sym} 1080 -300 0 0 {name=l16 lab=vdd}
T {short, so m recovers fast once s trips} 1020 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=M4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 80 -40 0 0 {name=l18 lab=m}
C {lab_pin.sym} 120 -10 0 0 {name=l19 lab=o1}
C {lab_pin.sym} 120 -40 0 0 {name=l20 lab=vdd}
T {matched to xm3} 60 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -40 0 0 {name=M4H l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -70 0 0 {name=l21 lab=hx}
C {lab_pin.sym} 400 -40 0 0 {name=l22 lab=m}
C {lab_pin.sym} 440 -10 0 0 {name=l23 lab=o1}
C {lab_pin.sym} 440 -40 0 0 {name=l24 lab=vdd}
T {half a mirror, about 30 mV hysteresis} 380 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -40 0 0 {name=M4S l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 720 -40 0 0 {name=l26 lab=raw}
C {lab_pin.sym} 760 -10 0 0 {name=l27 lab=hx}
C {lab_pin.sym} 760 -40 0 0 {name=l28 lab=vdd}
T {hysteresis switch, on while armed} 700 10 0 0 0.18 0.18 {}
T {GAIN STAGE} 1020 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -40 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1040 -40 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 1080 -10 0 0 {name=l31 lab=o2}
C {lab_pin.sym} 1080 -40 0 0 {name=l32 lab=vdd}
T {off while armed, so no static current} 1020 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l33 lab=o2}
C {lab_pin.sym} 80 220 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 120 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 120 220 0 0 {name=l36 lab=vss}
T {2 uA pull-down, flows only after a detection} 60 270 0 0 0.18 0.18 {}
T {OUTPUT} 380 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 400 220 0 0 {name=l38 lab=o2}
C {lab_pin.sym} 440 250 0 0 {name=l39 lab=raw_n}
C {lab_pin.sym} 440 220 0 0 {name=l40 lab=vdd}
T {light load on o2} 380 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 220 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 190 0 0 {name=l41 lab=raw_n}
C {lab_pin.sym} 720 220 0 0 {name=l42 lab=o2}
C {lab_pin.sym} 760 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 760 220 0 0 {name=l44 lab=vss}
T {minimum} 700 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 220 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1040 220 0 0 {name=l46 lab=raw_n}
C {lab_pin.sym} 1080 250 0 0 {name=l47 lab=raw}
C {lab_pin.sym} 1080 220 0 0 {name=l48 lab=vdd}
T {drives the quench logic} 1020 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 0 {name=l49 lab=raw}
C {lab_pin.sym} 80 480 0 0 {name=l50 lab=raw_n}
C {lab_pin.sym} 120 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 120 480 0 0 {name=l52 lab=vss}
T {drives the quench logic} 60 530 0 0 0.18 0.18 {}

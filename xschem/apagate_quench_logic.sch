v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=raw}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=gate}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=rst}
C {opin.sym} -200 -280 0 0 {name=p4 lab=q}
C {opin.sym} -200 -240 0 0 {name=p5 lab=stop}
C {opin.sym} -200 -200 0 0 {name=p6 lab=rst_n}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p8 lab=vss}
T {GATE FALL DELAY} 60 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M21 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=late_n}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vdd}
T {weak pull-up, with C1 holds a falling gate 4 to 9 ns, over 1 ns past the STOP of a photon under RST} 60 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=l5 lab=late_n}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 440 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 -300 0 0 {name=l8 lab=vss}
T {fast reset, so a rising gate passes in 0.2 ns} 380 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 740 -300 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -330 0 0 {name=l9 lab=late_n}
C {lab_pin.sym} 740 -270 0 0 {name=l10 lab=vss}
T {about 24 fF} 700 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1040 -300 0 0 {name=l12 lab=late_n}
C {lab_pin.sym} 1080 -270 0 0 {name=l13 lab=late}
C {lab_pin.sym} 1080 -300 0 0 {name=l14 lab=vdd}
T {minimum} 1020 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l15 lab=late}
C {lab_pin.sym} 80 -40 0 0 {name=l16 lab=late_n}
C {lab_pin.sym} 120 -10 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 120 -40 0 0 {name=l18 lab=vss}
T {minimum} 60 10 0 0 0.18 0.18 {}
T {GATE INVERTER} 380 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -40 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 400 -40 0 0 {name=l20 lab=late}
C {lab_pin.sym} 440 -10 0 0 {name=l21 lab=gate_n}
C {lab_pin.sym} 440 -40 0 0 {name=l22 lab=vdd}
T {minimum, gate moves once per window} 380 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -40 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -70 0 0 {name=l23 lab=gate_n}
C {lab_pin.sym} 720 -40 0 0 {name=l24 lab=late}
C {lab_pin.sym} 760 -10 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 760 -40 0 0 {name=l26 lab=vss}
T {minimum} 700 10 0 0 0.18 0.18 {}
T {HOLD = RAW OR NOT GATE, INVERTED} 1020 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -40 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1040 -40 0 0 {name=l28 lab=raw}
C {lab_pin.sym} 1080 -10 0 0 {name=l29 lab=h1}
C {lab_pin.sym} 1080 -40 0 0 {name=l30 lab=vdd}
T {stacked pair, twice the inverter width} 1020 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l31 lab=h1}
C {lab_pin.sym} 80 220 0 0 {name=l32 lab=gate_n}
C {lab_pin.sym} 120 250 0 0 {name=l33 lab=hold}
C {lab_pin.sym} 120 220 0 0 {name=l34 lab=vdd}
T {stacked pair} 60 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l35 lab=hold}
C {lab_pin.sym} 400 220 0 0 {name=l36 lab=raw}
C {lab_pin.sym} 440 250 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 440 220 0 0 {name=l38 lab=vss}
T {minimum} 380 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 220 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 190 0 0 {name=l39 lab=hold}
C {lab_pin.sym} 720 220 0 0 {name=l40 lab=gate_n}
C {lab_pin.sym} 760 250 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 760 220 0 0 {name=l42 lab=vss}
T {minimum} 700 270 0 0 0.18 0.18 {}
T {Q, CLEARED BY RST} 1020 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 220 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 190 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1040 220 0 0 {name=l44 lab=rst}
C {lab_pin.sym} 1080 250 0 0 {name=l45 lab=q1}
C {lab_pin.sym} 1080 220 0 0 {name=l46 lab=vdd}
T {stacked pair} 1020 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 0 {name=l47 lab=q1}
C {lab_pin.sym} 80 480 0 0 {name=l48 lab=hold}
C {lab_pin.sym} 120 510 0 0 {name=l49 lab=q}
C {lab_pin.sym} 120 480 0 0 {name=l50 lab=vdd}
T {stacked pair} 60 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l51 lab=q}
C {lab_pin.sym} 400 480 0 0 {name=l52 lab=hold}
C {lab_pin.sym} 440 510 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 440 480 0 0 {name=l54 lab=vss}
T {drives the quench level shifter} 380 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 480 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 450 0 0 {name=l55 lab=q}
C {lab_pin.sym} 720 480 0 0 {name=l56 lab=rst}
C {lab_pin.sym} 760 510 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 760 480 0 0 {name=l58 lab=vss}
T {clears q at once when RST rises} 700 530 0 0 0.18 0.18 {}
T {PRECHARGE ENABLE} 1020 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 480 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1040 480 0 0 {name=l60 lab=rst}
C {lab_pin.sym} 1080 510 0 0 {name=l61 lab=rst_n}
C {lab_pin.sym} 1080 480 0 0 {name=l62 lab=vdd}
T {minimum} 1020 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 0 {name=l63 lab=rst_n}
C {lab_pin.sym} 80 740 0 0 {name=l64 lab=rst}
C {lab_pin.sym} 120 770 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 120 740 0 0 {name=l66 lab=vss}
T {turns the precharge on fast} 60 790 0 0 0.18 0.18 {}
T {STOP = RAW AND LATE GATE AND NOT RST} 380 630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 740 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 710 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 400 740 0 0 {name=l68 lab=raw}
C {lab_pin.sym} 440 770 0 0 {name=l69 lab=sn}
C {lab_pin.sym} 440 740 0 0 {name=l70 lab=vdd}
T {minimum} 380 790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 740 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 710 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 720 740 0 0 {name=l72 lab=late}
C {lab_pin.sym} 760 770 0 0 {name=l73 lab=sn}
C {lab_pin.sym} 760 740 0 0 {name=l74 lab=vdd}
T {minimum} 700 790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 740 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 710 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1040 740 0 0 {name=l76 lab=rst_n}
C {lab_pin.sym} 1080 770 0 0 {name=l77 lab=sn}
C {lab_pin.sym} 1080 740 0 0 {name=l78 lab=vdd}
T {STOP drops as soon as RST rises} 1020 790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=M15 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l79 lab=sn}
C {lab_pin.sym} 80 1000 0 0 {name=l80 lab=raw}
C {lab_pin.sym} 120 1030 0 0 {name=l81 lab=s1}
C {lab_pin.sym} 120 1000 0 0 {name=l82 lab=vss}
T {stack of three} 60 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=M16 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l83 lab=s1}
C {lab_pin.sym} 400 1000 0 0 {name=l84 lab=late}
C {lab_pin.sym} 440 1030 0 0 {name=l85 lab=s2}
C {lab_pin.sym} 440 1000 0 0 {name=l86 lab=vss}
T {stack of three} 380 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1000 0 0 {name=M20 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 970 0 0 {name=l87 lab=s2}
C {lab_pin.sym} 720 1000 0 0 {name=l88 lab=rst_n}
C {lab_pin.sym} 760 1030 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 760 1000 0 0 {name=l90 lab=vss}
T {stack of three} 700 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 1000 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 970 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1040 1000 0 0 {name=l92 lab=sn}
C {lab_pin.sym} 1080 1030 0 0 {name=l93 lab=stop}
C {lab_pin.sym} 1080 1000 0 0 {name=l94 lab=vdd}
T {drives the route to the sequencer} 1020 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1260 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1230 0 0 {name=l95 lab=stop}
C {lab_pin.sym} 80 1260 0 0 {name=l96 lab=sn}
C {lab_pin.sym} 120 1290 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 120 1260 0 0 {name=l98 lab=vss}
T {drives the route to the sequencer} 60 1310 0 0 0.18 0.18 {}

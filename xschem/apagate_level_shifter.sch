v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {opin.sym} -200 -360 0 0 {name=p2 lab=out}
C {opin.sym} -200 -320 0 0 {name=p3 lab=out_n}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vddh}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
T {INPUT BUFFER} 60 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vdd}
T {drives a 20u pull-down and M3, M4} 60 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=in}
C {lab_pin.sym} 440 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 -300 0 0 {name=l8 lab=vss}
T {drives a 20u pull-down and M3, M4} 380 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -300 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 720 -300 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 760 -270 0 0 {name=l11 lab=in_d}
C {lab_pin.sym} 760 -300 0 0 {name=l12 lab=vdd}
T {drives a 20u pull-down} 700 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -300 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l13 lab=in_d}
C {lab_pin.sym} 1040 -300 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 1080 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1080 -300 0 0 {name=l16 lab=vss}
T {drives a 20u pull-down} 1020 -250 0 0 0.18 0.18 {}
T {in_d trails in_n by one inverter, so out_n falls later than out. The quench driver relies on this for break-before-make.} 60 -210 0 0 0.18 0.18 {}
T {PULL-DOWNS} 60 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M5 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l17 lab=out_n}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=in_d}
C {lab_pin.sym} 120 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l20 lab=vss}
T {12 times the latch PMOS at slow_cold (35 uA/um with a 1.08 V gate)} 60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M6 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 400 0 0 0 {name=l22 lab=in_n}
C {lab_pin.sym} 440 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l24 lab=vss}
T {12 times the latch PMOS at slow_cold (35 uA/um with a 1.08 V gate)} 380 50 0 0 0.18 0.18 {}
T {LATCH} 700 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 0 0 0 {name=M7 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l25 lab=vddh}
C {lab_pin.sym} 720 0 0 0 {name=l26 lab=out}
C {lab_pin.sym} 760 30 0 0 {name=l27 lab=out_n}
C {lab_pin.sym} 760 0 0 0 {name=l28 lab=vddh}
T {55 uA at slow_cold, weak enough for the pull-down to win} 700 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 0 0 0 {name=M8 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l29 lab=vddh}
C {lab_pin.sym} 1040 0 0 0 {name=l30 lab=out_n}
C {lab_pin.sym} 1080 30 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1080 0 0 0 {name=l32 lab=vddh}
T {55 uA at slow_cold, weak enough for the pull-down to win} 1020 50 0 0 0.18 0.18 {}
T {Estimated wire loads, removed once the block is drawn.} 60 180 0 0 0.18 0.18 {}
T {in_n route} 60 310 0 0 0.18 0.18 {}
T {in_d route} 380 310 0 0 0.18 0.18 {}
T {out route to the driver} 700 310 0 0 0.18 0.18 {}
T {out_n route to the driver} 1020 310 0 0 0.18 0.18 {}

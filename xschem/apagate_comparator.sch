v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -20 0 0 {name=p1 lab=s}
C {ipin.sym} 600 -20 2 0 {name=p2 lab=vth}
C {opin.sym} 2100 -20 0 0 {name=p3 lab=raw}
C {ipin.sym} 100 130 0 0 {name=p4 lab=nbias}
C {iopin.sym} 100 -420 0 1 {name=p5 lab=vdd}
C {iopin.sym} 100 220 0 1 {name=p6 lab=vss}
N 100 -420 310 -420 {lab=vdd}
N 310 -420 320 -420 {lab=vdd}
N 320 -420 520 -420 {lab=vdd}
N 520 -420 530 -420 {lab=vdd}
N 530 -420 700 -420 {lab=vdd}
N 700 -420 710 -420 {lab=vdd}
N 710 -420 1120 -420 {lab=vdd}
N 1120 -420 1130 -420 {lab=vdd}
N 1130 -420 1540 -420 {lab=vdd}
N 1540 -420 1550 -420 {lab=vdd}
N 1550 -420 1820 -420 {lab=vdd}
N 1820 -420 1830 -420 {lab=vdd}
N 100 220 420 220 {lab=vss}
N 420 220 430 220 {lab=vss}
N 430 220 1120 220 {lab=vss}
N 1120 220 1130 220 {lab=vss}
N 1130 220 1540 220 {lab=vss}
N 1540 220 1550 220 {lab=vss}
N 1550 220 1820 220 {lab=vss}
N 1820 220 1830 220 {lab=vss}
T {INPUT PAIR} 120 -80 0 0 0.3 0.3 {}
N 100 130 380 130 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 130 0 0 {name=MTAIL l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {12 uA from the 2 uA diode, Vdsat under 70 mV} 540 125 0 0 0.18 0.18 {}
N 420 160 420 220 {lab=vss}
N 420 130 430 130 {lab=vss}
N 430 130 430 220 {lab=vss}
N 420 70 420 100 {lab=tail}
N 560 -20 600 -20 {lab=vth}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -20 0 1 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 um2 for 8 mV offset sigma} 570 5 0 0 0.18 0.18 {}
N 520 10 520 70 {lab=tail}
N 510 -20 520 -20 {lab=vss}
N 510 -20 510 40 {lab=vss}
N 100 -20 280 -20 {lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to xm1} 170 5 0 0 0.18 0.18 {}
N 320 10 320 70 {lab=tail}
N 320 -20 330 -20 {lab=vss}
N 330 -20 330 40 {lab=vss}
N 330 40 420 40 {lab=vss}
N 420 40 510 40 {lab=vss}
C {lab_pin.sym} 420 40 0 1 {name=l1 lab=vss}
N 320 70 420 70 {lab=tail}
N 420 70 520 70 {lab=tail}
C {lab_wire.sym} 390 70 0 0 {name=l2 lab=tail}
T {MIRROR LOAD AND HYSTERESIS} 280 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -220 0 1 {name=M3 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short, so m recovers fast once s trips} 40 -225 0 0 0.18 0.18 {}
N 320 -420 320 -250 {lab=vdd}
N 310 -220 320 -220 {lab=vdd}
N 310 -420 310 -220 {lab=vdd}
N 320 -190 320 -170 {lab=m}
N 320 -170 320 -50 {lab=m}
N 360 -220 380 -220 {lab=m}
N 380 -220 460 -220 {lab=m}
N 460 -220 480 -220 {lab=m}
N 380 -220 380 -170 {lab=m}
N 320 -170 380 -170 {lab=m}
C {lab_wire.sym} 360 -170 0 0 {name=l3 lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=M4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to xm3} 540 -290 0 0 0.18 0.18 {}
N 520 -420 520 -250 {lab=vdd}
N 520 -220 530 -220 {lab=vdd}
N 530 -420 530 -220 {lab=vdd}
N 520 -190 520 -130 {lab=o1}
N 520 -130 520 -50 {lab=o1}
N 460 -220 460 -160 {lab=m}
N 460 -160 640 -160 {lab=m}
N 640 -160 640 -220 {lab=m}
N 640 -220 660 -220 {lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -220 0 0 {name=M4H l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half a mirror, about 30 mV hysteresis} 800 -225 0 0 0.18 0.18 {}
N 700 -190 700 -130 {lab=o1}
N 700 -220 710 -220 {lab=vdd}
N 710 -320 710 -220 {lab=vdd}
N 700 -290 700 -250 {lab=hx}
C {lab_wire.sym} 700 -260 0 0 {name=l4 lab=hx}
N 640 -320 660 -320 {lab=raw}
C {lab_pin.sym} 640 -320 0 0 {name=l5 lab=raw}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -320 0 0 {name=M4S l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hysteresis switch, on while armed} 800 -325 0 0 0.18 0.18 {}
N 700 -420 700 -350 {lab=vdd}
N 700 -320 710 -320 {lab=vdd}
N 710 -420 710 -320 {lab=vdd}
N 520 -130 700 -130 {lab=o1}
N 700 -130 1080 -130 {lab=o1}
C {lab_wire.sym} 900 -130 0 0 {name=l6 lab=o1}
T {GAIN STAGE} 1060 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -130 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off while armed, so no static current} 1220 -135 0 0 0.18 0.18 {}
N 1120 -420 1120 -160 {lab=vdd}
N 1120 -130 1130 -130 {lab=vdd}
N 1130 -420 1130 -130 {lab=vdd}
N 1120 -100 1120 -20 {lab=o2}
N 1120 -20 1120 100 {lab=o2}
N 1060 130 1080 130 {lab=nbias}
C {lab_pin.sym} 1060 130 0 0 {name=l7 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 130 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 uA pull-down, flows only after a detection} 1220 125 0 0 0.18 0.18 {}
N 1120 160 1120 220 {lab=vss}
N 1120 130 1130 130 {lab=vss}
N 1130 130 1130 220 {lab=vss}
N 1120 -20 1480 -20 {lab=o2}
C {lab_wire.sym} 1320 -20 0 0 {name=l8 lab=o2}
T {OUTPUT} 1480 -480 0 0 0.3 0.3 {}
N 1480 -80 1500 -80 {lab=o2}
N 1480 -80 1480 -20 {lab=o2}
N 1480 -20 1480 40 {lab=o2}
N 1480 40 1500 40 {lab=o2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -80 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {light load on o2} 1640 -85 0 0 0.18 0.18 {}
N 1540 -420 1540 -110 {lab=vdd}
N 1540 -80 1550 -80 {lab=vdd}
N 1550 -420 1550 -80 {lab=vdd}
N 1540 -50 1540 -20 {lab=raw_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 40 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1640 35 0 0 0.18 0.18 {}
N 1540 -20 1540 10 {lab=raw_n}
N 1540 70 1540 220 {lab=vss}
N 1540 40 1550 40 {lab=vss}
N 1550 40 1550 220 {lab=vss}
N 1540 -20 1760 -20 {lab=raw_n}
C {lab_wire.sym} 1700 -20 0 0 {name=l9 lab=raw_n}
N 1760 -80 1780 -80 {lab=raw_n}
N 1760 -80 1760 -20 {lab=raw_n}
N 1760 -20 1760 40 {lab=raw_n}
N 1760 40 1780 40 {lab=raw_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the quench logic} 1920 -85 0 0 0.18 0.18 {}
N 1820 -420 1820 -110 {lab=vdd}
N 1820 -80 1830 -80 {lab=vdd}
N 1830 -420 1830 -80 {lab=vdd}
N 1820 -50 1820 -20 {lab=raw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 40 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the quench logic} 1920 35 0 0 0.18 0.18 {}
N 1820 -20 1820 10 {lab=raw}
N 1820 70 1820 220 {lab=vss}
N 1820 40 1830 40 {lab=vss}
N 1830 40 1830 220 {lab=vss}
N 1820 -20 2100 -20 {lab=raw}

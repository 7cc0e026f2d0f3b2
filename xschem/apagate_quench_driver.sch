v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=quench}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=reset_n}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=pad}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=nkeep}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vddh}
C {iopin.sym} -200 -120 0 0 {name=p8 lab=vss}
T {QUENCH GATE DRIVE} 60 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=vddh}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=quench}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=gate_q1}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vddh}
T {light load on the level shifter} 60 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -300 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=l5 lab=gate_q1}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=quench}
C {lab_pin.sym} 440 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 -300 0 0 {name=l8 lab=vss}
T {light load on the level shifter} 380 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -300 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l9 lab=vddh}
C {lab_pin.sym} 720 -300 0 0 {name=l10 lab=gate_q1}
C {lab_pin.sym} 760 -270 0 0 {name=l11 lab=gate_q2}
C {lab_pin.sym} 760 -300 0 0 {name=l12 lab=vddh}
T {drives M5, M6} 700 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -300 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l13 lab=gate_q2}
C {lab_pin.sym} 1040 -300 0 0 {name=l14 lab=gate_q1}
C {lab_pin.sym} 1080 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1080 -300 0 0 {name=l16 lab=vss}
T {fast fall to start the quench turn-off} 1020 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -300 0 0 {name=M5 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l17 lab=vddh}
C {lab_pin.sym} 1360 -300 0 0 {name=l18 lab=gate_q2}
C {lab_pin.sym} 1400 -270 0 0 {name=l19 lab=gate_p}
C {lab_pin.sym} 1400 -300 0 0 {name=l20 lab=vddh}
T {strong so that the quench device turns off first} 1340 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -300 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 0 {name=l21 lab=gate_p}
C {lab_pin.sym} 1680 -300 0 0 {name=l22 lab=gate_q2}
C {lab_pin.sym} 1720 -270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1720 -300 0 0 {name=l24 lab=vss}
T {weak to delay the quench turn-on} 1660 -250 0 0 0.18 0.18 {}
T {RESET GATE DRIVE} 60 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -40 0 0 {name=M7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l25 lab=vddh}
C {lab_pin.sym} 80 -40 0 0 {name=l26 lab=reset_n}
C {lab_pin.sym} 120 -10 0 0 {name=l27 lab=gate_r1}
C {lab_pin.sym} 120 -40 0 0 {name=l28 lab=vddh}
T {light load on the level shifter} 60 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -40 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -70 0 0 {name=l29 lab=gate_r1}
C {lab_pin.sym} 400 -40 0 0 {name=l30 lab=reset_n}
C {lab_pin.sym} 440 -10 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 -40 0 0 {name=l32 lab=vss}
T {light load on the level shifter} 380 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -40 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -70 0 0 {name=l33 lab=vddh}
C {lab_pin.sym} 720 -40 0 0 {name=l34 lab=gate_r1}
C {lab_pin.sym} 760 -10 0 0 {name=l35 lab=gate_r2}
C {lab_pin.sym} 760 -40 0 0 {name=l36 lab=vddh}
T {fast rise to start the reset turn-off} 700 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -40 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -70 0 0 {name=l37 lab=gate_r2}
C {lab_pin.sym} 1040 -40 0 0 {name=l38 lab=gate_r1}
C {lab_pin.sym} 1080 -10 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1080 -40 0 0 {name=l40 lab=vss}
T {drives M11, M12} 1020 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -40 0 0 {name=M11 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -70 0 0 {name=l41 lab=vddh}
C {lab_pin.sym} 1360 -40 0 0 {name=l42 lab=gate_r2}
C {lab_pin.sym} 1400 -10 0 0 {name=l43 lab=gate_n}
C {lab_pin.sym} 1400 -40 0 0 {name=l44 lab=vddh}
T {reset device on 0.6 ns after RST at slow_cold} 1340 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -40 0 0 {name=M12 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 0 {name=l45 lab=gate_n}
C {lab_pin.sym} 1680 -40 0 0 {name=l46 lab=gate_r2}
C {lab_pin.sym} 1720 -10 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1720 -40 0 0 {name=l48 lab=vss}
T {strong so that the reset device turns off first} 1660 10 0 0 0.18 0.18 {}
T {The final stages are skewed to make each output device turn off before the other turns on.} 60 60 0 0 0.18 0.18 {}
T {gate_p has a strong pull-up and a weak pull-down, and gate_n the reverse.} 60 85 0 0 0.18 0.18 {}
T {OUTPUT DEVICES} 60 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 280 0 0 {name=M13 l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 250 0 0 {name=l49 lab=vddh}
C {lab_pin.sym} 80 280 0 0 {name=l50 lab=gate_p}
C {lab_pin.sym} 120 310 0 0 {name=l51 lab=pad}
C {lab_pin.sym} 120 280 0 0 {name=l52 lab=vddh}
T {3.7 mA at slow_cold to charge the 1.5 pF diode node} 60 330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 280 0 0 {name=M14 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 0 {name=l53 lab=pad}
C {lab_pin.sym} 400 280 0 0 {name=l54 lab=gate_n}
C {lab_pin.sym} 440 310 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 440 280 0 0 {name=l56 lab=vss}
T {4.2 mA at slow_cold against the 2 mA needed for the re-arm} 380 330 0 0 0.18 0.18 {}
T {KEEPER} 700 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 280 0 0 {name=M15 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 250 0 0 {name=l57 lab=pad}
C {lab_pin.sym} 720 280 0 0 {name=l58 lab=nkeep}
C {lab_pin.sym} 760 310 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 760 280 0 0 {name=l60 lab=vss}
T {one fifth of the 1.5u/2u bias diode, about 0.1 uA} 700 330 0 0 0.18 0.18 {}
T {Estimated wire loads, removed once the block is drawn.} 1020 200 0 0 0.18 0.18 {}
T {pad route} 1020 330 0 0 0.18 0.18 {}
T {route to M13} 1340 330 0 0 0.18 0.18 {}
T {route to M14} 1660 330 0 0 0.18 0.18 {}

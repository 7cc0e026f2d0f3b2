v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 160 -460 0 0 {name=p1 lab=quench}
C {ipin.sym} 160 -60 0 0 {name=p4 lab=reset_n}
C {iopin.sym} 2450 -260 0 0 {name=p5 lab=pad}
C {ipin.sym} 1940 -140 0 0 {name=p6 lab=nkeep}
C {iopin.sym} 20 -640 0 1 {name=p7 lab=vddh}
C {iopin.sym} 20 100 0 1 {name=p8 lab=vss}
N 20 -640 320 -640 {lab=vddh}
N 320 -640 330 -640 {lab=vddh}
N 330 -640 720 -640 {lab=vddh}
N 720 -640 730 -640 {lab=vddh}
N 730 -640 1120 -640 {lab=vddh}
N 1120 -640 1130 -640 {lab=vddh}
N 1130 -640 1520 -640 {lab=vddh}
N 1520 -640 1530 -640 {lab=vddh}
N 20 100 20 -320 {lab=vss}
N 20 -320 320 -320 {lab=vss}
N 320 -320 330 -320 {lab=vss}
N 330 -320 720 -320 {lab=vss}
N 720 -320 730 -320 {lab=vss}
N 730 -320 1120 -320 {lab=vss}
N 1120 -320 1130 -320 {lab=vss}
C {lab_pin.sym} 160 -240 0 0 {name=l1 lab=vddh}
N 160 -240 320 -240 {lab=vddh}
N 320 -240 330 -240 {lab=vddh}
N 330 -240 720 -240 {lab=vddh}
N 720 -240 730 -240 {lab=vddh}
N 730 -240 1120 -240 {lab=vddh}
N 1120 -240 1130 -240 {lab=vddh}
N 20 100 320 100 {lab=vss}
N 320 100 330 100 {lab=vss}
N 330 100 720 100 {lab=vss}
N 720 100 730 100 {lab=vss}
N 730 100 1120 100 {lab=vss}
N 1120 100 1130 100 {lab=vss}
N 1130 100 1520 100 {lab=vss}
N 1520 100 1530 100 {lab=vss}
N 1530 100 2020 100 {lab=vss}
N 2020 100 2030 100 {lab=vss}
T {QUENCH GATE DRIVE} 160 -700 0 0 0.3 0.3 {}
N 160 -460 260 -460 {lab=quench}
N 260 -520 280 -520 {lab=quench}
N 260 -520 260 -460 {lab=quench}
N 260 -460 260 -400 {lab=quench}
N 260 -400 280 -400 {lab=quench}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -520 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {light load on the level shifter} 420 -525 0 0 0.18 0.18 {}
N 320 -640 320 -550 {lab=vddh}
N 320 -520 330 -520 {lab=vddh}
N 330 -640 330 -520 {lab=vddh}
N 320 -490 320 -460 {lab=gate_q1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -400 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {light load on the level shifter} 420 -405 0 0 0.18 0.18 {}
N 320 -460 320 -430 {lab=gate_q1}
N 320 -370 320 -320 {lab=vss}
N 320 -400 330 -400 {lab=vss}
N 330 -400 330 -320 {lab=vss}
N 320 -460 660 -460 {lab=gate_q1}
C {lab_wire.sym} 560 -460 0 0 {name=l2 lab=gate_q1}
N 660 -520 680 -520 {lab=gate_q1}
N 660 -520 660 -460 {lab=gate_q1}
N 660 -460 660 -400 {lab=gate_q1}
N 660 -400 680 -400 {lab=gate_q1}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -520 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives M5, M6} 820 -525 0 0 0.18 0.18 {}
N 720 -640 720 -550 {lab=vddh}
N 720 -520 730 -520 {lab=vddh}
N 730 -640 730 -520 {lab=vddh}
N 720 -490 720 -460 {lab=gate_q2}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -400 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fast fall to start the quench turn-off} 820 -405 0 0 0.18 0.18 {}
N 720 -460 720 -430 {lab=gate_q2}
N 720 -370 720 -320 {lab=vss}
N 720 -400 730 -400 {lab=vss}
N 730 -400 730 -320 {lab=vss}
N 720 -460 1060 -460 {lab=gate_q2}
C {lab_wire.sym} 960 -460 0 0 {name=l3 lab=gate_q2}
N 1060 -520 1080 -520 {lab=gate_q2}
N 1060 -520 1060 -460 {lab=gate_q2}
N 1060 -460 1060 -400 {lab=gate_q2}
N 1060 -400 1080 -400 {lab=gate_q2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -520 0 0 {name=M5 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {strong so that the quench device turns off first} 1220 -525 0 0 0.18 0.18 {}
N 1120 -640 1120 -550 {lab=vddh}
N 1120 -520 1130 -520 {lab=vddh}
N 1130 -640 1130 -520 {lab=vddh}
N 1120 -490 1120 -460 {lab=gate_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -400 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak to delay the quench turn-on} 1220 -405 0 0 0.18 0.18 {}
N 1120 -460 1120 -430 {lab=gate_p}
N 1120 -370 1120 -320 {lab=vss}
N 1120 -400 1130 -400 {lab=vss}
N 1130 -400 1130 -320 {lab=vss}
N 1120 -460 1480 -460 {lab=gate_p}
C {lab_wire.sym} 1360 -460 0 0 {name=l4 lab=gate_p}
T {RESET GATE DRIVE} 160 -300 0 0 0.3 0.3 {}
N 160 -60 260 -60 {lab=reset_n}
N 260 -120 280 -120 {lab=reset_n}
N 260 -120 260 -60 {lab=reset_n}
N 260 -60 260 0 {lab=reset_n}
N 260 0 280 0 {lab=reset_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -120 0 0 {name=M7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {light load on the level shifter} 420 -125 0 0 0.18 0.18 {}
N 320 -240 320 -150 {lab=vddh}
N 320 -120 330 -120 {lab=vddh}
N 330 -240 330 -120 {lab=vddh}
N 320 -90 320 -60 {lab=gate_r1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {light load on the level shifter} 420 -5 0 0 0.18 0.18 {}
N 320 -60 320 -30 {lab=gate_r1}
N 320 30 320 100 {lab=vss}
N 320 0 330 0 {lab=vss}
N 330 0 330 100 {lab=vss}
N 320 -60 660 -60 {lab=gate_r1}
C {lab_wire.sym} 560 -60 0 0 {name=l5 lab=gate_r1}
N 660 -120 680 -120 {lab=gate_r1}
N 660 -120 660 -60 {lab=gate_r1}
N 660 -60 660 0 {lab=gate_r1}
N 660 0 680 0 {lab=gate_r1}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast rise to start the reset turn-off} 820 -125 0 0 0.18 0.18 {}
N 720 -240 720 -150 {lab=vddh}
N 720 -120 730 -120 {lab=vddh}
N 730 -240 730 -120 {lab=vddh}
N 720 -90 720 -60 {lab=gate_r2}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives M11, M12} 820 -5 0 0 0.18 0.18 {}
N 720 -60 720 -30 {lab=gate_r2}
N 720 30 720 100 {lab=vss}
N 720 0 730 0 {lab=vss}
N 730 0 730 100 {lab=vss}
N 720 -60 1060 -60 {lab=gate_r2}
C {lab_wire.sym} 960 -60 0 0 {name=l6 lab=gate_r2}
N 1060 -120 1080 -120 {lab=gate_r2}
N 1060 -120 1060 -60 {lab=gate_r2}
N 1060 -60 1060 0 {lab=gate_r2}
N 1060 0 1080 0 {lab=gate_r2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -120 0 0 {name=M11 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset device on 0.6 ns after RST at slow_cold} 1220 -125 0 0 0.18 0.18 {}
N 1120 -240 1120 -150 {lab=vddh}
N 1120 -120 1130 -120 {lab=vddh}
N 1130 -240 1130 -120 {lab=vddh}
N 1120 -90 1120 -60 {lab=gate_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M12 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {strong so that the reset device turns off first} 1220 -5 0 0 0.18 0.18 {}
N 1120 -60 1120 -30 {lab=gate_n}
N 1120 30 1120 100 {lab=vss}
N 1120 0 1130 0 {lab=vss}
N 1130 0 1130 100 {lab=vss}
N 1120 -60 1480 -60 {lab=gate_n}
C {lab_wire.sym} 1360 -60 0 0 {name=l7 lab=gate_n}
T {The final stages are skewed to make each output device turn off before the other turns on.} 160 140 0 0 0.18 0.18 {}
T {gate_p has a strong pull-up and a weak pull-down, and gate_n the reverse.} 160 165 0 0 0.18 0.18 {}
T {OUTPUT DEVICES} 1480 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -460 0 0 {name=M13 l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3.7 mA at slow_cold to charge the 1.5 pF diode node} 1640 -465 0 0 0.18 0.18 {}
N 1520 -640 1520 -490 {lab=vddh}
N 1520 -460 1530 -460 {lab=vddh}
N 1530 -640 1530 -460 {lab=vddh}
N 1520 -430 1520 -260 {lab=pad}
N 1520 -260 1520 -90 {lab=pad}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -60 0 0 {name=M14 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4.2 mA at slow_cold against the 2 mA needed for the re-arm} 1640 -65 0 0 0.18 0.18 {}
N 1520 -30 1520 100 {lab=vss}
N 1520 -60 1530 -60 {lab=vss}
N 1530 -60 1530 100 {lab=vss}
N 1520 -260 2020 -260 {lab=pad}
N 2020 -260 2450 -260 {lab=pad}
T {KEEPER} 2060 -230 0 0 0.3 0.3 {}
N 1940 -140 1980 -140 {lab=nkeep}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -140 0 0 {name=M15 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one fifth of the 1.5u/2u bias diode, about 0.1 uA} 2140 -145 0 0 0.18 0.18 {}
N 2020 -260 2020 -170 {lab=pad}
N 2020 -110 2020 100 {lab=vss}
N 2020 -140 2030 -140 {lab=vss}
N 2030 -140 2030 100 {lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 160 -720 0 0 {name=p1 lab=quench}
T {QUENCH GATE DRIVE} 160 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -780 0 0 {name=M1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak keeper, so the trigger wins early} 420 -785 0 0 0.18 0.18 {}
N 320 -780 330 -780 {lab=vddh}
N 320 -900 320 -810 {lab=vddh}
N 330 -900 330 -780 {lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -660 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {light load on the level shifter} 420 -665 0 0 0.18 0.18 {}
N 320 -660 330 -660 {lab=vss}
N 320 -630 320 -300 {lab=vss}
N 330 -660 330 -300 {lab=vss}
N 320 -750 320 -720 {lab=gate_q1}
N 320 -720 320 -690 {lab=gate_q1}
N 260 -780 280 -780 {lab=quench}
N 260 -780 260 -720 {lab=quench}
N 260 -720 260 -660 {lab=quench}
N 260 -660 280 -660 {lab=quench}
N 160 -720 260 -720 {lab=quench}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -780 0 0 {name=M16 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {lifts gate_q1 during RST} 640 -785 0 0 0.18 0.18 {}
N 540 -780 550 -780 {lab=vddh}
N 540 -900 540 -810 {lab=vddh}
N 550 -900 550 -780 {lab=vddh}
C {lab_pin.sym} 500 -780 0 0 {name=l1 lab=reset_n}
N 540 -750 540 -720 {lab=gate_q1}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -660 0 0 {name=M17 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trigger, on once the pad passes about 1.2 V} 640 -665 0 0 0.18 0.18 {}
N 540 -660 550 -660 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -540 0 0 {name=M18 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off while reset_n is low} 640 -545 0 0 0.18 0.18 {}
N 540 -540 550 -540 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -420 0 0 {name=M19 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off until about 7 ns after RST} 640 -425 0 0 0.18 0.18 {}
N 540 -420 550 -420 {lab=vss}
N 540 -390 540 -300 {lab=vss}
N 550 -420 550 -300 {lab=vss}
N 540 -720 540 -690 {lab=gate_q1}
N 540 -630 540 -570 {lab=trigger_1}
C {lab_wire.sym} 540 -600 3 0 {name=l2 lab=trigger_1}
N 540 -510 540 -450 {lab=trigger_2}
C {lab_wire.sym} 540 -480 3 0 {name=l3 lab=trigger_2}
N 540 -660 550 -660 {lab=vss}
N 550 -660 550 -540 {lab=vss}
N 540 -540 550 -540 {lab=vss}
N 550 -540 550 -420 {lab=vss}
C {lab_pin.sym} 500 -660 0 0 {name=l4 lab=pad}
C {lab_pin.sym} 500 -540 0 0 {name=l5 lab=reset_n}
C {lab_pin.sym} 500 -420 0 0 {name=l6 lab=settled}
N 320 -720 540 -720 {lab=gate_q1}
N 540 -720 860 -720 {lab=gate_q1}
C {lab_wire.sym} 760 -720 0 0 {name=l7 lab=gate_q1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -780 0 0 {name=M3 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide, for the turn-on edge} 1020 -785 0 0 0.18 0.18 {}
N 920 -780 930 -780 {lab=vddh}
N 920 -900 920 -810 {lab=vddh}
N 930 -900 930 -780 {lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -660 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fast fall to start the quench turn-off} 1020 -665 0 0 0.18 0.18 {}
N 920 -660 930 -660 {lab=vss}
N 920 -630 920 -300 {lab=vss}
N 930 -660 930 -300 {lab=vss}
N 920 -750 920 -720 {lab=gate_q2}
N 920 -720 920 -690 {lab=gate_q2}
N 860 -780 880 -780 {lab=gate_q1}
N 860 -780 860 -720 {lab=gate_q1}
N 860 -720 860 -660 {lab=gate_q1}
N 860 -660 880 -660 {lab=gate_q1}
N 920 -720 1260 -720 {lab=gate_q2}
C {lab_wire.sym} 1160 -720 0 0 {name=l8 lab=gate_q2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -780 0 0 {name=M5 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {strong so that the quench device turns off first} 1420 -785 0 0 0.18 0.18 {}
N 1320 -780 1330 -780 {lab=vddh}
N 1320 -900 1320 -810 {lab=vddh}
N 1330 -900 1330 -780 {lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -660 0 0 {name=M6 l=0.45u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, for the turn-on edge} 1420 -665 0 0 0.18 0.18 {}
N 1320 -660 1330 -660 {lab=vss}
N 1320 -630 1320 -300 {lab=vss}
N 1330 -660 1330 -300 {lab=vss}
N 1320 -750 1320 -720 {lab=gate_p}
N 1320 -720 1320 -690 {lab=gate_p}
N 1260 -780 1280 -780 {lab=gate_q2}
N 1260 -780 1260 -720 {lab=gate_q2}
N 1260 -720 1260 -660 {lab=gate_q2}
N 1260 -660 1280 -660 {lab=gate_q2}
N 1320 -720 1680 -720 {lab=gate_p}
C {lab_wire.sym} 1560 -720 0 0 {name=l9 lab=gate_p}
C {ipin.sym} 160 -20 0 0 {name=p2 lab=reset_n}
T {RESET GATE DRIVE} 160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -80 0 0 {name=M7 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {light load on the level shifter} 420 -85 0 0 0.18 0.18 {}
N 320 -80 330 -80 {lab=vddh}
N 320 -200 320 -110 {lab=vddh}
N 330 -200 330 -80 {lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 40 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {low threshold, so the reset device lets go early in reset_n's slow rise} 420 35 0 0 0.18 0.18 {}
N 320 40 330 40 {lab=vss}
N 320 70 320 140 {lab=vss}
N 330 40 330 140 {lab=vss}
N 320 -50 320 -20 {lab=gate_r1}
N 320 -20 320 10 {lab=gate_r1}
N 260 -80 280 -80 {lab=reset_n}
N 260 -80 260 -20 {lab=reset_n}
N 260 -20 260 40 {lab=reset_n}
N 260 40 280 40 {lab=reset_n}
N 160 -20 260 -20 {lab=reset_n}
N 320 -20 460 -20 {lab=gate_r1}
C {lab_pin.sym} 460 -20 2 0 {name=l10 lab=gate_r1}
C {ipin.sym} 560 60 0 0 {name=p7 lab=reset}
N 560 60 620 60 {lab=reset}
N 620 60 620 -20 {lab=reset}
N 620 -20 660 -20 {lab=reset}
T {reset falls a stage before reset_n rises, so the reset device lets go early} 480 90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -80 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast rise to start the reset turn-off} 820 -85 0 0 0.18 0.18 {}
N 720 -80 730 -80 {lab=vddh}
N 720 -200 720 -110 {lab=vddh}
N 730 -200 730 -80 {lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 40 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives M11, M12} 820 35 0 0 0.18 0.18 {}
N 720 40 730 40 {lab=vss}
N 720 70 720 140 {lab=vss}
N 730 40 730 140 {lab=vss}
N 720 -50 720 -20 {lab=gate_r2}
N 720 -20 720 10 {lab=gate_r2}
N 660 -80 680 -80 {lab=reset}
N 660 -80 660 -20 {lab=reset}
N 660 -20 660 40 {lab=reset}
N 660 40 680 40 {lab=reset}
N 720 -20 1060 -20 {lab=gate_r2}
C {lab_wire.sym} 960 -20 0 0 {name=l11 lab=gate_r2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -80 0 0 {name=M11 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset device on 0.6 ns after RST at slow_cold} 1220 -85 0 0 0.18 0.18 {}
N 1120 -80 1130 -80 {lab=vddh}
N 1120 -200 1120 -110 {lab=vddh}
N 1130 -200 1130 -80 {lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 40 0 0 {name=M12 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {strong so that the reset device turns off first} 1220 35 0 0 0.18 0.18 {}
N 1120 40 1130 40 {lab=vss}
N 1120 70 1120 140 {lab=vss}
N 1130 40 1130 140 {lab=vss}
N 1120 -50 1120 -20 {lab=gate_n}
N 1120 -20 1120 10 {lab=gate_n}
N 1060 -80 1080 -80 {lab=gate_r2}
N 1060 -80 1060 -20 {lab=gate_r2}
N 1060 -20 1060 40 {lab=gate_r2}
N 1060 40 1080 40 {lab=gate_r2}
N 1120 -20 1420 -20 {lab=gate_n}
N 1420 -20 1680 -20 {lab=gate_n}
C {ipin.sym} 1300 40 0 0 {name=p8 lab=release}
N 1300 40 1380 40 {lab=release}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 40 0 0 {name=M22 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {release device, core-driven, lets the reset device go before gate_r2 rises} 1440 95 0 0 0.18 0.18 {}
N 1420 -20 1420 10 {lab=gate_n}
N 1420 70 1420 140 {lab=vss}
N 1420 40 1430 40 {lab=vss}
N 1430 40 1430 140 {lab=vss}
C {lab_wire.sym} 1560 -20 0 0 {name=l12 lab=gate_n}
T {TRIGGER ENABLE} 160 200 0 0 0.3 0.3 {}
C {lab_pin.sym} 160 440 0 0 {name=l13 lab=gate_r1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 380 0 0 {name=M20 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak and long, so settled rises 8 to 10 ns after RST} 420 375 0 0 0.18 0.18 {}
N 320 380 330 380 {lab=vddh}
N 320 260 320 350 {lab=vddh}
N 330 260 330 380 {lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drops settled as RST starts} 420 495 0 0 0.18 0.18 {}
N 320 500 330 500 {lab=vss}
N 320 530 320 620 {lab=vss}
N 330 500 330 620 {lab=vss}
N 320 410 320 440 {lab=settled}
N 320 440 320 470 {lab=settled}
N 260 380 280 380 {lab=gate_r1}
N 260 380 260 440 {lab=gate_r1}
N 260 440 260 500 {lab=gate_r1}
N 260 500 280 500 {lab=gate_r1}
N 160 440 260 440 {lab=gate_r1}
N 320 440 560 440 {lab=settled}
C {lab_wire.sym} 440 440 0 0 {name=l14 lab=settled}
C {sg13g2_pr/cap_cmim.sym} 560 500 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {about 24 fF} 590 495 0 0 0.18 0.18 {}
N 560 440 560 470 {lab=settled}
N 560 530 560 620 {lab=vss}
T {OUTPUT DEVICES} 1680 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -720 0 0 {name=M13 l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 10 mA at tt, lifts the 1.5 pF diode node in 0.5 ns} 1820 -725 0 0 0.18 0.18 {}
N 1720 -720 1730 -720 {lab=vddh}
N 1720 -900 1720 -750 {lab=vddh}
N 1730 -900 1730 -720 {lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -20 0 0 {name=M14 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4.2 mA at slow_cold against the 2 mA needed for the re-arm} 1820 -25 0 0 0.18 0.18 {}
N 1720 -20 1730 -20 {lab=vss}
N 1720 10 1720 140 {lab=vss}
N 1730 -20 1730 140 {lab=vss}
N 1720 -690 1720 -400 {lab=pad}
N 1720 -400 1720 -50 {lab=pad}
N 1720 -400 2200 -400 {lab=pad}
N 2200 -400 2650 -400 {lab=pad}
C {iopin.sym} 2650 -400 0 0 {name=p3 lab=pad}
T {KEEPER} 2240 -370 0 0 0.3 0.3 {}
C {ipin.sym} 2140 -280 0 0 {name=p4 lab=nkeep}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -280 0 0 {name=M15 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one fifth of the 1.5u/2u bias diode, about 0.1 uA} 2320 -285 0 0 0.18 0.18 {}
N 2220 -280 2230 -280 {lab=vss}
N 2220 -250 2220 140 {lab=vss}
N 2230 -280 2230 140 {lab=vss}
N 2140 -280 2180 -280 {lab=nkeep}
N 2220 -400 2220 -310 {lab=pad}
T {The final stages are skewed to make each output device turn off before the other turns on.} 160 680 0 0 0.18 0.18 {}
T {gate_p has a strong pull-up and a weak pull-down, and gate_n the reverse. The trigger pulls gate_q1} 160 705 0 0 0.18 0.18 {}
T {low as the pad rises, so the quench starts without the comparator, and q holds it through the shifter.} 160 730 0 0 0.18 0.18 {}
C {iopin.sym} 20 -900 0 1 {name=p5 lab=vddh}
C {iopin.sym} 20 620 0 1 {name=p6 lab=vss}
N 20 -900 320 -900 {lab=vddh}
N 320 -900 330 -900 {lab=vddh}
N 330 -900 540 -900 {lab=vddh}
N 540 -900 550 -900 {lab=vddh}
N 550 -900 920 -900 {lab=vddh}
N 920 -900 930 -900 {lab=vddh}
N 930 -900 1320 -900 {lab=vddh}
N 1320 -900 1330 -900 {lab=vddh}
N 1330 -900 1720 -900 {lab=vddh}
N 1720 -900 1730 -900 {lab=vddh}
C {lab_pin.sym} 160 -300 0 0 {name=l15 lab=vss}
N 160 -300 320 -300 {lab=vss}
N 320 -300 330 -300 {lab=vss}
N 330 -300 540 -300 {lab=vss}
N 540 -300 550 -300 {lab=vss}
N 550 -300 920 -300 {lab=vss}
N 920 -300 930 -300 {lab=vss}
N 930 -300 1320 -300 {lab=vss}
N 1320 -300 1330 -300 {lab=vss}
C {lab_pin.sym} 160 -200 0 0 {name=l16 lab=vddh}
N 160 -200 320 -200 {lab=vddh}
N 320 -200 330 -200 {lab=vddh}
N 330 -200 720 -200 {lab=vddh}
N 720 -200 730 -200 {lab=vddh}
N 730 -200 1120 -200 {lab=vddh}
N 1120 -200 1130 -200 {lab=vddh}
C {lab_pin.sym} 160 140 0 0 {name=l17 lab=vss}
N 160 140 320 140 {lab=vss}
N 320 140 330 140 {lab=vss}
N 330 140 720 140 {lab=vss}
N 720 140 730 140 {lab=vss}
N 730 140 1120 140 {lab=vss}
N 1120 140 1130 140 {lab=vss}
N 1130 140 1420 140 {lab=vss}
N 1420 140 1430 140 {lab=vss}
N 1430 140 1720 140 {lab=vss}
N 1720 140 1730 140 {lab=vss}
N 1730 140 2220 140 {lab=vss}
N 2220 140 2230 140 {lab=vss}
C {lab_pin.sym} 160 260 0 0 {name=l18 lab=vddh}
N 160 260 320 260 {lab=vddh}
N 320 260 330 260 {lab=vddh}
N 20 620 320 620 {lab=vss}
N 320 620 330 620 {lab=vss}
N 330 620 560 620 {lab=vss}

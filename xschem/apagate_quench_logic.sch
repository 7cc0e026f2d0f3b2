v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 800 480 0 0 {name=p1 lab=raw}
C {ipin.sym} 0 -140 0 0 {name=p2 lab=gate}
C {ipin.sym} 0 760 0 0 {name=p3 lab=rst}
C {opin.sym} 3300 -140 0 0 {name=p4 lab=q}
C {opin.sym} 2200 480 0 0 {name=p5 lab=stop}
C {opin.sym} 640 820 0 0 {name=p6 lab=rst_n}
C {opin.sym} 2800 480 0 0 {name=p9 lab=release}
C {iopin.sym} 0 -400 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 880 0 1 {name=p8 lab=vss}
N 0 -400 620 -400 {lab=vdd}
N 620 -400 630 -400 {lab=vdd}
N 630 -400 1320 -400 {lab=vdd}
N 1320 -400 1330 -400 {lab=vdd}
N 1330 -400 1620 -400 {lab=vdd}
N 1620 -400 1630 -400 {lab=vdd}
N 1630 -400 2000 -400 {lab=vdd}
N 2000 -400 2010 -400 {lab=vdd}
N 2010 -400 2660 -400 {lab=vdd}
N 2660 -400 2670 -400 {lab=vdd}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=vss}
N 0 0 620 0 {lab=vss}
N 620 0 630 0 {lab=vss}
N 630 0 1020 0 {lab=vss}
N 1020 0 1320 0 {lab=vss}
N 1320 0 1330 0 {lab=vss}
N 1330 0 1620 0 {lab=vss}
N 1620 0 1630 0 {lab=vss}
N 1630 0 2000 0 {lab=vss}
N 2000 0 2010 0 {lab=vss}
N 2010 0 2300 0 {lab=vss}
N 2300 0 2310 0 {lab=vss}
N 2310 0 2660 0 {lab=vss}
N 2660 0 2670 0 {lab=vss}
N 2670 0 3060 0 {lab=vss}
N 3060 0 3070 0 {lab=vss}
T {GATE FALL DELAY} 560 -470 0 0 0.3 0.3 {}
N 0 -140 560 -140 {lab=gate}
N 560 -200 580 -200 {lab=gate}
N 560 -200 560 -140 {lab=gate}
N 560 -140 560 -80 {lab=gate}
N 560 -80 580 -80 {lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M21 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, with C1 holds a falling gate 4 to 9 ns, over 1 ns past the STOP of a photon under RST} 40 -205 0 0 0.18 0.18 {}
N 620 -400 620 -230 {lab=vdd}
N 620 -200 630 -200 {lab=vdd}
N 630 -400 630 -200 {lab=vdd}
N 620 -170 620 -140 {lab=late_n}
N 620 -140 620 -110 {lab=late_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast reset, so a rising gate passes in 0.2 ns} 340 -85 0 0 0.18 0.18 {}
N 620 -50 620 0 {lab=vss}
N 620 -80 630 -80 {lab=vss}
N 630 -80 630 0 {lab=vss}
N 620 -140 1020 -140 {lab=late_n}
C {lab_wire.sym} 800 -140 0 0 {name=l2 lab=late_n}
N 1020 -140 1020 -110 {lab=late_n}
C {sg13g2_pr/cap_cmim.sym} 1020 -80 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {about 24 fF} 1120 -85 0 0 0.18 0.18 {}
N 1020 -50 1020 0 {lab=vss}
N 1020 -140 1260 -140 {lab=late_n}
N 1260 -200 1280 -200 {lab=late_n}
N 1260 -200 1260 -140 {lab=late_n}
N 1260 -140 1260 -80 {lab=late_n}
N 1260 -80 1280 -80 {lab=late_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1420 -205 0 0 0.18 0.18 {}
N 1320 -400 1320 -230 {lab=vdd}
N 1320 -200 1330 -200 {lab=vdd}
N 1330 -400 1330 -200 {lab=vdd}
N 1320 -170 1320 -140 {lab=late}
N 1320 -140 1320 -110 {lab=late}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -80 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1420 -85 0 0 0.18 0.18 {}
N 1320 -50 1320 0 {lab=vss}
N 1320 -80 1330 -80 {lab=vss}
N 1330 -80 1330 0 {lab=vss}
N 1320 -140 1560 -140 {lab=late}
C {lab_wire.sym} 1460 -140 0 0 {name=l3 lab=late}
T {GATE INVERTER} 1540 -470 0 0 0.3 0.3 {}
N 1560 -200 1580 -200 {lab=late}
N 1560 -200 1560 -140 {lab=late}
N 1560 -140 1560 -80 {lab=late}
N 1560 -80 1580 -80 {lab=late}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, gate moves once per window} 1720 -205 0 0 0.18 0.18 {}
N 1620 -400 1620 -230 {lab=vdd}
N 1620 -200 1630 -200 {lab=vdd}
N 1630 -400 1630 -200 {lab=vdd}
N 1620 -170 1620 -140 {lab=gate_n}
N 1620 -140 1620 -110 {lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1720 -85 0 0 0.18 0.18 {}
N 1620 -50 1620 0 {lab=vss}
N 1620 -80 1630 -80 {lab=vss}
N 1630 -80 1630 0 {lab=vss}
N 1620 -140 1940 -140 {lab=gate_n}
C {lab_wire.sym} 1800 -140 0 0 {name=l4 lab=gate_n}
T {HOLD = RAW OR NOT GATE, INVERTED} 1940 -470 0 0 0.3 0.3 {}
C {lab_pin.sym} 1960 -300 0 0 {name=l5 lab=raw}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pair, twice the inverter width} 2100 -305 0 0 0.18 0.18 {}
N 2000 -400 2000 -330 {lab=vdd}
N 2000 -300 2010 -300 {lab=vdd}
N 2010 -400 2010 -300 {lab=vdd}
N 2000 -270 2000 -230 {lab=h1}
C {lab_wire.sym} 2000 -250 0 0 {name=l6 lab=h1}
N 1940 -200 1960 -200 {lab=gate_n}
N 1940 -200 1940 -140 {lab=gate_n}
N 1940 -140 1940 -80 {lab=gate_n}
N 1940 -80 1960 -80 {lab=gate_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pair} 2100 -205 0 0 0.18 0.18 {}
N 2000 -200 2010 -200 {lab=vdd}
N 2010 -300 2010 -200 {lab=vdd}
N 2000 -170 2000 -140 {lab=hold}
N 2000 -140 2000 -110 {lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -80 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2100 -85 0 0 0.18 0.18 {}
N 2000 -50 2000 0 {lab=vss}
N 2000 -80 2010 -80 {lab=vss}
N 2010 -80 2010 0 {lab=vss}
N 2000 -140 2300 -140 {lab=hold}
N 2300 -140 2300 -110 {lab=hold}
C {lab_pin.sym} 2260 -80 0 0 {name=l7 lab=raw}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -80 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2400 -85 0 0 0.18 0.18 {}
N 2300 -50 2300 0 {lab=vss}
N 2300 -80 2310 -80 {lab=vss}
N 2310 -80 2310 0 {lab=vss}
N 2300 -140 2600 -140 {lab=hold}
C {lab_wire.sym} 2460 -140 0 0 {name=l8 lab=hold}
T {Q, CLEARED BY RST} 2600 -470 0 0 0.3 0.3 {}
C {lab_pin.sym} 2620 -300 0 0 {name=l9 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pair} 2760 -305 0 0 0.18 0.18 {}
N 2660 -400 2660 -330 {lab=vdd}
N 2660 -300 2670 -300 {lab=vdd}
N 2670 -400 2670 -300 {lab=vdd}
N 2660 -270 2660 -230 {lab=q1}
C {lab_wire.sym} 2660 -250 0 0 {name=l10 lab=q1}
N 2600 -200 2620 -200 {lab=hold}
N 2600 -200 2600 -140 {lab=hold}
N 2600 -140 2600 -80 {lab=hold}
N 2600 -80 2620 -80 {lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pair} 2760 -205 0 0 0.18 0.18 {}
N 2660 -200 2670 -200 {lab=vdd}
N 2670 -300 2670 -200 {lab=vdd}
N 2660 -170 2660 -140 {lab=q}
N 2660 -140 2660 -110 {lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -80 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the quench level shifter} 2760 -85 0 0 0.18 0.18 {}
N 2660 -50 2660 0 {lab=vss}
N 2660 -80 2670 -80 {lab=vss}
N 2670 -80 2670 0 {lab=vss}
N 2660 -140 3060 -140 {lab=q}
N 3060 -140 3060 -110 {lab=q}
C {lab_pin.sym} 3020 -80 0 0 {name=l11 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -80 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears q at once when RST rises} 3160 -85 0 0 0.18 0.18 {}
N 3060 -50 3060 0 {lab=vss}
N 3060 -80 3070 -80 {lab=vss}
N 3070 -80 3070 0 {lab=vss}
N 3060 -140 3300 -140 {lab=q}
C {lab_pin.sym} 0 300 0 0 {name=l12 lab=vdd}
N 0 300 320 300 {lab=vdd}
N 320 300 330 300 {lab=vdd}
N 330 300 920 300 {lab=vdd}
N 920 300 930 300 {lab=vdd}
N 930 300 1180 300 {lab=vdd}
N 1180 300 1190 300 {lab=vdd}
N 1190 300 1440 300 {lab=vdd}
N 1440 300 1450 300 {lab=vdd}
N 1450 300 1820 300 {lab=vdd}
N 1820 300 1830 300 {lab=vdd}
T {RESET RELEASE} 2300 240 0 0 0.3 0.3 {}
N 1830 300 2420 300 {lab=vdd}
N 2420 300 2430 300 {lab=vdd}
N 1830 880 2420 880 {lab=vss}
N 2420 880 2430 880 {lab=vss}
C {lab_pin.sym} 2300 480 0 0 {name=l19 lab=rst}
N 2300 480 2360 480 {lab=rst}
N 2360 400 2380 400 {lab=rst}
N 2360 400 2360 480 {lab=rst}
N 2360 480 2360 560 {lab=rst}
N 2360 560 2380 560 {lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M25 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the 32 um release device of the driver} 2520 395 0 0 0.18 0.18 {}
N 2420 300 2420 370 {lab=vdd}
N 2420 400 2430 400 {lab=vdd}
N 2430 300 2430 400 {lab=vdd}
N 2420 430 2420 480 {lab=release}
N 2420 480 2420 530 {lab=release}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 560 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {needs only to fall before the reset device turns on} 2520 555 0 0 0.18 0.18 {}
N 2420 590 2420 880 {lab=vss}
N 2420 560 2430 560 {lab=vss}
N 2430 560 2430 880 {lab=vss}
N 2420 480 2800 480 {lab=release}
N 0 880 320 880 {lab=vss}
N 320 880 330 880 {lab=vss}
N 330 880 920 880 {lab=vss}
N 920 880 930 880 {lab=vss}
N 930 880 1820 880 {lab=vss}
N 1820 880 1830 880 {lab=vss}
T {PRECHARGE ENABLE} 260 240 0 0 0.3 0.3 {}
N 0 760 260 760 {lab=rst}
N 260 700 280 700 {lab=rst}
N 260 700 260 760 {lab=rst}
N 260 760 260 820 {lab=rst}
N 260 820 280 820 {lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the precharge and the reset level shifter} 420 695 0 0 0.18 0.18 {}
N 320 300 320 670 {lab=vdd}
N 320 700 330 700 {lab=vdd}
N 330 300 330 700 {lab=vdd}
N 320 730 320 760 {lab=rst_n}
N 320 760 320 790 {lab=rst_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 820 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns the precharge on fast} 420 815 0 0 0.18 0.18 {}
N 320 850 320 880 {lab=vss}
N 320 820 330 820 {lab=vss}
N 330 820 330 880 {lab=vss}
N 320 760 600 760 {lab=rst_n}
N 600 760 600 820 {lab=rst_n}
N 600 820 640 820 {lab=rst_n}
N 600 760 880 760 {lab=rst_n}
T {STOP = RAW AND LATE GATE AND NOT RST} 800 240 0 0 0.3 0.3 {}
N 800 480 860 480 {lab=raw}
N 860 400 880 400 {lab=raw}
N 860 400 860 480 {lab=raw}
N 860 480 860 560 {lab=raw}
N 860 560 880 560 {lab=raw}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1020 395 0 0 0.18 0.18 {}
N 920 300 920 370 {lab=vdd}
N 920 400 930 400 {lab=vdd}
N 930 300 930 400 {lab=vdd}
N 920 430 920 480 {lab=sn}
C {lab_pin.sym} 1140 400 0 0 {name=l13 lab=late}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1280 395 0 0 0.18 0.18 {}
N 1180 300 1180 370 {lab=vdd}
N 1180 400 1190 400 {lab=vdd}
N 1190 300 1190 400 {lab=vdd}
N 1180 430 1180 480 {lab=sn}
C {lab_pin.sym} 1400 400 0 0 {name=l14 lab=rst_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 400 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {STOP drops as soon as RST rises} 1540 395 0 0 0.18 0.18 {}
N 1440 300 1440 370 {lab=vdd}
N 1440 400 1450 400 {lab=vdd}
N 1450 300 1450 400 {lab=vdd}
N 1440 430 1440 480 {lab=sn}
N 920 480 1180 480 {lab=sn}
N 1180 480 1440 480 {lab=sn}
N 920 480 920 530 {lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 560 0 0 {name=M15 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three} 1020 555 0 0 0.18 0.18 {}
N 920 560 930 560 {lab=vss}
N 920 590 920 630 {lab=s1}
C {lab_wire.sym} 920 610 0 0 {name=l15 lab=s1}
C {lab_pin.sym} 880 660 0 0 {name=l16 lab=late}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=M16 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three} 1020 655 0 0 0.18 0.18 {}
N 920 660 930 660 {lab=vss}
N 930 560 930 660 {lab=vss}
N 920 690 920 730 {lab=s2}
C {lab_wire.sym} 920 710 0 0 {name=l17 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 760 0 0 {name=M20 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three} 1020 755 0 0 0.18 0.18 {}
N 920 790 920 880 {lab=vss}
N 920 760 930 760 {lab=vss}
N 930 660 930 760 {lab=vss}
N 930 760 930 880 {lab=vss}
N 1440 480 1760 480 {lab=sn}
C {lab_wire.sym} 1600 480 0 0 {name=l18 lab=sn}
N 1760 400 1780 400 {lab=sn}
N 1760 400 1760 480 {lab=sn}
N 1760 480 1760 560 {lab=sn}
N 1760 560 1780 560 {lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the route to the sequencer} 1920 395 0 0 0.18 0.18 {}
N 1820 300 1820 370 {lab=vdd}
N 1820 400 1830 400 {lab=vdd}
N 1830 300 1830 400 {lab=vdd}
N 1820 430 1820 480 {lab=stop}
N 1820 480 1820 530 {lab=stop}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the route to the sequencer} 1920 555 0 0 0.18 0.18 {}
N 1820 590 1820 880 {lab=vss}
N 1820 560 1830 560 {lab=vss}
N 1830 560 1830 880 {lab=vss}
N 1820 480 2200 480 {lab=stop}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -220 0 0 {name=p1 lab=in}
C {opin.sym} 1800 -200 0 0 {name=p2 lab=out}
C {opin.sym} 1800 -160 0 0 {name=p3 lab=out_n}
C {iopin.sym} 100 -420 0 1 {name=p4 lab=vdd}
C {iopin.sym} 100 -500 0 1 {name=p5 lab=vddh}
C {iopin.sym} 100 100 0 1 {name=p6 lab=vss}
N 100 -500 1090 -500 {lab=vddh}
N 1090 -500 1100 -500 {lab=vddh}
N 1100 -500 1500 -500 {lab=vddh}
N 1500 -500 1510 -500 {lab=vddh}
N 100 -420 320 -420 {lab=vdd}
N 320 -420 330 -420 {lab=vdd}
N 330 -420 720 -420 {lab=vdd}
N 720 -420 730 -420 {lab=vdd}
N 100 100 320 100 {lab=vss}
N 320 100 330 100 {lab=vss}
N 330 100 720 100 {lab=vss}
N 720 100 730 100 {lab=vss}
N 730 100 1100 100 {lab=vss}
N 1100 100 1110 100 {lab=vss}
N 1110 100 1220 100 {lab=vss}
N 1220 100 1230 100 {lab=vss}
N 1230 100 1320 100 {lab=vss}
N 1320 100 1330 100 {lab=vss}
N 1330 100 1380 100 {lab=vss}
N 1380 100 1390 100 {lab=vss}
N 1390 100 1500 100 {lab=vss}
N 1500 100 1510 100 {lab=vss}
T {INPUT BUFFER} 100 -560 0 0 0.3 0.3 {}
N 100 -220 260 -220 {lab=in}
N 260 -280 280 -280 {lab=in}
N 260 -280 260 -220 {lab=in}
N 260 -220 260 -160 {lab=in}
N 260 -160 280 -160 {lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -280 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives M3, M4} 420 -285 0 0 0.18 0.18 {}
N 320 -420 320 -310 {lab=vdd}
N 320 -280 330 -280 {lab=vdd}
N 330 -420 330 -280 {lab=vdd}
N 320 -250 320 -220 {lab=in_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives M3, M4} 420 -165 0 0 0.18 0.18 {}
N 320 -220 320 -190 {lab=in_n}
N 320 -130 320 100 {lab=vss}
N 320 -160 330 -160 {lab=vss}
N 330 -160 330 100 {lab=vss}
N 320 -220 660 -220 {lab=in_n}
C {lab_wire.sym} 500 -220 0 0 {name=l1 lab=in_n}
N 660 -280 680 -280 {lab=in_n}
N 660 -280 660 -220 {lab=in_n}
N 660 -220 660 -160 {lab=in_n}
N 660 -160 680 -160 {lab=in_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -280 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives a 20u pull-down} 820 -285 0 0 0.18 0.18 {}
N 720 -420 720 -310 {lab=vdd}
N 720 -280 730 -280 {lab=vdd}
N 730 -420 730 -280 {lab=vdd}
N 720 -250 720 -220 {lab=in_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a 20u pull-down} 820 -165 0 0 0.18 0.18 {}
N 720 -220 720 -190 {lab=in_d}
N 720 -130 720 100 {lab=vss}
N 720 -160 730 -160 {lab=vss}
N 730 -160 730 100 {lab=vss}
N 720 -220 1000 -220 {lab=in_d}
C {lab_wire.sym} 900 -220 0 0 {name=l2 lab=in_d}
T {in_d trails in_n by one inverter, so out_n falls later than out. The quench driver relies on this for break-before-make.} 100 560 0 0 0.18 0.18 {}
T {PULL-DOWNS} 1200 -190 0 0 0.3 0.3 {}
N 1000 -220 1000 -60 {lab=in_d}
N 1000 -60 1060 -60 {lab=in_d}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -60 0 0 {name=M5 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {12 times the latch PMOS at slow_cold (35 uA/um with a 1.08 V gate)} 1130 0 0 0 0.18 0.18 {}
N 1100 -30 1100 100 {lab=vss}
N 1100 -60 1110 -60 {lab=vss}
N 1110 -60 1110 100 {lab=vss}
N 1440 -60 1460 -60 {lab=in_slow}
C {lab_pin.sym} 1440 -60 0 0 {name=l3 lab=in_slow}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -60 0 0 {name=M6 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {12 times the latch PMOS at slow_cold (35 uA/um with a 1.08 V gate)} 1600 -65 0 0 0.18 0.18 {}
N 1500 -30 1500 100 {lab=vss}
N 1500 -60 1510 -60 {lab=vss}
N 1510 -60 1510 100 {lab=vss}
T {LATCH} 1100 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -380 0 1 {name=M7 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {55 uA at slow_cold, weak enough
for the pull-down to win} 1000 -395 0 1 0.18 0.18 {}
N 1100 -500 1100 -410 {lab=vddh}
N 1090 -380 1100 -380 {lab=vddh}
N 1090 -500 1090 -380 {lab=vddh}
N 1100 -350 1100 -270 {lab=out_n}
N 1100 -270 1100 -140 {lab=out_n}
N 1100 -140 1100 -90 {lab=out_n}
N 1140 -380 1180 -380 {lab=out}
N 1180 -380 1180 -300 {lab=out}
N 1180 -300 1500 -300 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -380 0 0 {name=M8 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {55 uA at slow_cold, weak enough
for the pull-down to win} 1600 -395 0 0 0.18 0.18 {}
N 1500 -500 1500 -410 {lab=vddh}
N 1500 -380 1510 -380 {lab=vddh}
N 1510 -500 1510 -380 {lab=vddh}
N 1500 -350 1500 -300 {lab=out}
N 1500 -300 1500 -200 {lab=out}
N 1500 -200 1500 -110 {lab=out}
N 1500 -110 1500 -90 {lab=out}
N 1460 -380 1420 -380 {lab=out_n}
N 1420 -380 1420 -270 {lab=out_n}
N 1420 -270 1100 -270 {lab=out_n}
C {lab_wire.sym} 1250 -270 0 0 {name=l4 lab=out_n}
N 1500 -200 1800 -200 {lab=out}
T {HOLD} 1200 -190 0 0 0.3 0.3 {}
N 1100 -140 1220 -140 {lab=out_n}
N 1220 -140 1320 -140 {lab=out_n}
N 1220 -140 1220 -90 {lab=out_n}
C {lab_pin.sym} 1160 -60 0 0 {name=l5 lab=out}
N 1160 -60 1180 -60 {lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -60 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 -30 1220 100 {lab=vss}
N 1220 -60 1230 -60 {lab=vss}
N 1230 -60 1230 100 {lab=vss}
N 1320 -140 1320 -90 {lab=out_n}
C {lab_pin.sym} 1260 -60 0 0 {name=l6 lab=nopower}
N 1260 -60 1280 -60 {lab=nopower}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -60 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 -30 1320 100 {lab=vss}
N 1320 -60 1330 -60 {lab=vss}
N 1330 -60 1330 100 {lab=vss}
N 1380 -110 1500 -110 {lab=out}
N 1380 -110 1380 -90 {lab=out}
C {lab_pin.sym} 1340 -60 0 0 {name=l7 lab=out_n}
N 1340 -60 1360 -60 {lab=out_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -60 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 -30 1380 100 {lab=vss}
N 1380 -60 1390 -60 {lab=vss}
N 1390 -60 1390 100 {lab=vss}
T {M10 and M11 hold the low side while its pull-down turns off. M11 is the wider, so a slow vddh ramp tips the latch to out high.} 100 585 0 0 0.18 0.18 {}
T {While vdd is absent, nopower follows vddh and M9 sets out high and out_n low, whatever the vddh ramp and the mismatch.} 100 610 0 0 0.18 0.18 {}
T {NO SUPPLY} 1900 -560 0 0 0.3 0.3 {}
C {lab_pin.sym} 2080 -500 0 0 {name=l8 lab=vddh}
N 2080 -500 2080 -410 {lab=vddh}
C {lab_pin.sym} 2000 -380 0 0 {name=l9 lab=vss}
N 2000 -380 2040 -380 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -380 0 0 {name=M12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {always on and weak, about 3 uA while vdd is up} 2180 -385 0 0 0.18 0.18 {}
N 2080 -380 2090 -380 {lab=vddh}
C {lab_pin.sym} 2090 -380 2 0 {name=l10 lab=vddh}
N 2080 -350 2080 -300 {lab=nopower}
N 2080 -300 2080 -250 {lab=nopower}
N 2080 -300 2200 -300 {lab=nopower}
C {lab_pin.sym} 2200 -300 2 0 {name=l11 lab=nopower}
C {lab_pin.sym} 2040 -220 0 0 {name=l12 lab=vdd}
N 2040 -220 2060 -220 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 -220 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls nopower down once vdd is up} 2180 -225 0 0 0.18 0.18 {}
N 2080 -190 2080 100 {lab=vss}
N 2080 -220 2090 -220 {lab=vss}
N 2090 -220 2090 100 {lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l13 lab=vss}
N 2090 100 2080 100 {lab=vss}
T {SLOW DRIVE OF M6} 100 230 0 0 0.3 0.3 {}
C {lab_pin.sym} 160 380 0 0 {name=l14 lab=in}
N 160 380 260 380 {lab=in}
N 260 320 280 320 {lab=in}
N 260 320 260 380 {lab=in}
N 260 380 260 440 {lab=in}
N 260 440 280 440 {lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast rise, so M6 pulls out down as fast as before} 420 315 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 260 0 0 {name=l15 lab=vdd}
N 320 260 320 290 {lab=vdd}
N 320 320 340 320 {lab=vdd}
C {lab_pin.sym} 340 320 2 0 {name=l16 lab=vdd}
N 320 350 320 380 {lab=in_slow}
N 320 380 320 410 {lab=in_slow}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=M15 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow fall, so M6 lets go of out only as M8 takes over} 420 435 0 0 0.18 0.18 {}
N 320 470 320 500 {lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l17 lab=vss}
N 320 440 340 440 {lab=vss}
C {lab_pin.sym} 340 440 2 0 {name=l18 lab=vss}
N 320 380 560 380 {lab=in_slow}
C {lab_pin.sym} 560 380 2 0 {name=l19 lab=in_slow}

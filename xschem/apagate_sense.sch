v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 0 0 1 {name=p1 lab=pad}
C {opin.sym} 900 -220 0 0 {name=p2 lab=s}
C {ipin.sym} 100 -300 0 0 {name=p3 lab=rst_n}
C {ipin.sym} 100 -130 0 0 {name=p4 lab=vcas}
C {ipin.sym} 500 -390 0 0 {name=p5 lab=pbias}
C {iopin.sym} 100 -440 0 1 {name=p6 lab=vdd}
C {iopin.sym} 100 120 0 1 {name=p7 lab=vss}
N 100 -440 220 -440 {lab=vdd}
N 220 -440 230 -440 {lab=vdd}
N 230 -440 410 -440 {lab=vdd}
N 410 -440 420 -440 {lab=vdd}
N 420 -440 580 -440 {lab=vdd}
N 580 -440 590 -440 {lab=vdd}
N 100 120 500 120 {lab=vss}
N 500 120 510 120 {lab=vss}
T {SENSE INPUT} 620 -190 0 0 0.3 0.3 {}
N 100 0 460 0 {lab=pad}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MIN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate sees vddh; wide so s falls once D passes about 1 V} 620 -5 0 0 0.18 0.18 {}
N 500 30 500 120 {lab=vss}
N 500 0 510 0 {lab=vss}
N 510 0 510 120 {lab=vss}
N 500 -100 500 -30 {lab=x}
C {lab_wire.sym} 500 -60 0 0 {name=l1 lab=x}
N 100 -130 460 -130 {lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -130 0 0 {name=MCAS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeps the D step off s} 620 -135 0 0 0.18 0.18 {}
N 500 -130 510 -130 {lab=vss}
N 510 -130 510 0 {lab=vss}
N 500 -220 500 -160 {lab=s}
T {LOAD AND PRECHARGE} 100 -520 0 0 0.3 0.3 {}
N 500 -390 500 -300 {lab=pbias}
N 460 -300 500 -300 {lab=pbias}
N 500 -300 540 -300 {lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 1 {name=MLOAD1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -440 420 -330 {lab=vdd}
N 410 -300 420 -300 {lab=vdd}
N 410 -440 410 -300 {lab=vdd}
N 420 -270 420 -220 {lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MLOAD2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two halves of 2 uA, interleaved in the layout} 680 -305 0 0 0.18 0.18 {}
N 580 -440 580 -330 {lab=vdd}
N 580 -300 590 -300 {lab=vdd}
N 590 -440 590 -300 {lab=vdd}
N 580 -270 580 -220 {lab=s}
N 100 -300 180 -300 {lab=rst_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores s within RST, not in 10 ns at 2 uA} 120 -200 0 0 0.18 0.18 {}
N 220 -440 220 -330 {lab=vdd}
N 220 -300 230 -300 {lab=vdd}
N 230 -440 230 -300 {lab=vdd}
N 220 -270 220 -220 {lab=s}
N 220 -220 420 -220 {lab=s}
N 420 -220 500 -220 {lab=s}
N 500 -220 580 -220 {lab=s}
N 580 -220 900 -220 {lab=s}

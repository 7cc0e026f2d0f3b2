.subckt apagate_bench_buffer in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

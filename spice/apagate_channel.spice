.subckt apagate_channel pad stop rst gate vth nbias pbias vcas nkeep vdd vddh vss
xsense pad s rst_n vcas pbias vdd vss apagate_sense
xcomparator s vth raw nbias vdd vss apagate_comparator
xlogic raw gate rst q stop rst_n release vdd vss apagate_quench_logic
xshift_quench q quench quench_n vdd vddh vss apagate_level_shifter
xshift_reset rst_n reset_n reset vdd vddh vss apagate_level_shifter
xdriver quench reset_n reset release pad nkeep vddh vss apagate_quench_driver
.ends

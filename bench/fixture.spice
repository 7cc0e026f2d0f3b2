.include ../spice/apagate_pixel.spice
.include ../build/spice/apagate_bias.spice
.include ../build/spice/apagate_ladder.spice
.include apd.spice
.include logic_driver.spice

* The bench logic has a supply of its own, so the pixel's analog current is measured alone.
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vlogic logic 0 {vdd}
ibias vdd ibias 2u

xapd_a pad_a photon_a onset_a apd_a 0 apagate_bench_apd
xapd_b pad_b photon_b onset_b apd_b 0 apagate_bench_apd
* rst, gate and photon nodes come from the including deck
xpixel pad_a pad_b stop_a stop_b rst_a rst_b gate_a gate_b ibias vdd 0 vddh apagate_pixel

* STOP loads, the sequencer's input stage
xload_a stop_a seen_a logic 0 apagate_bench_buffer
xload_b stop_b seen_b logic 0 apagate_bench_buffer

.include fixture.spice
.include sequencer.spice
.include router.spice

* CLOCK AND RESET
* Rising clock edges fall on whole multiples of 10 ns. Reset is released at 35 ns, so the first
* period boundary, with its fixed RST, is the rising edge at 60 ns.
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xclock clock_source clk logic 0 apagate_bench_buffer
vreset reset_source 0 pwl(0 0 35n 0 35.1n {vdd})
xreset reset_source rst_n logic 0 apagate_bench_buffer

* SEQUENCER AND ROUTER
* strong, photon, direct_a and direct_b come from the including deck
xsequencer clk rst_n strong 0 logic logic logic stop_a stop_b rst_a rst_b gate_a gate_b logic 0 apagate_sequencer_bench
xrouter photon direct_a direct_b apd_a stop_a gate_a apd_b stop_b gate_b photon_a photon_b vdd 0 apagate_bench_router

.subckt apagate_sequencer_bench clk rst_n strong h3 h2 h1 h0 stop_a stop_b rst_a rst_b gate_a gate_b vdd vss

* INPUT BRIDGES
* One threshold at mid-supply leaves no unknown band, since an X on clk would clock the RTL
ain [%vd(clk vss) %vd(rst_n vss) %vd(strong vss) %vd(h3 vss) %vd(h2 vss) %vd(h1 vss) %vd(h0 vss)
+ %vd(stop_a vss) %vd(stop_b vss)]
+ [d_clk d_rst_n d_strong d_h3 d_h2 d_h1 d_h0 d_stop_a d_stop_b] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SEQUENCER RTL
* The output delay stands for the clock-to-output time of the standard-cell flops
aseq [d_clk d_rst_n d_strong d_h3 d_h2 d_h1 d_h0 d_stop_a d_stop_b]
+ [d_rst_a d_rst_b d_gate_a d_gate_b] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/apagate_sequencer.vvp"]
+ delay=300p

* OUTPUT BRIDGES
aout [d_rst_a d_rst_b d_gate_a d_gate_b]
+ [%vd(rst_a_bridge vss) %vd(rst_b_bridge vss) %vd(gate_a_bridge vss) %vd(gate_b_bridge vss)] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

* OUTPUT DRIVERS
xdrive_rst_a rst_a_bridge rst_a vdd vss apagate_bench_buffer
xdrive_rst_b rst_b_bridge rst_b vdd vss apagate_bench_buffer
xdrive_gate_a gate_a_bridge gate_a vdd vss apagate_bench_buffer
xdrive_gate_b gate_b_bridge gate_b vdd vss apagate_bench_buffer

.ends apagate_sequencer_bench

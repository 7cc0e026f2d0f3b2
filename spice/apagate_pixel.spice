.include apagate_channel.spice

.subckt apagate_pixel pad_a pad_b stop_a stop_b rst_a rst_b gate_a gate_b ibias vdd vss vddh
xbias ibias pbias vcas nkeep vdd vss apagate_bias
xladder vth vdd vss apagate_ladder
xa pad_a stop_a rst_a gate_a vth ibias pbias vcas nkeep vdd vddh vss apagate_channel
xb pad_b stop_b rst_b gate_b vth ibias pbias vcas nkeep vdd vddh vss apagate_channel

* ROUTE ESTIMATES
* STOP runs from the drawn channel to the sequencer outside it, so its wire stays an estimate.
cwire_stop_a stop_a vss 5f
cwire_stop_b stop_b vss 5f
.ends

.subckt apagate_bench_router photon direct_a direct_b apd_a stop_a gate_a apd_b stop_b gate_b photon_a photon_b vdd vss
* Bench photon router: a photon counts against the diode that is armed, A first when both are
* armed. Armed means the sequencer's gate high, the diode terminal within 150 mV of 0 V and STOP
* low, so in the strong range a photon counts against the gated channel. direct_a and direct_b
* place photons on one diode whatever its state (during RST, at gate switches).
barmed_a armed_a vss v = (v(gate_a, vss) > v(vdd, vss) / 2 && v(apd_a, vss) < 0.15 && v(stop_a, vss) < v(vdd, vss) / 2) ? 1 : 0
barmed_b armed_b vss v = (v(gate_b, vss) > v(vdd, vss) / 2 && v(apd_b, vss) < 0.15 && v(stop_b, vss) < v(vdd, vss) / 2) ? 1 : 0

* The route is decided on the state from before the photon. Without the 1 ns lag, A stops being
* armed within the photon pulse and the same photon is routed to B as well.
rready_a armed_a ready_a 1k
cready_a ready_a vss 1p
rready_b armed_b ready_b 1k
cready_b ready_b vss 1p

bphoton_a photon_a vss v = ((v(photon, vss) > 0.5 && v(ready_a, vss) > 0.5) || v(direct_a, vss) > 0.5) ? 1 : 0
bphoton_b photon_b vss v = ((v(photon, vss) > 0.5 && v(ready_a, vss) < 0.5 && v(ready_b, vss) > 0.5) || v(direct_b, vss) > 0.5) ? 1 : 0
.ends

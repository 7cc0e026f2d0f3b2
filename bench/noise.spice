apagate comparator input-referred noise at its falling trip point
.include logic_driver.spice

vdd vdd 0 {vdd}
ibias vdd nbias 2u
xbias nbias pbias vcas nkeep vdd 0 apagate_bias
xladder vth vdd 0 apagate_ladder

* s is driven by the source with no series resistance, so no bench noise enters the figure.
vs s 0 dc {vdd} ac 1
xcomparator s vth raw nbias vdd 0 apagate_comparator
xlogic raw vdd 0 q stop rst_n release vdd 0 apagate_quench_logic
xload stop seen vdd 0 apagate_bench_buffer
.nodeset v(raw)=0

.control
set num_threads=1
* ngspice refuses .noise under KLU, so this deck takes the sparse solver.
option sparse

* FALLING TRIP
* The sweep starts armed, 100 mV above vth, and follows that branch of the hysteresis down.
op
let sweep_top = v(vth) + 0.1
let sweep_bottom = v(vth) - 0.1
dc vs $&sweep_top $&sweep_bottom -0.1m
let half = v(vdd)[0] / 2
meas dc trip find v(s) when v(raw)=$&half rise=1
meas dc reference find v(vth) when v(raw)=$&half rise=1
let trip_offset_mv = (trip - reference) * 1000
print trip_offset_mv

* BIAS
* s sits 1 mV above the trip, where raw is still low and the gain stage is near its own threshold.
let bias = trip + 1m
alter vs dc = $&bias
op
let armed = v(raw) lt v(vdd) / 2
if armed = 0
  echo "error: raw is high at the bias point, so the comparator left its armed branch"
  quit 1
end
let linear = abs(v(xcomparator.o2) / v(vdd) - 0.5) lt 0.4
if linear = 0
  echo "error: the gain stage is not between 10% and 90% of vdd at the bias point"
  quit 1
end

* NOISE
noise v(xcomparator.o2) vs dec 10 1k 1g
let made = inoise_total gt 0
if made = 0
  echo "error: the comparator shows no noise"
  quit 1
end
let noise_mv_rms = inoise_total * 1000
print noise_mv_rms

setplot previous
let spot = 50
let spot_hz = frequency[spot]
if abs(spot_hz - 100e6) gt 1e3
  echo "error: the noise grid has no point at 100 MHz"
  quit 1
end
let density_nv_rthz = inoise_spectrum[spot] * 1e9
print density_nv_rthz
.endc
.end

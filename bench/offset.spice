apagate comparator threshold offset, trip of s minus vth on a slow falling ramp
.include logic_driver.spice

vdd vdd 0 {vdd}
ibias vdd nbias 2u
xbias nbias pbias vcas nkeep vdd 0 apagate_bias
xladder vth vdd 0 apagate_ladder

* s falls 0.3 V/us, so the comparator delay adds well under 1 mV.
vramp ramp 0 pwl(0 {vdd} 0.2u {vdd} 2.2u {vdd*0.4})
rsource ramp s 10k
xcomparator s vth raw nbias vdd 0 apagate_comparator
xlogic raw vdd 0 q stop rst_n release vdd 0 apagate_quench_logic
xload stop seen vdd 0 apagate_bench_buffer

.tran 1n 2.2u
.control
set num_threads=1
save v(vdd) v(s) v(vth) v(raw)
run
rusage time tranpoints
meas tran supply find v(vdd) at=0.1u
let half = supply / 2
meas tran trip find v(s) when v(raw)=$&half rise=1
meas tran reference find v(vth) when v(raw)=$&half rise=1
let offset_mv = (trip - reference) * 1000
print offset_mv
.endc
.end

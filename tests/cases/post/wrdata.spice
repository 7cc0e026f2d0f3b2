events.dat written by ngspice from pulse sources
Vonset onset 0 PULSE(0 1 10n 20p 20p 100n 1u)
Vstop stop 0 PULSE(0 1.2 12n 20p 20p 71n 1u)
Vrst rst 0 PULSE(0 1.2 82n 20p 20p 9.98n 1u)
Vapd apd 0 PWL(0 0 10n 0 11n 3.6 82.5n 3.6 85.5n 0)
Vraw raw 0 PULSE(0 1.2 11.9n 20p 20p 73.98n 1u)
Ronset onset 0 1k
Rstop stop 0 1k
Rrst rst 0 1k
Rapd apd 0 1k
Rraw raw 0 1k

* A second photon 0.51 ns after RST falls, for rearm.dat
Vonset_after onset_after 0 PWL(0 0 10n 0 10.02n 1 20n 1 20.02n 0 92.51n 0 92.53n 1)
Vstop_after stop_after 0 PWL(0 0 12n 0 12.02n 1.2 83n 1.2 83.02n 0 94.6n 0 94.62n 1.2)
Ronset_after onset_after 0 1k
Rstop_after stop_after 0 1k

.control
set num_threads=1
tran 50p 120n
let onset_a = v(onset)
let stop_a = v(stop)
let rst_a = v(rst)
let apd_a = v(apd)
let raw_a = v(raw)
set wr_singlescale
set wr_vecnames
wrdata events.dat time onset_a stop_a rst_a apd_a raw_a
let onset_a = v(onset_after)
let stop_a = v(stop_after)
wrdata rearm.dat time onset_a stop_a rst_a apd_a raw_a
quit
.endc
.end

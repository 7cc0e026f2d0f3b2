apagate stop delay, avalanche onset to STOP on both channels
.include fixture.spice

* CONTROLS
* RST arms both diodes at 20 ns, and the gates stay high.
vrst rst_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xrst_a rst_source rst_a logic 0 apagate_bench_buffer
xrst_b rst_source rst_b logic 0 apagate_bench_buffer
xgate_a logic gate_a logic 0 apagate_bench_buffer
xgate_b logic gate_b logic 0 apagate_bench_buffer

* PHOTONS
vphoton_a photon_a 0 pwl(0 0 50n 0 50.02n 1 50.22n 1 50.24n 0)
vphoton_b photon_b 0 pwl(0 0 80n 0 80.02n 1 80.22n 1 80.24n 0)

.tran 0.1n 110n
.control
set num_threads=1
* The tail is probed by its name in the extracted channel, so this deck needs the drawn channel.
save v(vdd) v(onset_a) v(onset_b) v(stop_a) v(stop_b) v(xpixel.vth) v(xpixel.xa.s) v(xpixel.xb.s) v(xpixel.xa.xcomparator_tail) v(xpixel.xb.xcomparator_tail)
run
meas tran supply find v(vdd) at=10n
let half = supply / 2
meas tran delay_a trig v(onset_a) val=0.5 rise=1 targ v(stop_a) val=$&half rise=1
meas tran delay_b trig v(onset_b) val=0.5 rise=1 targ v(stop_b) val=$&half rise=1
meas tran tail_a find v(xpixel.xa.xcomparator_tail) when v(xpixel.xa.s)=v(xpixel.vth) fall=1
meas tran tail_b find v(xpixel.xb.xcomparator_tail) when v(xpixel.xb.s)=v(xpixel.vth) fall=1
let delay_ns = delay_a * 1e9
print delay_ns
let delay_ns = delay_b * 1e9
print delay_ns
let tail_vds_mv = tail_a * 1000
print tail_vds_mv
let tail_vds_mv = tail_b * 1000
print tail_vds_mv
.endc
.end

apagate start-up, supplies ramped in both orders, then the sequencer leaves reset
.include ../spice/apagate_pixel.spice
.include apd.spice
.include logic_driver.spice
.include sequencer.spice

* SUPPLIES
* Pixel 1 ramps vdd first and pixel 2 ramps vddh first. The bench logic is up from the start.
* One sequencer drives both pixels, because one ngspice run holds one Icarus instance.
vlogic logic 0 {vdd}
vdd_first vdd1 0 pwl(0 0 20n 0 70n {vdd})
vddh_second vddh1 0 pwl(0 0 120n 0 170n {vddh})
vddh_first vddh2 0 pwl(0 0 20n 0 70n {vddh})
vdd_second vdd2 0 pwl(0 0 120n 0 170n {vdd})
ibias1 vdd1 ibias1 2u
ibias2 vdd2 ibias2 2u

* DIODES, NO LIGHT
vdark dark 0 0
xapd1_a pad1_a dark onset1_a apd1_a 0 apagate_bench_apd
xapd1_b pad1_b dark onset1_b apd1_b 0 apagate_bench_apd
xapd2_a pad2_a dark onset2_a apd2_a 0 apagate_bench_apd
xapd2_b pad2_b dark onset2_b apd2_b 0 apagate_bench_apd

* PIXELS
xpixel1 pad1_a pad1_b stop1_a stop1_b rst_a rst_b gate_a gate_b ibias1 vdd1 0 vddh1 apagate_pixel
xpixel2 pad2_a pad2_b stop2_a stop2_b rst_a rst_b gate_a gate_b ibias2 vdd2 0 vddh2 apagate_pixel
xload1_a stop1_a seen1_a logic 0 apagate_bench_buffer
xload1_b stop1_b seen1_b logic 0 apagate_bench_buffer
xload2_a stop2_a seen2_a logic 0 apagate_bench_buffer
xload2_b stop2_b seen2_b logic 0 apagate_bench_buffer

* SEQUENCER
* Reset is released at 300 ns, once both supplies of both pixels are up.
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xclock clock_source clk logic 0 apagate_bench_buffer
vreset reset_source 0 pwl(0 0 300n 0 300.1n {vdd})
xreset reset_source rst_n logic 0 apagate_bench_buffer
vstrong strong 0 0
xsequencer clk rst_n strong 0 logic logic logic stop1_a stop1_b rst_a rst_b gate_a gate_b logic 0 apagate_sequencer_bench

.tran 0.5n 500n
.control
set num_threads=1
save v(logic) v(stop1_a) v(stop1_b) v(stop2_a) v(stop2_b) v(apd1_a) v(apd1_b) v(apd2_a) v(apd2_b)
run
meas tran supply find v(logic) at=490n
let half = supply / 2

* Armed: each diode terminal within 150 mV of 0 V and each STOP low, at the end of the run
let magnitude1_a = abs(v(apd1_a))
let magnitude1_b = abs(v(apd1_b))
let magnitude2_a = abs(v(apd2_a))
let magnitude2_b = abs(v(apd2_b))
meas tran terminal1_a max magnitude1_a from=460n to=500n
meas tran terminal1_b max magnitude1_b from=460n to=500n
meas tran terminal2_a max magnitude2_a from=460n to=500n
meas tran terminal2_b max magnitude2_b from=460n to=500n
meas tran flag1_a max v(stop1_a) from=460n to=500n
meas tran flag1_b max v(stop1_b) from=460n to=500n
meas tran flag2_a max v(stop2_a) from=460n to=500n
meas tran flag2_b max v(stop2_b) from=460n to=500n
let terminal = max(max(terminal1_a, terminal1_b), max(terminal2_a, terminal2_b))
let flag = max(max(flag1_a, flag1_b), max(flag2_a, flag2_b))
let armed = (terminal lt 0.15) * (flag lt half)
print terminal flag armed
.endc
.end

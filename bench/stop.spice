apagate stop delay, avalanche onset to STOP on both channels, alone, at the other channel's quench and re-arm, and just after its own RST
.include fixture.spice

* CONTROLS
* RST arms both diodes at 20 ns and re-arms both after each pair of photons, and a channel that
* is re-armed alone gets its own RST. From 540 ns each channel gets a 10 ns RST every 40 ns.
* The gates stay high.
vrst_a rst_source_a 0 pwl(0 {vdd} 20n {vdd} 20.1n 0
+ 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0
+ 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0
+ 380n 0 380.1n {vdd} 390n {vdd} 390.1n 0 480n 0 480.1n {vdd} 490n {vdd} 490.1n 0
+ 560n 0 560.1n {vdd} 570n {vdd} 570.1n 0 600n 0 600.1n {vdd} 610n {vdd} 610.1n 0
+ 640n 0 640.1n {vdd} 650n {vdd} 650.1n 0 680n 0 680.1n {vdd} 690n {vdd} 690.1n 0)
vrst_b rst_source_b 0 pwl(0 {vdd} 20n {vdd} 20.1n 0
+ 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0
+ 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0
+ 400n 0 400.1n {vdd} 410n {vdd} 410.1n 0 460n 0 460.1n {vdd} 470n {vdd} 470.1n 0
+ 540n 0 540.1n {vdd} 550n {vdd} 550.1n 0 580n 0 580.1n {vdd} 590n {vdd} 590.1n 0
+ 620n 0 620.1n {vdd} 630n {vdd} 630.1n 0 660n 0 660.1n {vdd} 670n {vdd} 670.1n 0)
xrst_a rst_source_a rst_a logic 0 apagate_bench_buffer
xrst_b rst_source_b rst_b logic 0 apagate_bench_buffer
xgate_a logic gate_a logic 0 apagate_bench_buffer
xgate_b logic gate_b logic 0 apagate_bench_buffer

* PHOTONS
* Eleven on each channel. The first seven come at least 30 ns after their own RST falls, so the
* quench trigger is enabled and the bond wire has settled.
*   50 A and 80 B: alone, with the other channel armed and then quenched
*   140 A, 141 B: B 1 ns into A's avalanche
*   210 B, 211.5 A: A 1.5 ns into B's avalanche
*   299.45 B: 0.6 ns before A's RST reaches the channel at 300.08 ns
*   381 B: 0.9 ns into A's RST, while A's diode is pulled down
*   459.45 A and 541 A: the same two on A, at B's RST
* 280, 360, 440 and 520 fire the channel that is then reset.
* The last four on each channel start 0.21, 0.26, 0.36 and 0.46 ns after the source edge of a
* 10 ns RST on the same channel, from 550 ns on B and 570 ns on A. The bench buffer passes RST to
* the pixel pin 0.13 to 0.21 ns after that edge, so the avalanche starts 0.02 to 0.35 ns after RST
* falls at the pin, while the reset device is still letting go.
vphoton_a photon_a 0 pwl(0 0 50n 0 50.02n 1 50.22n 1 50.24n 0
+ 140n 0 140.02n 1 140.22n 1 140.24n 0 211.5n 0 211.52n 1 211.72n 1 211.74n 0
+ 280n 0 280.02n 1 280.22n 1 280.24n 0 360n 0 360.02n 1 360.22n 1 360.24n 0
+ 459.45n 0 459.47n 1 459.67n 1 459.69n 0 541n 0 541.02n 1 541.22n 1 541.24n 0
+ 570.21n 0 570.23n 1 570.43n 1 570.45n 0 610.26n 0 610.28n 1 610.48n 1 610.5n 0
+ 650.36n 0 650.38n 1 650.58n 1 650.6n 0 690.46n 0 690.48n 1 690.68n 1 690.7n 0)
vphoton_b photon_b 0 pwl(0 0 80n 0 80.02n 1 80.22n 1 80.24n 0
+ 141n 0 141.02n 1 141.22n 1 141.24n 0 210n 0 210.02n 1 210.22n 1 210.24n 0
+ 299.45n 0 299.47n 1 299.67n 1 299.69n 0 381n 0 381.02n 1 381.22n 1 381.24n 0
+ 440n 0 440.02n 1 440.22n 1 440.24n 0 520n 0 520.02n 1 520.22n 1 520.24n 0
+ 550.21n 0 550.23n 1 550.43n 1 550.45n 0 590.26n 0 590.28n 1 590.48n 1 590.5n 0
+ 630.36n 0 630.38n 1 630.58n 1 630.6n 0 670.46n 0 670.48n 1 670.68n 1 670.7n 0)

.tran 0.1n 700n
.control
set num_threads=1
* The tail is probed by its name in the extracted channel, so this deck needs the drawn channel.
save v(vdd) v(onset_a) v(onset_b) v(stop_a) v(stop_b) v(rst_a) v(rst_b) v(xpixel.vth) v(xpixel.xa.s) v(xpixel.xb.s) v(xpixel.xa.xcomparator_tail) v(xpixel.xb.xcomparator_tail)
run
rusage time tranpoints
meas tran supply find v(vdd) at=10n
let half = supply / 2
let photons = 11

* EDGE COUNTS
* Delays pair the k-th onset with the k-th STOP edge, so each channel must show exactly one onset
* and one STOP edge for each of its photons.
let last = length(v(stop_a)) - 1
let level = 0.5
foreach signal onset_a onset_b
  let rising = ((v($signal)[1,last] gt level) - (v($signal)[0,last - 1] gt level)) gt 0
  let edges = mean(rising) * length(rising)
  if abs(edges - photons) gt 0.5
    echo "error: $signal has $&edges rising edges, expected $&photons"
    quit 1
  end
end
let level = half
foreach signal stop_a stop_b
  let rising = ((v($signal)[1,last] gt level) - (v($signal)[0,last - 1] gt level)) gt 0
  let edges = mean(rising) * length(rising)
  if abs(edges - photons) gt 0.5
    echo "error: $signal has $&edges rising edges, expected $&photons"
    quit 1
  end
end

* DELAYS
foreach channel a b
  let k = 1
  while k le photons
    let delay = -1
    meas tran delay trig v(onset_$channel) val=0.5 rise=$&k targ v(stop_$channel) val=$&half rise=$&k
    if delay le 0 or delay gt 5e-9
      echo "error: photon $&k on channel $channel has no STOP within 5 ns of its onset"
      quit 1
    end
    let delay_ns = delay * 1e9
    print delay_ns
    let k = k + 1
  end
end

* PHOTONS JUST AFTER RST
* The last four photons on each channel follow that channel's own RST, and each must start its
* avalanche after RST falls at the pixel pin, where the diode is armed and the row applies.
foreach channel a b
  let k = photons - 3
  while k le photons
    meas tran released when v(rst_$channel)=$&half fall=$&k
    meas tran onset when v(onset_$channel)=0.5 rise=$&k
    let after_rst_onset_ns = (onset - released) * 1e9
    if after_rst_onset_ns le 0 or after_rst_onset_ns gt 0.5
      echo "error: photon $&k on channel $channel starts $&after_rst_onset_ns ns after RST falls, not within 0 to 0.5 ns"
      quit 1
    end
    print after_rst_onset_ns
    let k = k + 1
  end
end

* TAIL
meas tran tail_a find v(xpixel.xa.xcomparator_tail) when v(xpixel.xa.s)=v(xpixel.vth) fall=1
meas tran tail_b find v(xpixel.xb.xcomparator_tail) when v(xpixel.xb.s)=v(xpixel.vth) fall=1
let tail_vds_mv = tail_a * 1000
print tail_vds_mv
let tail_vds_mv = tail_b * 1000
print tail_vds_mv
.endc
.end

apagate quench driver, diode re-armed by RST and quenched by q, through both level shifters

* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* INPUTS
* The channel starts quenched. RST is high from 5 ns to 15 ns with q low, and q rises again at 25 ns.
vq_source q_source 0 pulse(0 {vdd} 5n 100p 100p 20n 100n)
xq_p q q_source vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xq_n q q_source 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vrst_source rst_source 0 pulse({vdd} 0 5n 100p 100p 10n 100n)
xrst_p rst rst_source vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xrst_n rst rst_source 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* The reset shifter takes rst_n, and the driver's release device release, from inverters sized as
* the quench logic's.
xrst_inv_p rst_n rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xrst_inv_n rst_n rst 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrelease_p release rst vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 m=1
xrelease_n release rst 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* LEVEL SHIFTERS AND DRIVER
xshift_q q quench quench_n vdd vddh 0 apagate_level_shifter
xshift_rst rst_n reset_n reset vdd vddh 0 apagate_level_shifter
xdriver quench reset_n reset release pad nkeep vddh 0 apagate_quench_driver

* KEEPER BIAS
ikeep vddh nkeep 0.5u
xkeep_bias nkeep nkeep 0 0 sg13_hv_nmos w=1.5u l=2u ng=1 m=1

* PAD, BOND WIRE AND DIODE
cpad pad 0 0.3p
lbond pad bond 1n
rbond bond apd 0.2
capd apd cathode 1.2p
vcathode cathode 0 3

.tran 5p 40n

.control
set num_threads=1
save v(vdd) v(vddh) v(q) v(rst) v(apd)
run
rusage time tranpoints

let half_vdd = v(vdd)[0] / 2
let armed_high = 0.15
let armed_low = -0.15
let quenched = v(vddh)[0] - 0.15

* RE-ARM
* Settled is the last exit from the 150 mV band before RST falls. Undershoot from the bond wire
* counts only when it leaves the band.
meas tran rst_rise when v(rst)=$&half_vdd rise=1
meas tran rearm_end find v(apd) at=14.9n
meas tran rearm_floor min v(apd) from=5n to=14.9n
meas tran rearm_from_above when v(apd)=$&armed_high fall=last from=5n to=14.9n
let rearm_settled = rearm_from_above
if rearm_floor < armed_low
  meas tran rearm_from_below when v(apd)=$&armed_low rise=last from=5n to=14.9n
  if rearm_from_below > rearm_settled
    let rearm_settled = rearm_from_below
  end
end

* QUENCH
meas tran q_rise when v(q)=$&half_vdd rise=1
meas tran quench_end find v(apd) at=39.9n
meas tran quench_settled when v(apd)=$&quenched rise=last from=25n to=39.9n

if abs(rearm_end) < armed_high
  let driver_rearm_ns = (rearm_settled - rst_rise) * 1e9
  print driver_rearm_ns
else
  echo "driver_rearm: the diode did not settle within 150 mV of 0 V before RST fell"
end
if quench_end > quenched
  let driver_quench_ns = (quench_settled - q_rise) * 1e9
  print driver_quench_ns
else
  echo "driver_quench: the diode did not reach vddh - 0.15 V"
end
.endc
.end

apagate level shifter delay on both edges, loaded by the quench driver, and the driver crowbar charge

* SUPPLIES
* The driver has its own vddh source so that its charge can be measured apart from the level shifters.
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddh_driver vddh_driver 0 {vddh}

* INPUTS
* q falls and rst rises at 5 ns (re-arm), then rst falls and q rises at 15 ns (photon during RST).
vq_source q_source 0 pulse(0 {vdd} 5n 100p 100p 10n 100n)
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
xdriver quench reset_n reset release pad nkeep vddh_driver 0 apagate_quench_driver

* KEEPER BIAS
ikeep vddh nkeep 0.5u
xkeep_bias nkeep nkeep 0 0 sg13_hv_nmos w=1.5u l=2u ng=1 m=1

* PAD, BOND WIRE AND DIODE
vpad pad pad_outside 0
cpad pad_outside 0 0.3p
lbond pad_outside bond 1n
rbond bond apd 0.2
capd apd cathode 1.2p
vcathode cathode 0 3

.tran 5p 25n

.control
set num_threads=1
save v(vdd) v(vddh) v(q) v(quench) i(vddh_driver) i(vpad)
run
rusage time tranpoints

let half_vdd = v(vdd)[0] / 2
let half_vddh = v(vddh)[0] / 2

* DELAYS
meas tran q_fall when v(q)=$&half_vdd fall=1
meas tran quench_fall when v(quench)=$&half_vddh fall=1
meas tran q_rise when v(q)=$&half_vdd rise=1
meas tran quench_rise when v(quench)=$&half_vddh rise=1
let ls_fall_ns = (quench_fall - q_fall) * 1e9
let ls_rise_ns = (quench_rise - q_rise) * 1e9

* CROWBAR
* Charge drawn by the driver from vddh that does not reach the pad network. It also holds the gate
* charge of the HV stages, so it bounds the crowbar charge from above. One figure for each event.
meas tran rearm_supply integ i(vddh_driver) from=4n to=14n
meas tran quench_supply integ i(vddh_driver) from=14n to=25n
meas tran quench_pad integ i(vpad) from=14n to=25n
let crowbar_rearm_pc = -rearm_supply * 1e12
let crowbar_quench_pc = (-quench_supply - quench_pad) * 1e12

print ls_rise_ns
print ls_fall_ns
echo "crowbar_pc = $&crowbar_rearm_pc"
echo "crowbar_pc = $&crowbar_quench_pc"
.endc
.end

* The spreading resistance and the latching current are the bench's own figures, not the
* specification's. Corners of bench/crossings.toml override them to sweep the diode.
.param spread_resistance = 1k
.param latch_current = 100u

.subckt apagate_bench_apd pad photon onset apd vss
vcathode cathode vss 3
capd apd cathode 1.2p
lbond apd bond 1n
rbond bond pad 0.2
cpad pad vss 0.3p

* AVALANCHE PATH
rspread cathode spread {spread_resistance}
vsense spread switched 0
savalanche switched apd latched vss avalanche
.model avalanche sw vt=0.5 vh=0.2 ron=1 roff=1e12

* LATCH
* Set by a photon while the excess bias can carry the latching current through the spreading
* resistance, held while the avalanche carries the latching current or more. A quenched diode
* at vddh = 3.0 V sits within millivolts of breakdown, and a photon there must not count.
blatch set vss v = ((v(photon) > 0.5 && v(cathode, apd) > {latch_current * spread_resistance}) || (v(latched) > 0.5 && i(vsense) > {latch_current})) ? 1 : 0
rlatch set latched 100
clatch latched vss 0.1p
eonset onset vss latched vss 1
.ends

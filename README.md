# apagate

apagate is a photon-counting pixel front end, delivered as hard IP, for a solar-blind UV line-scan chip on IHP SG13G2. One pixel holds two active-quench channels, A and B. Each channel is wire-bonded to the anode of an external SiC avalanche photodiode whose cathode sits 3 V above breakdown, so the on-chip diode node D is armed at 0 V. An avalanche pulls D up, the channel senses it, raises STOP in the 1.2 V core domain and drives D to the HV rail to hold the diode below breakdown. A SystemVerilog sequencer clocked at 100 MHz holds the channel off for a programmed number of cycles (7 cycles in normal use, 65 to 75 ns from STOP) and then re-arms it with an RST pulse that pulls D back to 0 V. In strong light the hold-off is masked and the two channels alternate under complementary 50% gating with a 200 ns period, each re-armed inside its own window.

```
 APD A -1 nH- pad_a -+- quench/reset driver (vddh) <- level shifter <- q = (raw | ~gate) & ~rst
                     |                             <- level shifter <- rst
                     +- HV cascode sense - s -> comparator -> raw -> stop = raw & gate & ~rst -> sequencer
 APD B -1 nH- pad_b -- (same channel) --------------------------------------> stop_b -> (RTL, 100 MHz)
 ibias -> bias mirror -> pbias, vcas, nkeep, tails      rppd ladder -> vth = 2/3 vdd
                                  sequencer -> rst_a, rst_b, gate_a, gate_b -> channels
```

## Results

Every figure below is from the schematics with estimated wire loads (no layout is drawn yet) and comes from the run named beside it. "sim BENCH CORNER" is `signoff sim signoff/apagate.toml BENCH --corner CORNER`, and "signoff run" is the whole `signoff run signoff/apagate.toml`. The model and the logic flow are not built yet, and their rows stand in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Avalanche to STOP (ns) | at most 3 | 1.50 | 1.79 | 1.46 |
| Hold-off, STOP to RST, weak range (ns) | 60 to 80 | 65.6 to 75.1 | 65.9 to 75.4 | 65.6 to 75.1 |
| RST to diode re-armed and STOP low (ns) | at most 10 | 1.72 | 1.98 | 1.62 |
| Dead time, strong range, worst photon (ns) | at most 20 | 15.8 | 16.1 | 15.6 |
| Missed and extra photons, weak, strong and weak again | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| Both channels armed after start-up, either supply order | armed | armed | armed | armed |
| Comparator tail Vds at the trip point (mV) | | 359 | 228 | 506 |

| Row | Limit | Result | Condition |
|---|---|---|---|
| Comparator threshold offset sigma (mV) | at most 12 | 7.73 | tt, 1.08 V, -20 C, 30 fixed-seed samples |
| Every mismatch sample detects and re-arms (worst figure of merit, 1 or more passes) | at least 1 | 2.96 | tt, 1.08 V, -20 C, 30 samples |
| Average analog current, weak range at 1 Mcps (uA) | at most 60 | 51.45 | tt, 20 us Poisson, 24 photons |
| Missed and extra photons, weak range at 1 Mcps | 0 and 0 | 0 and 0 | tt, same run |
| HV current, same run (uA, reported only) | | 2.37 | tt |
| Level shifter delay, rising and falling (ns) | | 0.88 and 0.24 | slow_cold, sim level_shifter |
| Driver alone, RST to diode within 150 mV (ns) | | 1.94 | slow_cold, sim driver |

The first table and the rows down to the HV current come from the last whole `signoff run`, made by `bash .ci/run` in a fresh clone. The level shifter and driver rows come from the same script (`make offrow`). The hold-off figures span every photon of a sweep over the clock phase, on both channels, including one photon during RST. The dead time covers photons during the half-cycle in-window RST. The detection ratios, the model's agreement with the transistors and the sequencer's own bench and flow are not built yet and stand in signoff/pending.

## Commands

The main job, the whole pixel in the weak range at 1 Mcps at the typical corner, printing its missed and extra photons and its currents:

    make pixel

The tests (netlists, sequencer and measurement code, ending in a line `N passed, N failed`):

    make test

The project needs `signoff`, the sign-off command of this workplace, installed on the machine. `make signoff` runs `signoff run signoff/apagate.toml`, which simulates every bench at every corner and judges each figure against the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every miss is listed in signoff/pending with its reason. `bash .ci/run` builds everything from source, runs the tests and the whole sign-off, and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic and symbol each |
| spice/ | the channel and the pixel, hand-written SPICE above the leaf cells |
| rtl/ | the sequencer |
| bench/ | ngspice decks, the bench diode and logic, and the Tcl measurements in bench/post/ |
| tests/ | photon cases and their generator, unit tests, the sequencer's RTL bench |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | the review table, design notes and the sequencer note |

Tools used: ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog, tclsh 8.6 and the IHP SG13G2 PDK under PDK_ROOT.

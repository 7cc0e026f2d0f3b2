# apagate

apagate is a photon-counting pixel front end, delivered as hard IP, for a solar-blind UV line-scan chip on IHP SG13G2. One pixel holds two active-quench channels, A and B. Each channel is wire-bonded to the anode of an external SiC avalanche photodiode whose cathode sits 3 V above breakdown, so the on-chip diode node D is armed at 0 V. An avalanche pulls D up, the channel senses it, raises STOP in the 1.2 V core domain and drives D to the HV rail to hold the diode below breakdown. A SystemVerilog sequencer clocked at 100 MHz holds the channel off for a programmed number of cycles (7 cycles in normal use, 65 to 75 ns from STOP) and then re-arms it with an RST pulse that pulls D back to 0 V. In strong light the hold-off is masked and the two channels alternate under complementary 50% gating with a 200 ns period, each re-armed inside its own window.

```
 APD A -1 nH- pad_a -+- quench/reset driver (vddh) <- level shifter <- q = (raw | ~gate) & ~rst
                     |                             <- level shifter <- rst
                     +- HV cascode sense - s -> comparator -> raw -> stop = raw & gate & ~rst -> sequencer
 APD B -1 nH- pad_b -- (same channel) --------------------------------------> stop_b -> (RTL, 100 MHz)
 ibias -> cascode mirror -> pbias, vcas, nkeep, tails      rppd ladder -> vth = 2/3 vdd
                                  sequencer -> rst_a, rst_b, gate_a, gate_b -> channels
```

## Results

The channel is drawn (doc/apagate_channel_layout.png), and every row of the pixel simulates it extracted, with capacitance only. The bias block, the ladder and the bench logic stay schematics with estimated wire loads. The real-number model of the pixel (doc/model.md) takes its timing from short decks of that netlist at each corner, and the sequencer RTL runs unchanged around it. Each figure names the run that made it: "signoff run" is the whole `signoff run signoff/apagate.toml`, "channel run" is `signoff run signoff/apagate_channel.toml`, "make quench" and "make offrow" are the targets that CI runs before the sign-off, "sim BENCH CORNER" is `signoff sim signoff/apagate.toml BENCH --corner CORNER`, "crossings" is `make crossings` (doc/corners.md), "powerup" is `make powerup` (doc/corners.md) and "detection" is `make detection` (doc/detection.md). The datasheet is doc/datasheet.md.

| Row | Limit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| Avalanche to STOP, worst of 22 photons (ns) | at most 3 | 2.33 | 2.70 | 2.02 | extracted channel |
| Hold-off, STOP to RST, weak range (ns) | 60 to 80 | 65.9 to 75.5 | 65.6 to 75.1 | 65.7 to 75.2 | extracted channel, sequencer co-simulated |
| RST to re-armed: D within 150 mV of 0 V and the comparator low, held 5 ns (ns) | at most 10 | 2.85 | 3.39 | 2.64 | extracted channel |
| Photon 0.5 ns after RST falls, onset to STOP (ns) | | 2.06 | 2.51 | 1.76 | extracted channel |
| Dead time, strong range, worst of 10 photons after the pre-arm (ns) | at most 20 | 14.70 | 15.34 | 14.42 | extracted channel, sequencer co-simulated |
| Missed and extra photons, weak, strong and weak again | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | extracted channel |
| Both channels armed and detecting after start-up, either supply order, and after vddh ramps with vdd at 0 | armed | armed | armed | armed | extracted channel |
| Peak vddh current while vddh ramps over 1 us with vdd at 0 (uA) | at most 1000 (bench bound) | 673 | 651 | 621 | extracted channel |
| vddh current after that ramp, vdd still at 0 (uA) | at most 20 (bench bound) | 0.017 | 0.012 | 0.021 | extracted channel |
| Quench: onset to D within 150 mV of vddh, through the trigger (ns) | at most 2.3 (project row) | 1.55 | 1.61 | 1.48 | extracted channel |
| Charge of one avalanche from the cathode (pC) | at most 3.2 (project row) | 2.49 | 2.67 | 2.39 | extracted channel |
| Comparator tail Vds at the trip point (mV) | | 363 | 221 | 509 | extracted channel |
| Smallest bias branch against its nominal current | 0.5 to 2 | 1.00 | 0.76 | 1.00 | schematic bias block |
| Model against transistors, error of the mean dead time, larger of the two ranges (%) | at most 5 | 1.93 | 0.06 | 2.06 | model and extracted channel, sequencer RTL |
| Mean dead time, strong range, transistors and model (ns) | | 13.06 and 13.32 | 14.19 and 14.18 | 12.54 and 12.80 | same runs |
| Mean dead time, weak range, transistors and model (ns) | | 75.33 and 75.32 | 75.93 and 75.94 | 75.05 and 75.05 | same runs |
| Detection, weak range at 1 Mcps Poisson (%) | at least 90 | 99.69 | 99.68 | 99.69 | model, 12,000 photons |
| Detection, strong range at 5 Mcps Poisson (%) | at least 90, stretch 95 | 94.82 | 94.49 | 94.95 | model, 12,000 photons |

| Row | Limit | Result | Condition and run |
|---|---|---|---|
| Comparator threshold offset sigma (mV) | at most 12 | 7.35 | comparator leaf schematic, tt, 1.08 V, -20 C, 30 fixed-seed samples, signoff run |
| Every mismatch sample detects and re-arms (worst figure of merit, 1 or more passes) | at least 1 | 2.07 | extracted channel, tt, 1.08 V, -20 C, 30 samples, signoff run |
| Average analog current, weak range at 1 Mcps (uA) | at most 60 | 55.05 | extracted channel, tt, 20 us Poisson, 24 photons, signoff run |
| Missed and extra photons, weak range at 1 Mcps | 0 and 0 | 0 and 0 | same run |
| HV current, same run (uA, reported only) | | 18.02 | same run |
| Quench trigger's trip voltage on the pad (V) | | 1.23, 1.26, 1.21 | tt, slow_cold, fast_hot, extracted channel, make quench |
| Level shifter delay, rising and falling (ns) | | 1.03 and 0.22 | slow_cold, leaf schematics, make offrow |
| Driver alone, RST to diode within 150 mV, and q to D within 150 mV of vddh (ns) | | 2.57 and 2.52 | slow_cold, leaf schematics, make offrow |
| Drawn channel: DRC errors, LVS | 0, match | 0, match | channel run |
| Drawn channel: avalanche to STOP, worst of 22 photons (ns) | at most 3 | 2.33, 2.70, 2.02 | tt, slow_cold, fast_hot, channel run |
| Drawn channel area (um2) | | 3404 (33.2 by 102.6 um) | channel run |
| Worst avalanche to STOP over the six crossings (ns) | at most 3 | 2.87 | ss, 1.08 V, 85 C, crossings |
| Driver quench with no avalanche, worst crossing (ns) | within the 5 ns that the strong range leaves | 3.06 | ss, 1.08 V, 85 C, driver leaf schematic, crossings |
| Range of the bench diode's spreading resistance over which the STOP row holds at every corner (kohm) | | 0.5 to about 1.5 (misses at 2 kohm at slow_cold, 3.27 ns) | crossings |
| Peak HV device voltage, any of Vgs, Vgd, Vds (V) | kit model card: 3.3 Vds, 3.0 in its safe-operating-area check | 3.66, 3.20, 4.04 | tt, slow_cold, fast_hot, extracted channel, crossings |
| Shifters set quench on and reset off by 1 V of a 1 ms vddh ramp with vdd at 0 | every sample | 30 of 30 and 30 of 30 | fast_hot and ss_hot_low, 30 mismatch samples each, schematics, powerup before the release device |
| Sequencer bench around the pixel model, failures | 0 | 0 of 398 checks | RTL and model with the tt parameters, signoff run |
| Sequencer outputs unknown after reset | 0 | 0 | RTL in Icarus, signoff run |
| Sequencer after the stock flow: route violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, 0.891, 0.111 | routed netlist, worst of slow and fast with a 5% derate, signoff run |

The first table and the figures marked "signoff run", "make quench" and "make offrow" come from one fresh-clone run of `bash .ci/run` (commit 2a6c0c0), which ended SIGNOFF PASS for both configurations: all 20 rows and the two quench rows met, the stretch row printed as missed, every planted fault caught. It took 38 min 1 s of wall time and 175.8 CPU-minutes on 8 cores, over the 30-minute aim and just within the 180 CPU-minutes; its CPU table gives 165.7 of those minutes to 111 simulations, the largest pixel_modes (46.6 at three corners), pixel_weak (23.5) and the model bench (20.8). A second fresh-clone run, of b7d7b04 (documents only since 2a6c0c0), gave the same figures line by line in 27 min 54 s and 130.4 CPU-minutes, and a third, of a8313a2, in 30 min 35 s and 146.3 CPU-minutes, so the wall time sits at the aim and moves with the machine's load (signoff/pending). The same benches ran two to three times faster in the CI runs before this change, and the difference is the machine, not the circuit: on the tree before the release device the deadtime deck at tt now takes 102.5 s of CPU alone against 78 s then, with the same 12,465 time points, and the release device itself costs no CPU (85.0 s alone for the same deck, doc/design_notes.md, CI time). The hold-off figures span every photon of a sweep over the clock phase, on both channels, including one photon during RST. The dead time covers four phases of the 5 ns sampling interval at two places in each of four windows and, in every other window, a second photon about 1 ns before the in-window RST falls, which the reset device holds until RST falls. These ten photons land after the pre-arm. A photon in the first 5 ns of a window is held by the pre-arm until it falls, so its dead time is longer, and these figures do not cover it. The stop delay is the worst of 11 photons a channel, among them photons on one channel at the other's quench and at its re-arm, and four that start their avalanche 0.02 to 0.35 ns after the channel's own RST falls at the pixel pin. The start-up row fires a photon on each diode after the supplies ramp and requires STOP within 5 ns, a re-arm, and each of the six bias branches between half and twice its nominal current (the smallest ratio is shown); its second pixel ramps vddh over 1 us with vdd at 0 and must keep both pads within 150 mV of vddh and its vddh current within the bounds shown. The offset row stays on the comparator leaf because its bench drives s directly (doc/design_notes.md).

The strong range's stretch figure of 95% is missed at every corner. The reset device turns on about 1 ns later than in the pixel before the quench trigger, because the driver's second reset stage takes the reset shifter's slower output, and the longer re-arm moves the mean strong dead time from 11.6 to 12.9 ns to 12.6 to 14.2 ns (doc/design_notes.md). The required 90% holds with more than 4 points to spare.

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy of the project, and the named item must go from pass to fail.

| Fault | Slip | Must fail |
|---|---|---|
| bias_cascode_loop | the bias block's cascode-gate branch takes its gate from the node it feeds | startup row |
| reference_diode_width | the bias reference diode drawn 5 um wide in place of 2 um, so the comparators run on about 40% of their current | stop_delay row (it also moves the model's strong dead time from 13.07 to 16.62 ns at tt, which the model follows) |
| holdoff_load_one_low | the sequencer's hold-off counter loaded one count low | seq_bench row |
| reset_device_finger_width | the driver's reset device drawn at its finger width | LVS of the drawn channel (signoff/apagate_channel.toml) |
| trigger_enable_phase | the quench trigger's enable device XM19 drawn with its gate on gate_r1, the wrong phase of the reset chain, in place of settled, so the trigger never fires | quench_time row (the drawn channel re-extracted) |

## Commands

The main job, the whole pixel in the weak range at 1 Mcps at the typical corner, printing its missed and extra photons and its currents:

    make pixel

It cuts the 21.5 us record at quiet points into five pieces and runs them side by side, one a core (bench/pieces.tcl), each starting from reset with its photons shifted by whole sequencer periods, and prints a line as each piece starts and ends, with the time since the start and the pieces left (3 min 5 s on 8 cores in the work tree). The missed and extra photons add up, and the currents are averaged over the same 1 to 21 us as the whole record. The command benches (pixel_weak, pixel_modes and model) run one deck at a time unless APAGATE_JOBS sets more, and never more than the machine's cores; in the sign-off they run one deck at a time, and the records run whole, because signoff counts a command bench as one simulation.

The tests (netlists, sequencer and measurement code, ending in a line `N passed, N failed`):

    make test

The quench trigger at tt, slow_cold and fast_hot, from the cycle bench on the extracted channel: onset to D within 150 mV of vddh, the avalanche's end, the charge from the cathode and the pad voltage at which the trigger trips. Each corner's figures are printed with their goals, which gate nothing, and the target fails only when a run fails or a figure is missing. CI runs it after the benches without a row:

    make quench

The drawn channel, written to build/layout/apagate_channel.gds by one KLayout script (`make layout`, run with $PYTHON_EXE), and its picture in doc/apagate_channel_layout.png, made from that GDS by `$PYTHON_EXE layout/render.py`.

The corner crossings, the bench diode sweep (spreading resistance 0.5 to 3 kohm at the three corners, latching current 50 to 200 uA at tt) and the HV stress runs, outside CI (83 runs, 16 min 19 s of wall time with `CROSSING_JOBS=5` on a shared machine, three at a time by default, or one a core on fewer cores), with their table in build/crossings/table.md and the notes in doc/corners.md:

    make crossings

The power-up run without vdd, outside CI: vddh ramped over 1 ms with vdd at 0, at fast_hot and at ss, 3.0 V, 85 C, with 30 mismatch samples of the whole pixel each (`signoff run bench/powerup.toml -j 2`, 25 min 56 s of wall time beside the crossings run), with its notes in doc/corners.md:

    make powerup

The model bench at one corner, which runs the parameter decks and the two transistor records, compares the model with them and prints the detection ratios (about 4 minutes, one deck at a time; `APAGATE_JOBS=4` runs the four decks side by side):

    signoff sim signoff/apagate.toml model --corner tt

Outside CI: `make detection` sweeps the photon rate from 0.1 to 20 Mcps in both ranges at the three corners on the model (about 12 minutes on 8 cores) and writes doc/detection.md and doc/detection.png. `make model-params` refreshes model/apagate_pixel_tt.params, the tt parameters that seq_bench reads. `make flow` runs the sequencer through the stock OpenROAD flow by itself (about 2 minutes), and `make plots` remakes the datasheet's cycle picture and the layout picture.

The project needs `signoff`, the sign-off command of this workplace, installed on the machine. `make signoff` runs `signoff run signoff/apagate.toml`, which simulates every bench at every corner and judges each figure against the specification. signoff/apagate_channel.toml signs off the drawn channel alone: zero DRC errors in the kit's KLayout deck, an LVS match, and the STOP delay of the extracted channel at every corner. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every miss is listed in signoff/pending with its reason. `bash .ci/run` builds everything from source, runs the tests and the sign-off of both configurations with one simulation a core, and prints the CPU time and time points of every simulation (bench/post/cpu.tcl, from ngspice's rusage in each deck), signoff/pending, and its own wall time and CPU time.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic and symbol each |
| spice/ | the channel and the pixel, hand-written SPICE above the leaf cells |
| layout/ | the KLayout script of the drawn channel and its render script |
| rtl/ | the sequencer |
| model/ | the real-number pixel model, its bench, light source and runner, the decks it runs, and the tt parameters |
| flow/ | the script and constraints that take the sequencer through the stock OpenROAD flow |
| bench/ | ngspice decks, the bench diode and logic, the Tcl measurements in bench/post/, the crossings configuration, and the sequencer's bench around the model and its reset test runners |
| tests/ | photon cases and their generator, unit tests, the sequencer's RTL and reset benches, the fixed dead time bench of the model's tests, and the planted faults in tests/faults/ |
| signoff/ | the two configurations, the locked limits copies and the pending list |
| doc/ | the datasheet, the review table, design notes, corner crossings, the sequencer and model notes, the detection table, and the pictures with their gnuplot scripts in doc/plots/ |

Tools used: ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog, tclsh 8.6, KLayout's Python module (for the layout script), Magic and netgen (through signoff), Yosys and OpenROAD through the stock OpenROAD flow scripts in $FLOW_HOME, and the IHP SG13G2 PDK under PDK_ROOT. The plots need gnuplot (Debian's gnuplot-nox), which CI does not use.

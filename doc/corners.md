# Corner crossings

The locked corners (tt, slow_cold and fast_hot) move process, supplies, temperature and passives together. The specification's ranges also allow them to cross, so before the corners count as closed we run each block's shortest bench once, outside CI, at six crossings of 1.08 to 1.32 V core, 3.0 to 3.6 V high voltage and -20 to 85 C. In every crossing cap and hbt follow res.

| Crossing | Process | vdd (V) | vddh (V) | Temp (C) | res, cap, hbt | Crosses |
|---|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 3.0 | 85 | wcs | slow transistors hot at low supply |
| ff_hot_low | ff | 1.08 | 3.0 | 85 | bcs | fast and hot at low supply |
| ss_cold_fastpassives | ss | 1.08 | 3.0 | -20 | bcs | slow and cold transistors against fast passives |
| ff_hot_slowpassives | ff | 1.32 | 3.6 | 85 | wcs | fast and hot transistors against slow passives |
| tt_res_wcs | tt | 1.2 | 3.3 | 27 | wcs | ladder at its high resistance |
| tt_res_bcs | tt | 1.2 | 3.3 | 27 | bcs | ladder at its low resistance |

The same run also stresses two things that the locked rows take for granted. The bench diode's spreading resistance (1 kohm) and latching current (100 uA) are the bench's own figures, not the specification's, so we sweep them at the locked corners. The HV devices run from a vddh of up to 3.6 V, so we record the peak voltage across every HV device at the crossings and the locked corners.

## Running the crossings

bench/crossings.toml holds the crossings, copies of the three locked corners, and the locked corners again with the bench diode moved. It stays out of signoff/, because CI runs every configuration there. It lists the drawn channel with its layout, as signoff/apagate.toml does, so every bench that holds the channel simulates it extracted (capacitance only), while the level shifter, driver and offset benches drive their leaf schematics alone. Its options carry xtrtol 7, as signoff/apagate.toml does. It reuses the project's decks and adds three small ones:

- bench/gate_fall.spice: the falling delay of the quench logic's delayed gate (gate_a to `late` in xlogic), the time from RST falling to STOP for a photon 1 ns before the end of a 5 ns RST, and the difference of the two.
- bench/hv_stress.spice: a photon on A, A's re-arm and B's gate fall, with every node saved. Its post script (bench/post/hv_stress.tcl) finds each sg13_hv_nmos and sg13_hv_pmos in the netlist that signoff wrote, extracted or schematic, and prints each device's peak |Vgs|, |Vgd| and |Vds|, the worst of each, and both pads' extremes. The deck also prints the lowest level of the quench level shifter's output (`quench` in each channel).
- bench/ladder.spice: vth, its distance below vdd, and the ladder's own current with both comparators as its load.

bench/apd.spice takes its spreading resistance and latching current from the parameters spread_resistance and latch_current, which a corner's params can set. Their defaults keep every other bench on 1 kohm and 100 uA.

| Runs | Benches | Corners |
|---|---|---|
| Crossings | stop, rearm, level_shifter, driver, gate_fall, offset, ladder, startup | the six crossings |
| HV stress | hv_stress | the six crossings and the three locked corners |
| Bench diode, spreading resistance | stop, cycle | tt, slow_cold and fast_hot at 0.5, 1, 2 and 3 kohm (for example tt_spread_500) |
| Bench diode, latching current | cycle | tt at 50, 100 and 200 uA (tt_latch_50u, tt, tt_latch_200u) |

`make crossings` builds the netlists and the sequencer, then runs each bench at each of its corners, three at a time, as `signoff sim bench/crossings.toml BENCH --corner CORNER -j 1 --out build/signoff/crossings.sim.BENCH.CORNER`. CROSSING_JOBS sets how many run at once, SIM_FLAGS=--schematic simulates the channel's schematic, and CROSSINGS_CONFIG names another configuration. The output of each run goes to build/crossings/BENCH.CORNER.log, beside copies of the deck's and the post script's logs, and bench/post/crossings.tcl copies the figures, the HV devices and signoff's row verdicts into build/crossings/table.md, one section a group of runs. The collector stops on a missing or unfinished log and exits non-zero when a run failed, a figure or a device was not printed, or a row was missed. In the bench diode sweep a missed row is only tabulated, because that sweep looks for the range over which the rows hold.

The configuration carries five rows so that signoff judges each crossing: stop_delay (at most 3 ns) and rearm (at most 10 ns) from the specification, startup (armed), the driver's quench inside the 5 ns that the strong range leaves it, and the gate-fall margin of at least 1 ns that the apagate architecture sets for the quench logic (Blocks).

## Results

Every figure below is from one `make crossings CROSSING_JOBS=5` run on the circuit and drawing with the release device, with the channel extracted (capacitance only) where a bench holds it (stop, rearm, gate_fall, ladder, startup, hv_stress, cycle) and the leaf schematics otherwise (level_shifter, driver, offset). The bias block and the ladder are schematics with their wire estimates. The run took 16 min 19 s of wall time on 8 cores shared with two model runs. Its six offset runs stopped because the offset deck still instantiated the quench logic without its release port; the deck was mended and those six runs were made again alone with the same make rules, and the table was collected again. The driver and level shifter benches at the six crossings were run once more after their release inverter took the logic's three fingers (two before); only the driver's RST figure at ss_cold_fastpassives moved, from 2.575 to 2.574 ns. "sim BENCH" is `signoff sim bench/crossings.toml BENCH --corner CORNER` with the corner of the column. Where a bench prints a figure for each channel or photon, the tables give the worst. signoff's words "met on the schematic" in build/crossings/table.md only mean that `signoff sim` is no sign-off.

Every run finished, and every row was met at every crossing.

| Figure | Run | Limit | ss_hot_low | ff_hot_low | ss_cold_fastpassives | ff_hot_slowpassives | tt_res_wcs | tt_res_bcs |
|---|---|---|---|---|---|---|---|---|
| Avalanche to STOP, worst of 22 photons (ns) | sim stop | at most 3 | 2.87 | 2.16 | 2.72 | 2.00 | 2.32 | 2.33 |
| Comparator tail Vds at the trip point (mV) | sim stop | | 265 | 354 | 221 | 508 | 363 | 363 |
| RST to re-armed (ns) | sim rearm | at most 10 | 4.12 | 3.05 | 3.39 | 2.64 | 2.85 | 2.85 |
| Level shifter delay, rising and falling (ns) | sim level_shifter | | 1.28, 0.23 | 0.98, 0.14 | 1.03, 0.22 | 0.91, 0.10 | 0.93, 0.13 | 0.93, 0.13 |
| Driver, q to D within 150 mV of vddh (ns) | sim driver | at most 5 | 3.06 | 2.23 | 2.52 | 1.99 | 2.15 | 2.15 |
| Driver, RST to D within 150 mV of 0 V (ns) | sim driver | | 3.14 | 2.39 | 2.57 | 2.10 | 2.23 | 2.23 |
| Gate-fall delay, gate to `late` (ns) | sim gate_fall | | 11.85 | 6.79 | 8.30 | 5.82 | 6.76 | 5.93 |
| RST falling to STOP, photon during RST (ns) | sim gate_fall | | 2.72 | 1.96 | 2.77 | 1.77 | 2.15 | 2.14 |
| Gate-fall margin (ns) | sim gate_fall | at least 1 | 9.13 | 4.82 | 5.54 | 4.05 | 4.61 | 3.79 |
| Comparator trip minus vth, nominal (mV) | sim offset | | -24.9 | -23.0 | -21.1 | -24.5 | -22.1 | -21.9 |
| vth below vdd (mV) | sim ladder | | 360 | 360 | 360 | 440 | 400 | 400 |
| Ladder current (uA) | sim ladder | | 4.89 | 5.98 | 6.09 | 5.98 | 5.50 | 6.72 |
| Bias vcas branch current (uA) | sim startup | 0.5 to 2 | 0.73 | 1.10 | 0.82 | 1.43 | 1.10 | 1.14 |
| Both channels armed after start-up, either supply order, with the vddh ramp without vdd | sim startup | armed | armed | armed | armed | armed | armed | armed |

### Bench diode

STOP is the worst of the 22 photons of sim stop, with photons at the other channel's quench and re-arm and just after the channel's own RST among them, and quench, avalanche and charge come from sim cycle (onset to D within 150 mV of vddh, onset to the avalanche below its latching current, the cathode's charge for one photon). The 1 kohm rows are the locked corners themselves.

| Spreading resistance | STOP, tt / slow_cold / fast_hot (ns) | Quench (ns) | Avalanche (ns) | Cathode charge (pC) |
|---|---|---|---|---|
| 0.5 kohm | 2.06 / 2.41 / 1.78 | 1.13 / 1.12 / 1.10 | 0.98 / 1.32 / 0.86 | 3.05 / 3.27 / 2.93 |
| 1 kohm | 2.33 / 2.71 / 2.02 | 1.55 / 1.61 / 1.48 | 1.37 / 1.70 / 1.23 | 2.51 / 2.69 / 2.41 |
| 2 kohm | 2.83 / 3.27 / 2.46 | 2.21 / 2.35 / 2.09 | 1.98 / 2.29 / 1.82 | 2.09 / 2.22 / 1.98 |
| 3 kohm | 3.30 / 3.81 / 2.88 | 2.80 / 3.01 / 2.62 | 2.53 / 2.84 / 2.33 | 1.90 / 2.02 / 1.79 |

The re-arm does not move with the diode (2.85, 3.39 and 2.64 ns at tt, slow_cold and fast_hot at every resistance). The latching current at tt hardly matters: from 50 to 200 uA the avalanche ends at 1.39 to 1.33 ns and the quench and charge move by 2 ps and 2 fC, because the active quench now ends the avalanche.

### HV stress

The kit's SG13G2 HV MOS model cards give 3.3 V as the maximum drain-source voltage and 3.0 V for |Vgs|, |Vgd| and |Vds| in their safe-operating-area check (switched off by default). All figures are from sim hv_stress on the extracted channel, whose devices carry the extraction's numbers (the table in build/crossings/table.md names each by its extracted index and nets). A device's peak is the largest magnitude over the 100 ns record, over the pixel's 150 HV devices (74 a channel, the 20 um, 32 um and 40 um devices counted by finger, and two in the bias block).

| Corner | vddh (V) | Peak Vgs, Vgd, Vds (V) | Pad, lowest and highest (V) | Quench shifter output, lowest (V) |
|---|---|---|---|---|
| ss_hot_low | 3.0 | 3.25, 3.12, 3.25 | -0.016, 3.037 | -0.044 |
| ff_hot_low | 3.0 | 3.32, 3.15, 3.32 | -0.018, 3.041 | -0.049 |
| ss_cold_fastpassives | 3.0 | 3.21, 3.11, 3.21 | -0.018, 3.038 | -0.039 |
| ff_hot_slowpassives | 3.6 | 4.04, 3.84, 4.04 | -0.026, 3.651 | -0.060 |
| tt_res_wcs | 3.3 | 3.64, 3.45, 3.64 | -0.020, 3.344 | -0.046 |
| tt_res_bcs | 3.3 | 3.64, 3.45, 3.64 | -0.023, 3.344 | -0.046 |
| tt | 3.3 | 3.66, 3.46, 3.66 | -0.022, 3.345 | -0.045 |
| slow_cold | 3.0 | 3.20, 3.12, 3.20 | -0.014, 3.038 | -0.041 |
| fast_hot | 3.6 | 4.04, 3.84, 4.04 | -0.025, 3.651 | -0.060 |

At fast_hot 142 of the 150 devices exceed 3.3 V, and at tt 142 exceed 3.0 V, because every device that blocks vddh sees it. The worst is the quench shifter's latch PMOS (4.04 V): the side of the latch that the 20 um pull-down driven from in_d releases (quench_n) still falls below vss at fast_hot as that pull-down's gate falls. The reset shifter's latch PMOS on the same side (reset) and the driver's second reset stage, whose gate is on reset, see 3.89 V. The pad stays within 51 mV of vddh and 26 mV of vss.

## Power-up without vdd

`make powerup` runs `signoff run bench/powerup.toml` (outside CI): the whole pixel on its schematics with vdd at 0 and the bias reference off, vddh ramped from 0 over 1 ms and then held for 100 us, at fast_hot (ff, 3.6 V, 85 C) and ss_hot_low (ss, 3.0 V, 85 C) with 30 fixed-seed mismatch samples each. Its rows hold every sample to: each shifter split towards quench on and reset off by the time vddh passes 1 V, both pads within 150 mV of vddh after the ramp, the vddh current after the ramp at most 20 uA, and its peak during the ramp at most 500 uA. The CI start-up row runs the same case with a 1 us ramp on the extracted pixel at the locked corners. bench/powerup.toml carries xtrtol 7 as well; its deck holds no XSPICE device, so the setting leaves it as it was.

Every sample of both corners met every row (SIGNOFF PASS, 25 min 56 s of wall time with two runs at a time). This run was made before the release device was added and was not repeated with it: the shifters and their loads are unchanged. While vdd is absent the release device's gate has no driver, and in the start-up deck's 1 us vddh ramp at tt it rose to at most 0.16 V, below that device's threshold (a scratch copy of sim startup tt that saves the node).

| Figure | fast_hot, 30 samples | ss_hot_low, 30 samples |
|---|---|---|
| Samples split the wrong way as vddh passes 0.3 V | 23 | 30 |
| Smallest split as vddh passes 1 V (mV) | 999.99 | 999.99 |
| Both pads below vddh after the ramp, worst (mV) | 0 | 0 |
| vddh current after the ramp (nA) | 4.1 to 4.4 | 0.7 |
| Peak vddh current during the ramp (uA) | 0.06 to 11.3 | 0.19 to 7.2 |

At 0.3 V of vddh the latches still decide by leakage and mismatch, and most go the wrong way. By 1 V each shifter's no-supply pull-down has set every one with the quench on and the reset off, and the pads sit at vddh. With the right state nothing conducts, so the current after the ramp is nanoamperes.

## Failures found and mended

- **Start-up missed at both slow crossings, on the vcas branch.** In the first pass, on the schematics before the channel was drawn, the photons on all four diodes fired, drew STOP and were re-armed, but the bias block's vcas branch carried 0.46 uA (ss_hot_low) and 0.13 uA (ss_cold_fastpassives) against its floor of 0.5 uA, so armed was 0. The branch was a PMOS copy into an HV diode stacked on an LV diode, and at 1.08 V on slow transistors the two diodes took 1.065 V and left the PMOS in triode. The locked slow_cold corner failed the same way in a scratch run. vcas now comes from one narrow, long HV diode. The failure is kept as the branch bounds of the startup row, which runs at every locked corner.
- **A weak always-on device lost the shifters' power-up state to mismatch.** See doc/design_notes.md. The first `make powerup` run failed 27 of 30 samples at fast_hot, and the no-supply detector that replaced it passes every sample.
- **The trigger enable's first delay stage dipped below vss,** to -0.37 V at tt and -0.49 V at fast_hot in a schematic pass of these crossings, because its long pull-down coupled reset_n's fall into a node that only its MIM held. The stage was replaced by one slow-rising inverter on gate_r1, which is no longer among the worst devices.

## Reading

- **The STOP row holds up to about 1.5 kohm at every corner.** It holds from 0.5 to 2 kohm at tt and fast_hot and from 0.5 to 1 kohm at slow_cold (3.27 ns at 2 kohm there), and 3 kohm misses at tt and slow_cold. The trigger speeds the quench but not STOP, because s falls once the pad passes about 1 V and the trigger only acts above about 1.2 V, so the STOP delay is still the spreading resistance's time to lift the pad plus the comparator's response.
- **The quench goals hold from 0.5 to about 1.5 kohm.** Onset to D within 150 mV of vddh misses its 1.8 ns goal at tt from 2 kohm (2.21 ns) and its 2.3 ns goal at slow_cold from 2 kohm (2.35 ns), because the pad reaches the trigger's trip later. The charge goals miss at 0.5 kohm (3.05 pC at tt against 2.8, 3.27 pC at slow_cold against 3.2), because the stronger avalanche delivers more before the quench.
- **The slowest re-arm is 4.12 ns at ss_hot_low.** The reset device now turns on through the reset shifter's slow rising output, which the driver's second reset stage takes so that the device lets go about 1 ns sooner after RST.
- **The gate-fall margin is 3.8 ns or more,** well above the 1 ns that the quench logic needs, because a photon during RST now draws STOP 1.8 to 2.8 ns after RST falls, the release device letting the reset device go sooner.
- **The nominal trip sits 21 to 25 mV below vth.** This is the comparator's hysteresis on a falling s, not an offset. The offset row judges the spread over mismatch samples.
- **The ladder holds vth at two thirds of vdd** at both resistor extremes, 360 to 440 mV below vdd, and draws 4.89 to 6.72 uA.

## Not run

- No mismatch was run at the crossings, and the power-up run is the only mismatch run of the shifters.
- The bench diode was swept at the locked corners only, and its latching current only at tt.
- The pixel-level benches (holdoff, deadtime, pixel_modes, pixel_weak and mc_channel) run at the locked corners only.

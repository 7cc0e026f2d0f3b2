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

bench/crossings.toml holds the crossings, copies of the three locked corners, and the locked corners again with the bench diode moved. It stays out of signoff/, because CI runs every configuration there. It lists the drawn channel with its layout, as signoff/apagate.toml does, so every bench that holds the channel simulates it extracted (capacitance only), while the level shifter, driver and offset benches drive their leaf schematics alone. It reuses the project's decks and adds three small ones:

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

The driver, the level shifter and the bias block changed after the last run on the extracted channel (quench trigger, shifter hold devices, vcas capacitor), and the drawn channel has not caught up. Every figure below therefore comes from one pass of `make crossings CROSSINGS_CONFIG=build/scratch/crossings_schematic.toml SIM_FLAGS=--schematic CROSSING_JOBS=1` on the channel's schematic. The scratch configuration is bench/crossings.toml with the stop and gate_fall decks copied to probe the comparator tail and the delayed gate by their schematic names (`xcomparator.tail`, `xlogic.late`), since the committed decks name them as the extracted channel does. The pass took 36 min with one run at a time on a machine shared with other work. "sim BENCH" is `signoff sim bench/crossings.toml BENCH --corner CORNER --schematic` with the corner of the column. Where a bench prints a figure for each channel or pixel, the tables give the worse one. signoff's words "met on the schematic" only mean that `signoff sim` is no sign-off.

| Figure | Run | Limit | ss_hot_low | ff_hot_low | ss_cold_fastpassives | ff_hot_slowpassives | tt_res_wcs | tt_res_bcs |
|---|---|---|---|---|---|---|---|---|
| Avalanche to STOP (ns) | sim stop | at most 3 | 1.76 | 1.34 | 1.67 | 1.25 | 1.43 | 1.43 |
| Comparator tail Vds at the trip point (mV) | sim stop | | 258 | 336 | 216 | 487 | 349 | 349 |
| RST to re-armed and STOP low (ns) | sim rearm | at most 10 | 2.71 | 2.10 | 2.26 | 1.84 | 1.95 | 1.95 |
| Level shifter delay, rising (ns) | sim level_shifter | | 2.43 | 1.65 | 2.09 | 1.39 | 1.58 | 1.58 |
| Level shifter delay, falling (ns) | sim level_shifter | | 0.23 | 0.14 | 0.22 | 0.09 | 0.13 | 0.13 |
| Driver, q to diode within 150 mV of vddh (ns) | sim driver | at most 5 | 4.20 | 2.89 | 3.57 | 2.46 | 2.79 | 2.79 |
| Driver, RST to diode within 150 mV of 0 V (ns) | sim driver | | 4.21 | 3.11 | 3.54 | 2.71 | 2.91 | 2.91 |
| Gate-fall delay, gate to `late` (ns) | sim gate_fall | | 9.52 | 5.40 | 6.39 | 4.79 | 5.49 | 4.67 |
| RST falling to STOP, photon during RST (ns) | sim gate_fall | | 4.91 | 3.43 | 4.41 | 3.09 | 3.52 | 3.52 |
| Gate-fall margin (ns) | sim gate_fall | at least 1 | 4.60 | 1.97 | 1.98 | 1.71 | 1.97 | 1.16 |
| Comparator trip minus vth, nominal (mV) | sim offset | | -24.9 | -23.0 | -21.1 | -24.5 | -21.9 | -21.9 |
| vth (mV) | sim ladder | | 720 | 720 | 720 | 880 | 800 | 800 |
| vth below vdd (mV) | sim ladder | | 360 | 360 | 360 | 440 | 400 | 400 |
| Ladder current (uA) | sim ladder | | 4.89 | 5.98 | 6.09 | 5.98 | 5.50 | 6.72 |
| Bias vcas branch current (uA) | sim startup | 0.5 to 2 | 0.80 | 1.12 | 0.83 | 1.49 | 1.16 | 1.17 |
| Both channels armed after start-up, either supply order | sim startup | armed | armed | armed | armed | armed | armed | armed |

Every run finished, and every row was met at every crossing. The gate_fall runs were repeated once, alone, after the first pass stopped on the extracted name of `late`.

### Bench diode

STOP is the worse channel of sim stop, and quench, avalanche, cathode charge and re-arm come from sim cycle (onset to D within 150 mV of vddh, onset to the avalanche below its latching current, the cathode's charge for one photon, RST to re-armed). The 1 kohm columns are the locked corners themselves.

| Spreading resistance | Figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 0.5 kohm | STOP (ns), quench (ns), avalanche (ns), charge (pC) | 1.17, 1.08, 0.93, 2.89 | 1.38, 1.08, 1.28, 3.12 | 1.03, 1.06, 0.82, 2.77 |
| 1 kohm | STOP (ns), quench (ns), avalanche (ns), charge (pC) | 1.43, 1.48, 1.30, 2.37 | 1.67, 1.54, 1.63, 2.55 | 1.25, 1.41, 1.17, 2.25 |
| 2 kohm | STOP (ns), quench (ns), avalanche (ns), charge (pC) | 1.93, 2.11, 1.88, 1.96 | 2.22, 2.26, 2.19, 2.10 | 1.70, 1.99, 1.72, 1.85 |
| 3 kohm | STOP (ns), quench (ns), avalanche (ns), charge (pC) | 2.39, 2.68, 2.41, 1.78 | 2.74, 2.88, 2.72, 1.90 | 2.09, 2.49, 2.21, 1.67 |

The re-arm does not move with the diode (1.95, 2.26 and 1.84 ns at tt, slow_cold and fast_hot at every resistance), because the avalanche is over long before RST.

| Latching current at tt | 50 uA | 100 uA | 200 uA |
|---|---|---|---|
| Avalanche (ns) | 1.33 | 1.30 | 1.26 |
| Quench (ns) | 1.48 | 1.48 | 1.48 |
| Cathode charge (pC) | 2.37 | 2.37 | 2.36 |

### HV stress

The kit's SG13G2 HV MOS model cards give 3.3 V as the maximum drain-source voltage and 3.0 V for |Vgs|, |Vgd| and |Vds| in their safe-operating-area check (switched off by default). All figures are from sim hv_stress. A device's peak is the largest magnitude over the 100 ns record, and "over" counts the 80 HV devices of the pixel (39 a channel, two in the bias block) whose largest of the three exceeds the figure.

| Corner | vddh (V) | Peak Vgs, Vgd, Vds (V) | Worst device | Over 3.0 V | Over 3.3 V | Pad, lowest and highest (V) | Quench shifter output, lowest (V) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 3.0 | 3.27, 3.26, 3.27 | xdriver XM22 (Vgs, Vgd), XM20 (Vds) | 73 | 0 | -0.027, 3.007 | -0.047 |
| ff_hot_low | 3.0 | 3.37, 3.36, 3.37 | same | 73 | 3 | -0.029, 3.007 | -0.038 |
| ss_cold_fastpassives | 3.0 | 3.31, 3.31, 3.31 | same | 73 | 3 | -0.028, 3.007 | -0.034 |
| ff_hot_slowpassives | 3.6 | 4.02, 4.01, 4.02 | same | 76 | 76 | -0.038, 3.608 | -0.045 |
| tt_res_wcs | 3.3 | 3.65, 3.64, 3.65 | same | 76 | 73 | -0.033, 3.308 | -0.049 |
| tt_res_bcs | 3.3 | 3.70, 3.70, 3.70 | same | 76 | 73 | -0.033, 3.308 | -0.049 |
| tt | 3.3 | 3.67, 3.67, 3.67 | same | 76 | 73 | -0.033, 3.308 | -0.049 |
| slow_cold | 3.0 | 3.27, 3.27, 3.27 | same | 73 | 0 | -0.028, 3.007 | -0.035 |
| fast_hot | 3.6 | 4.09, 4.08, 4.09 | same | 76 | 76 | -0.038, 3.609 | -0.047 |

build/crossings/table.md lists every device at every corner.

## Failures found and mended

- **Start-up missed at both slow crossings, on the vcas branch.** In the first pass, on the schematics before the channel was drawn, the photons on all four diodes fired, drew STOP and were re-armed, but the bias block's vcas branch carried 0.46 uA (ss_hot_low) and 0.13 uA (ss_cold_fastpassives) against its floor of 0.5 uA, so armed was 0. The branch was a PMOS copy into an HV diode stacked on an LV diode, and at 1.08 V on slow transistors the two diodes took 1.065 V and left the PMOS in triode. The locked slow_cold corner failed the same way in a scratch run. vcas now comes from one narrow, long HV diode, and the branch carries 0.80 to 1.49 uA over the crossings (table above). The failure is kept as the branch bounds of the startup row, which runs at every locked corner.

## Found and still open

- **The driver's `settled` inverter input dips below vss at every RST.** When reset_n falls at the start of A's RST, settle_n (the node of XM20, XM21 and C1) is pulled to -0.37 V at tt and -0.49 V at fast_hot before XM20 lifts it, so XM22 sees a |Vgs| of 3.67 V at tt and 4.09 V at fast_hot, and XM20 the same |Vds|. The long pull-down XM21 (0.3u/10u) holds settle_n through its channel, and reset_n's fall couples its gate charge into settle_n, which only the 4u x 4u MIM holds. This is the worst device at every corner. It needs a circuit change (for example a larger capacitor against XM21's gate area, or a short pull-down with its delay set elsewhere).
- **Both shifters' outputs cross the rails at the start of RST.** At the same edge the quench shifter's `quench` rises 0.20 V above vddh and `quench_n` falls to -0.24 V, and the reset shifter's `reset` falls to -0.24 V (fast_hot). The gate of each 20 um pull-down couples its drain past the rail before the latch follows. This gives the level shifters' XM7 to XM11 and the driver's first stage 3.80 to 3.84 V at fast_hot. `quench` itself stays within 49 mV of vss, the figure that the shifter's slow input pull-down was added for.
- **A vddh of 3.6 V is beyond the model cards' figures on its own.** Every device that blocks vddh sees it, so at vddh = 3.6 V 76 of the 80 devices exceed 3.3 V even with both dips removed, and at 3.0 V 73 of them reach the 3.0 V safe-operating-area figure. Only a stacked or cascoded HV path, or a narrower vddh range, changes that.

## Reading

- **The rows hold from 0.5 to 3 kohm on the schematic.** The worst STOP is 2.74 ns at slow_cold and 3 kohm, 0.26 ns inside the limit. The STOP delay on the schematic is shorter than on the extracted channel, so this range must be run again once the channel is redrawn. On the extracted channel before the quench trigger, the third design review (finding 24) measured 3.13 and 3.67 ns at tt and slow_cold with 3 kohm, which missed the row, and 1.87, 2.24 and 1.61 ns with 0.5 kohm.
- **The quench goals hold only near 1 kohm.** The goals for onset to D within 150 mV of vddh (1.8 ns at tt, 2.3 ns at slow_cold) are missed from 2 kohm at tt (2.11 ns) and at 3 kohm at slow_cold (2.88 ns), because the pad rises more slowly into the trigger's 1 V. The cathode charge goals (2.8 and 3.2 pC) are missed at tt with 0.5 kohm (2.89 pC), because the stronger avalanche delivers more before the quench.
- **The latching current hardly matters now.** Between 50 and 200 uA the avalanche ends within 40 ps of its 100 uA figure and the charge moves by 3 fC at most, since the active quench, not the latch, now ends the avalanche.
- **The pads stay inside their rails.** The deepest undershoot after a re-arm is 38 mV and the highest overshoot 9 mV above vddh.
- **The level shifter is slower to rise.** Its rising delay is 1.58 ns at tt and 2.43 ns at ss_hot_low on the leaf schematic, against 0.57 and 0.88 ns before the hold devices and the slow input pull-down. The driver's re-arm on its leaf schematic follows (2.91 and 4.21 ns, from 1.66 and 2.28 ns).
- **The gate-fall margin is thinner.** It is 1.16 ns at tt_res_bcs, against 2.83 ns on the previous extracted channel. RST falling to STOP for a photon during RST is 3.52 ns at tt, and the delayed gate falls 4.67 ns after the gate. Both will grow with the extracted wiring, so this margin must be read again on the redrawn channel.
- **The nominal trip sits 21 to 25 mV below vth.** This is the comparator's hysteresis on a falling s, not an offset. The offset row judges the spread over mismatch samples.
- **The ladder holds vth at two thirds of vdd** at both resistor extremes, 360 to 440 mV below vdd, and draws 4.89 to 6.72 uA.

## Not run

- Nothing was run on the extracted channel after the circuit change, and nothing here is a sign-off.
- No mismatch was run at the crossings.
- The bench diode was not swept at the crossings, and its latching current only at tt.
- The pixel-level benches (holdoff, deadtime, pixel_modes, pixel_weak and mc_channel) run at the locked corners only.

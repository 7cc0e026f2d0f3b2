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

## Running the crossings

bench/crossings.toml holds the crossings and the benches. It stays out of signoff/, because CI runs every configuration there. It lists the drawn channel with its layout, as signoff/apagate.toml does, so every bench that holds the channel simulates it extracted (capacitance only), while the level shifter, driver and offset benches drive their leaf schematics alone. It reuses the project's decks and adds three small ones:

- bench/gate_fall.spice: the falling delay of the quench logic's delayed gate (gate_a to `late` in xlogic), the time from RST falling to STOP for a photon 1 ns before the end of a 5 ns RST, and the difference of the two.
- bench/shifter_floor.spice: the lowest level of the quench level shifter's output (`quench` in each channel) through a photon, a re-arm and a gate fall.
- bench/ladder.spice: vth, its distance below vdd, and the ladder's own current with both comparators as its load.

`make crossings` builds the netlists and the sequencer, then runs every bench at every crossing, three at a time, as `signoff sim bench/crossings.toml BENCH --corner CROSSING -j 1 --out build/signoff/crossings.sim.BENCH.CROSSING`. The output of each run goes to build/crossings/BENCH.CROSSING.log, beside copies of the deck's and the post script's logs, and bench/post/crossings.tcl copies the figures and signoff's row verdicts into build/crossings/table.md. The collector stops on a missing or unfinished log and exits non-zero when a run failed, a figure was not printed or a row was missed. One whole pass takes about 11 minutes of wall time with the extracted channel.

The configuration carries five rows so that signoff judges each crossing: stop_delay (at most 3 ns) and rearm (at most 10 ns) from the specification, startup (armed), the driver's quench inside the 5 ns that the strong range leaves it, and the gate-fall margin of at least 1 ns that the apagate architecture sets for the quench logic (Blocks).

## Results

Every figure below is from one `make crossings` run after the channel was drawn, on the extracted channel where the bench holds the channel (stop, rearm, shifter_floor, gate_fall, ladder, startup) and on the leaf schematics otherwise (level_shifter, driver, offset), with the bias block and ladder as schematics. "sim BENCH" is `signoff sim bench/crossings.toml BENCH --corner CROSSING` with the crossing of the column. Where a bench prints a figure for each channel or pixel, the table gives the worse one. signoff's words "met on the schematic" in build/crossings/table.md only mean that `signoff sim` is no sign-off.

| Figure | Run | Limit | ss_hot_low | ff_hot_low | ss_cold_fastpassives | ff_hot_slowpassives | tt_res_wcs | tt_res_bcs |
|---|---|---|---|---|---|---|---|---|
| Avalanche to STOP (ns) | sim stop | at most 3 | 2.68 | 1.98 | 2.55 | 1.83 | 2.14 | 2.14 |
| Comparator tail Vds at the trip point (mV) | sim stop | | 264 | 353 | 221 | 509 | 363 | 364 |
| RST to re-armed and STOP low (ns) | sim rearm | at most 10 | 2.54 | 1.93 | 2.13 | 1.70 | 1.82 | 1.82 |
| Level shifter delay, rising (ns) | sim level_shifter | | 0.88 | 0.59 | 0.77 | 0.47 | 0.57 | 0.57 |
| Level shifter delay, falling (ns) | sim level_shifter | | 0.23 | 0.13 | 0.22 | 0.09 | 0.13 | 0.13 |
| Quench level shifter output, lowest (V) | sim shifter_floor | | -0.32 | -0.31 | -0.34 | -0.34 | -0.34 | -0.37 |
| Driver, q to diode within 150 mV of vddh (ns) | sim driver | at most 5 | 4.01 | 2.80 | 3.38 | 2.41 | 2.75 | 2.75 |
| Margin of the quench to 5 ns (ns) | sim driver | | 0.99 | 2.20 | 1.62 | 2.59 | 2.25 | 2.25 |
| Driver, RST to diode within 150 mV of 0 V (ns) | sim driver | | 2.28 | 1.77 | 1.89 | 1.58 | 1.66 | 1.66 |
| Gate-fall delay, gate to `late` (ns) | sim gate_fall | | 11.79 | 6.75 | 8.26 | 5.79 | 6.73 | 5.90 |
| RST falling to STOP, photon during RST (ns) | sim gate_fall | | 4.17 | 2.89 | 3.81 | 2.62 | 3.08 | 3.07 |
| Gate-fall margin (ns) | sim gate_fall | at least 1 | 7.62 | 3.86 | 4.44 | 3.17 | 3.65 | 2.83 |
| Comparator trip minus vth, nominal (mV) | sim offset | | -24.9 | -23.0 | -21.1 | -24.5 | -22.1 | -21.9 |
| vth (mV) | sim ladder | | 720 | 720 | 720 | 880 | 800 | 800 |
| vth below vdd (mV) | sim ladder | | 360 | 360 | 360 | 440 | 400 | 400 |
| Ladder current (uA) | sim ladder | | 4.89 | 5.98 | 6.09 | 5.98 | 5.50 | 6.72 |
| Bias vcas branch current (uA) | sim startup | 0.5 to 2 | 0.78 | 1.09 | 0.81 | 1.41 | 1.12 | 1.12 |
| Both channels armed after start-up, either supply order | sim startup | armed | armed | armed | armed | armed | armed | armed |

Every run finished, and every row was met at every crossing.

## Failures found and mended

- **Start-up missed at both slow crossings, on the vcas branch.** In the first pass, on the schematics before the channel was drawn, the photons on all four diodes fired, drew STOP and were re-armed, but the bias block's vcas branch carried 0.46 uA (ss_hot_low) and 0.13 uA (ss_cold_fastpassives) against its floor of 0.5 uA, so armed was 0. The branch was a PMOS copy into an HV diode stacked on an LV diode, and at 1.08 V on slow transistors the two diodes took 1.065 V and left the PMOS in triode. The locked slow_cold corner failed the same way in a scratch run. vcas now comes from one narrow, long HV diode, and the branch carries 0.78 to 1.41 uA over the crossings (table above). The failure is kept as the branch bounds of the startup row, which runs at every locked corner.

## Reading

- **The driver's quench is the tightest figure.** At ss_hot_low it takes 4.01 ns on the leaf schematics, which leaves 0.99 ns of the 5 ns that the strong range gives it. Slow HV devices at 85 C and vddh = 3.0 V give the least drive to the three HV stages and the quench PMOS. The extracted channel's quench is not measured at this crossing, and its wiring adds to this figure.
- **The delayed gate falls 5.8 to 11.8 ns after the gate.** The shortest margin over the STOP of a photon under RST is 2.83 ns (tt_res_bcs), well above the 1 ns that the quench logic needs. At the slow end a channel stays live for 11.8 ns after its gate falls. The sequencer ignores its STOP then, and the bench routes no photon to it.
- **The quench level shifter's output dips to -0.31 to -0.37 V** when the gate of the 20 um pull-down falls and couples the low output below ground, until the latch PMOS lifts it. No limit applies. In the layout the quench shifter's pull-down sits 16.9 um from the sense input, with two substrate ties between.
- **The nominal trip sits 21 to 25 mV below vth.** This is the comparator's hysteresis on a falling s, not an offset. The offset row judges the spread over mismatch samples.
- **The ladder holds vth at two thirds of vdd** at both resistor extremes, 360 to 440 mV below vdd, and draws 4.89 to 6.72 uA.

## Not run

- No mismatch was run at the crossings.
- The pixel-level benches (holdoff, deadtime, pixel_modes, pixel_weak and mc_channel) run at the locked corners only.

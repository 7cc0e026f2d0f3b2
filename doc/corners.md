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

bench/crossings.toml holds the crossings and the benches. It stays out of signoff/, because CI runs every configuration there. It reuses the project's decks and adds three small ones:

- bench/gate_fall.spice: the falling delay of the quench logic's delayed gate (gate_a to `late` in xlogic), the time from RST falling to STOP for a photon 1 ns before the end of a 5 ns RST, and the difference of the two.
- bench/shifter_floor.spice: the lowest level of the quench level shifter's output (`quench` in each channel) through a photon, a re-arm and a gate fall.
- bench/ladder.spice: vth, its distance below vdd, and the ladder's own current with both comparators as its load.

`make crossings` builds the netlists and the sequencer, then runs every bench at every crossing, three at a time, as `signoff sim bench/crossings.toml BENCH --corner CROSSING -j 1 --out build/signoff/crossings.sim.BENCH.CROSSING`. The output of each run goes to build/crossings/BENCH.CROSSING.log, beside copies of the deck's and the post script's logs, and bench/post/crossings.tcl copies the figures and signoff's row verdicts into build/crossings/table.md. The collector stops on a missing or unfinished log and exits non-zero when a run failed, a figure was not printed or a row was missed. One whole pass takes 3 to 4 minutes of wall time.

The configuration carries five rows so that signoff judges each crossing: stop_delay (at most 3 ns) and rearm (at most 10 ns) from the specification, startup (armed), the driver's quench inside the 5 ns that the strong range leaves it, and the gate-fall margin of at least 1 ns that the apagate architecture sets for the quench logic (Blocks).

## Results

Every figure is from the schematics with estimated wire loads, from the last `make crossings` run before these notes were written. build/crossings/table.md holds the newest. "sim BENCH" is `signoff sim bench/crossings.toml BENCH --corner CROSSING` with the crossing of the column, as `make crossings` runs it. Where a bench prints one figure for each channel or pixel, the table gives the worse one.

| Figure | Run | Limit | ss_hot_low | ff_hot_low | ss_cold_fastpassives | ff_hot_slowpassives | tt_res_wcs | tt_res_bcs |
|---|---|---|---|---|---|---|---|---|
| Avalanche to STOP (ns) | sim stop | at most 3 | 1.76 | 1.47 | 1.62 | 1.38 | 1.41 | 1.41 |
| Comparator tail Vds at the trip point (mV) | sim stop | | 257 | 348 | 209 | 499 | 348 | 349 |
| RST to re-armed and STOP low (ns) | sim rearm | at most 10 | 2.32 | 1.81 | 1.93 | 1.60 | 1.69 | 1.69 |
| Level shifter delay, rising (ns) | sim level_shifter | | 0.88 | 0.59 | 0.77 | 0.47 | 0.57 | 0.57 |
| Level shifter delay, falling (ns) | sim level_shifter | | 0.23 | 0.13 | 0.22 | 0.09 | 0.13 | 0.13 |
| Quench level shifter output, lowest (V) | sim shifter_floor | | -0.40 | -0.35 | -0.45 | -0.38 | -0.44 | -0.44 |
| Driver, q to diode within 150 mV of vddh (ns) | sim driver | at most 5 | 4.01 | 2.80 | 3.38 | 2.41 | 2.75 | 2.75 |
| Margin of the quench to 5 ns (ns) | sim driver | | 0.99 | 2.20 | 1.62 | 2.59 | 2.25 | 2.25 |
| Driver, RST to diode within 150 mV of 0 V (ns) | sim driver | | 2.28 | 1.77 | 1.89 | 1.57 | 1.66 | 1.66 |
| Gate-fall delay, gate to `late` (ns) | sim gate_fall | | 9.51 | 5.40 | 6.39 | 4.79 | 5.49 | 4.67 |
| RST falling to STOP, photon during RST (ns) | sim gate_fall | | 2.69 | 2.00 | 2.36 | 1.86 | 1.98 | 1.97 |
| Gate-fall margin (ns) | sim gate_fall | at least 1 | 6.82 | 3.40 | 4.03 | 2.93 | 3.51 | 2.70 |
| Comparator trip minus vth, nominal (mV) | sim offset | | -24.9 | -23.0 | -21.1 | -24.5 | -22.1 | -21.9 |
| vth (mV) | sim ladder | | 720 | 720 | 720 | 880 | 800 | 800 |
| vth below vdd (mV) | sim ladder | | 360 | 360 | 360 | 440 | 400 | 400 |
| Ladder current (uA) | sim ladder | | 4.89 | 5.98 | 6.09 | 5.98 | 5.50 | 6.72 |
| Bias vcas branch current (uA) | sim startup | 0.5 to 2 | **0.46** | 1.15 | **0.13** | 1.42 | 0.98 | 0.98 |
| Both channels armed after start-up, either supply order | sim startup | armed | **not armed** | armed | **not armed** | armed | armed | armed |

The quench margin is 5 ns less the driver's quench time. The vcas limit is the start-up bench's own floor and ceiling for that branch. Every run finished. The startup row was missed at ss_hot_low and ss_cold_fastpassives, and every other row was met at every crossing.

## Failures

- **Start-up misses at both slow crossings, on the vcas branch alone.** At ss_hot_low and ss_cold_fastpassives the photons on all four diodes fired, drew STOP and were re-armed (the bench's detected and rearmed are both 1), but the bias block's vcas branch carried 0.46 uA and 0.13 uA against its floor of 0.5 uA, so armed is 0. Every other branch was within its bounds. The branch is a PMOS copy of the pc diode (xmpv) into an HV NMOS diode (xmhc) stacked on an LV NMOS diode (xmlc). At 1.08 V on slow transistors the two diodes need nearly the whole supply. A scratch run of the bias block alone put vcas at 1.065 V at slow_cold, 15 mV below vdd, so xmpv sits in triode. Hot, the thresholds fall and it has 77 mV, and even at tt and 1.2 V it has only 171 mV. The bias block has no resistor or capacitor of the kit, so the locked slow_cold corner gives the same figures, and a scratch run of the start-up bench at slow_cold gave 0.13 uA and armed 0 as well. The branch needs roughly 100 mV more headroom at 1.08 V, for example from a lower-drop lower diode, or from a copy of its current fed from vddh.

## Reading

- **The driver's quench is the tightest figure that passes.** At ss_hot_low it takes 4.01 ns, which leaves 0.99 ns of the 5 ns. Slow HV devices at 85 C and vddh = 3.0 V give the least drive to the three HV stages and the quench PMOS. The same transistors at -20 C (ss_cold_fastpassives) take 3.38 ns, so heat costs about 0.6 ns. Parasitics from layout come on top of this, so the extracted channel should be run at ss_hot_low as well.
- **The gate-fall delay spans 4.67 to 9.51 ns.** The delay is set by the MIM capacitor on `late_n` and the weak PMOS that charges it, so the capacitor corner alone moves it by 0.8 ns at tt. The shortest crossing is tt_res_bcs (4.67 ns, margin 2.70 ns). At the slow end a channel stays live 9.5 ns after its gate falls. Its STOP is then ignored by the sequencer, and pixel_modes covers photons after a gate switch only at the locked corners.
- **The quench level shifter's output dips to -0.35 to -0.45 V at every crossing.** When q rises, the gate of the 20 um pull-down falls and couples the low output below ground until the 0.3 um latch PMOS lifts it. The dip is deepest at the slow and cold crossing (-0.45 V, below -0.3 V for 0.26 ns in a scratch copy of the same deck) and shallowest at ff_hot_low (-0.35 V). The deepest hot figure is -0.40 V at ss_hot_low, where a junction conducts more readily. No limit applies. The layout is to keep the shifter's drain diffusion away from the sense input.
- **The nominal trip sits 21 to 25 mV below vth.** This is the comparator's hysteresis, not an offset from mismatch. A scratch ramp of s down and back up at tt put the falling trip 22.9 mV below vth and the rising trip 14.8 mV above it, 37.7 mV of hysteresis. The offset row judges the spread over mismatch samples, which a nominal run does not show.
- **The ladder holds vth at exactly two thirds of vdd** at both resistor extremes, 360 to 440 mV below vdd. Its current moves from 4.89 uA (ss_hot_low) to 6.72 uA (tt_res_bcs). With typical resistors at tt it draws 6.05 uA (scratch run of the same deck), so the low-resistance extreme adds 0.67 uA to the analog current, well inside the 60 uA row.

## Outside the crossings

- Scratch runs of the new decks at fast_hot gave a gate-fall delay of 4.08 ns against 1.86 ns from RST to STOP (margin 2.22 ns), and -0.38 V for the quench output floor.
- We ran no mismatch at the crossings, and the pixel-level benches (holdoff, deadtime, pixel_modes, pixel_weak and mc_channel) stay at the locked corners.

# apagate datasheet

apagate is the photon-counting front end of one pixel of a solar-blind UV line-scan chip, delivered as hard IP on IHP SG13G2. The pixel holds two active-quench channels, A and B. Each channel is bonded to the anode of an external SiC avalanche photodiode (APD) whose cathode is biased 3 V above breakdown, so the diode node D of an armed channel sits at 0 V. When an avalanche pulls D up, the channel raises STOP in the 1.2 V core domain and drives D to the HV rail, which holds the diode at or below breakdown. A SystemVerilog sequencer clocked at 100 MHz holds the channel off for a programmed number of cycles and then re-arms it with an RST pulse that pulls D back to 0 V.

The pixel has two light ranges. In the weak range both channels are armed and each counts its own hold-off after a detection. In the strong range the hold-off is masked and the channels take turns under complementary 50% gating with a 200 ns period, each re-armed inside its own window.

## Block diagram

```
 APD A cathode, breakdown + 3 V
   |
 APD A --1 nH-- pad_a --+-- quench and reset driver (vddh) <== level shifters <-- q, rst_a
                        |                                                         ^
                        +-- cascode sense stage --s--> comparator --raw--> quench logic --> stop_a
                                                           ^                   ^
                                              vth = 2/3 vdd (rppd ladder)   gate_a, rst_a

 APD B --1 nH-- pad_b --- channel B, the same ------------------------------------------> stop_b

 ibias, 2 uA --> cascode bias mirror --> sense loads, comparator tails, cascode gates, keeper

 clk, 100 MHz --> sequencer (RTL) --> rst_a, rst_b, gate_a, gate_b
                      ^
   stop_a, stop_b, strong_range, holdoff[3:0], rst_n
```

Each channel contains an sg13_hv quench-and-reset driver on D, an sg13_hv cascode sense stage, a continuous-time NMOS-input comparator with a gain stage and hysteresis, the quench logic, and two cross-coupled level shifters for the quench and reset commands. The bias mirror and the threshold ladder are shared by both channels.

## Pins

| Pixel pin | Direction | Domain | Function |
|---|---|---|---|
| pad_a, pad_b | inout | 0 to vddh | diode nodes, bonded to the APD anodes |
| stop_a, stop_b | out | core | high from detection until RST, low while the gate is low |
| rst_a, rst_b | in | core | re-arm pulse, active high |
| gate_a, gate_b | in | core | low holds the channel quenched |
| ibias | in | core | reference current, 2 uA into the pixel |
| vdd, vss | supply | 1.08 to 1.32 V | analog core |
| vddh | supply | 3.0 to 3.6 V | HV, quench and reset |

| Sequencer pin | Direction | Function |
|---|---|---|
| clk | in | 100 MHz clock, both edges used |
| rst_n | in | reset, asserted asynchronously and released through two flops |
| strong_range | in | 1 selects the strong range, synchronised by two flops and taken at a period boundary |
| holdoff[3:0] | in | weak-range hold-off in cycles |
| stop_a, stop_b | in | asynchronous, from the channels |
| rst_a, rst_b | out | re-arm pulses to the channels |
| gate_a, gate_b | out | gates to the channels |

The range pin is called strong_range because `strong` is a SystemVerilog keyword.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Core supply vdd | 1.08 | 1.2 | 1.32 | V |
| HV supply vddh | 3.0 | 3.3 | 3.6 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current into ibias | | 2 | | uA |
| Clock frequency, 50% duty cycle | | 100 | | MHz |
| APD excess bias | | 3 | | V |
| APD capacitance | | 1.2 | | pF |
| Bond pad capacitance | | 0.3 | | pF |
| Bond wire inductance | | 1 | | nH |

The figures below were simulated at these corners unless a row says otherwise.

| Corner | Process | vdd (V) | vddh (V) | Temperature (C) | Resistors, capacitors, HBT |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 3.3 | 27 | typical |
| slow_cold | ss | 1.08 | 3.0 | -20 | wcs |
| fast_hot | ff | 1.32 | 3.6 | 85 | bcs |

## Electrical characteristics

Typical is the tt figure. Minimum and maximum are the extremes over the three corners, with the corner in parentheses. The netlist column says what was simulated. "Extracted" means the drawn channel extracted with capacitance only, with the bias block, the ladder and the bench logic as schematics with estimated wire loads. The runs are named as follows:

- signoff run: the whole `signoff run signoff/apagate.toml`, from the fresh-clone CI run recorded in the README.
- channel run: `signoff run signoff/apagate_channel.toml`.
- sim BENCH: `signoff sim signoff/apagate.toml BENCH --corner CORNER`, once at each corner named.
- crossings: `make crossings`, described in the Corner crossings note.

| Parameter | Min | Typ | Max | Unit | Specification limit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Avalanche onset to STOP | 1.83 (fast_hot) | 2.14 | 2.54 (slow_cold) | ns | at most 3 | extracted | signoff run, channel run |
| RST to re-armed (D within 150 mV of 0 V and STOP low) | 1.70 (fast_hot) | 1.82 | 2.13 (slow_cold) | ns | at most 10 | extracted | signoff run |
| Quench, onset to D within 150 mV of vddh | 3.79 (fast_hot) | 4.20 | 4.54 (slow_cold) | ns | | extracted | sim cycle |
| Avalanche length, onset to a current below 100 uA | 3.25 (fast_hot) | 3.83 | 4.72 (slow_cold) | ns | | extracted, bench diode | sim cycle |
| Charge from vddh per avalanche | 1.04 (slow_cold) | 1.79 | 2.55 (fast_hot) | pC | | extracted | sim cycle |
| Charge from the APD cathode per avalanche | 4.08 (fast_hot) | 4.25 | 4.42 (slow_cold) | pC | | extracted, bench diode | sim cycle |
| Comparator falling trip below vth | 19.95 (slow_cold) | 20.65 | 23.05 (fast_hot) | mV | | comparator, bias and ladder schematics | sim noise |
| Comparator input-referred noise, 1 kHz to 1 GHz | 0.75 (slow_cold) | 0.89 | 1.06 (fast_hot) | mV rms | | comparator, bias and ladder schematics | sim noise |
| Comparator input-referred noise density at 100 MHz | 19.8 (slow_cold) | 23.3 | 27.6 (fast_hot) | nV/√Hz | | comparator, bias and ladder schematics | sim noise |
| Comparator threshold offset sigma, 30 fixed-seed samples at tt, 1.08 V, -20 C | | 7.09 | | mV | at most 12 | comparator schematic | signoff run |
| Detection and re-arm in 30 fixed-seed mismatch samples at tt, 1.08 V, -20 C, worst figure of merit | 2.07 | | | | at least 1 | extracted | signoff run |
| Level shifter delay at slow_cold, rising and falling | | | 0.77 and 0.22 | ns | | level shifter schematic | sim level_shifter |
| Driver alone at slow_cold, RST to D within 150 mV of 0 V | | | 1.89 | ns | | driver and level shifter schematics | sim driver |

The noise figures are estimates from .noise, as the Comparator noise section explains. The sim cycle and sim noise runs were made once at each corner in the work tree and are not part of a sign-off run.

We also ran each block's shortest bench at six crossings of process, supply, temperature and passives outside the locked corners. The worst avalanche to STOP there is 2.68 ns on the extracted channel, and the driver's quench with no avalanche takes 4.01 ns on the driver schematic, both at ss, 1.08 V and 85 C (crossings).

Both channels are armed and detect a photon after the supplies ramp in either order and the sequencer leaves reset, at all three corners (signoff run, extracted). No photon was missed and no extra STOP was seen over a run of weak, strong and weak light with light across both range changes, at any corner (signoff run, extracted, sequencer co-simulated).

## Detection

The detection ratio is taken on the real-number model of the pixel (doc/model.md) with the sequencer RTL around it, on 12,000 photons of seeded Poisson light in each range. Each photon goes to the diode that is armed, A first when both are, and counts when it draws a STOP. The model's timing comes from short decks of the extracted pixel at each corner.

| Parameter | tt | slow_cold | fast_hot | Unit | Specification limit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Detection, weak range at 1 Mcps | 99.69 (99.58 to 99.78) | 99.69 (99.58 to 99.78) | 99.70 (99.59 to 99.78) | % | at least 90 | model | signoff run |
| Detection, strong range at 5 Mcps | 95.14 (94.74 to 95.51) | 94.85 (94.44 to 95.23) | 95.26 (94.86 to 95.62) | % | at least 90, stretch 95 | model | signoff run |
| Mean dead time, strong range, transistors | 12.00 | 12.89 | 11.60 | ns | | extracted, sequencer co-simulated | signoff run |
| Mean dead time, strong range, model | 12.25 | 12.88 | 11.84 | ns | | model | signoff run |
| Mean dead time, weak range, transistors and model | 74.25, 74.25 | 74.64, 74.63 | 74.09, 74.09 | ns | | extracted and model | signoff run |
| Model against transistors, larger error of the two means | 2.06 | 0.06 | 2.14 | % | at most 5 | model and extracted | signoff run |

The 95% Wilson interval is given in brackets. The stretch figure of 95% in the strong range is met at tt and fast_hot and missed by 0.15 points at slow_cold, where the mean dead time is longest. In the weak range a photon is lost only while both channels are dead, so the ratio stays near 99.7%.

![Detection ratio against photon rate on the model, both ranges, three corners](detection.png)

The curve comes from `make detection`, which sweeps the rate from 0.1 to 20 Mcps with 12,000 photons a point (doc/detection.md, plotted by doc/plots/detection.gp). Each point has its own seed, so the sweep's points at 1 and 5 Mcps differ from the rows above by the spread of the light itself. At 5 Mcps in the strong range the sweep gives 94.33% at tt (seed 105), and eight seeds at tt, the row's seed among them, gave 94.33 to 95.14% with a mean of 94.69% (a scratch run of the model with model/apagate_pixel_tt.params), so the stretch figure of 95% is not held as met. Above about 10 Mcps the strong range detects more than the weak range, because its in-window re-arm takes about 12 ns against the weak range's hold-off of about 75 ns.

## Timing

Times are taken from the clock edges at the sequencer, and its clock-to-output delay comes on top. The simulated figures include the co-simulation's clock-to-output, bridges and buffers.

### Weak range

Both gates stay high. The sequencer samples STOP on rising edges through a two-flop synchroniser and asserts RST on a falling edge (code - 0.5) cycles after the rising edge that first samples STOP high. RST lasts one cycle (10 ns). Because STOP arrives at any phase of the clock, the hold-off from STOP to RST spans one cycle.

The hold-off code is the input holdoff[3:0]. The RTL reads it directly and holds no copy, so the chip must drive it. Codes 2 to 15 are legal, and codes 0 and 1 act as 2. The code is taken when a detection is sampled, so a change applies from the next detection.

| holdoff[3:0] | STOP to RST from the RTL (ns) | Simulated at tt, slow_cold, fast_hot (ns) |
|---|---|---|
| 0, 1 | as code 2 | |
| 2 | 15 to 25 | rule met to 2 ps on the model with the tt parameters (seq_bench) |
| 7 (normal use) | 65 to 75 | 66.0 to 75.5, 65.7 to 75.2, 65.7 to 75.2 |
| 15 | 145 to 155 | rule met to 2 ps on the model with the tt parameters (seq_bench) |

The specification's hold-off of 60 to 80 ns applies to code 7. The simulated spans cover a sweep of the STOP phase over the clock period on both channels, including one photon during RST (signoff run, extracted channel with the sequencer co-simulated). With code 7 the dead time from onset to re-armed is the sum of the STOP delay, the hold-off and the re-arm, about 70 to 80 ns at tt.

### Strong range

The gates alternate over a period of 20 cycles (200 ns).

| Gate | Strong range | Weak range | During reset |
|---|---|---|---|
| gate_a | high in cycles 0 to 9 | high | low |
| gate_b | high in cycles 10 to 19 | high | low |

| RST | Rises | Falls |
|---|---|---|
| Pre-arm A | rising edge that starts cycle 19 | falling edge in cycle 0 |
| Pre-arm B | rising edge that starts cycle 9 | falling edge in cycle 10 |
| In-window re-arm | second clock edge of either polarity after STOP rises | half a cycle later |

The pre-arm lasts 15 ns, and the gate is already high when it falls. STOP is sampled on both clock edges, so the re-arm follows STOP by more than 5 ns and at most 10 ns, which leaves the quench at least half a cycle. A re-arm that would rise on or after the falling edge of the channel's gate is dropped, and the channel waits for its pre-arm. A channel whose gate is low is held quenched, its STOP is held low, and the sequencer ignores it.

The dead time from onset to re-armed spans 9.0 to 15.9 ns at tt over a sweep of photon phases that includes photons during the in-window RST. The worst photon gives 15.9 ns at tt, 16.2 ns at slow_cold and 15.7 ns at fast_hot, against the specification's 20 ns (signoff run, extracted channel with the sequencer co-simulated).

### Photons during RST

RST never waits on STOP. A photon that lands during RST avalanches into the reset device, is quenched when RST falls and raises a fresh STOP, which the sequencer treats as a new detection.

### Reset and range changes

While rst_n is low every sequencer output is low, so both channels are held quenched. The release passes through two flops, and the first period boundary is the third rising edge after rst_n rises. At that boundary each channel whose gate is high receives a fixed RST of one cycle. The outputs are unknown before the first reset, so rst_n must be low when the clock starts.

The range pin is taken at the period boundary, the rising edge that starts cycle 0. At a boundary where the range changes, a fixed RST of one cycle goes only to a channel whose gate is high after the boundary and that is not armed, that is, one that has fired and is waiting for its re-arm. An armed channel gets no RST there, because a photon in flight would have its avalanche cut and would raise STOP twice, and a STOP that it raises just before the boundary is re-armed by the rule of the new range. On entering the strong range B's gate falls, and B is re-armed by its own pre-arm 90 ns later. The sequencer note (doc/sequencer.md) gives the exact test for armed. Light across both range changes, with photons 1.2 and 1.7 ns before each boundary, draws no missed photon and no extra STOP (signoff run, pixel_modes).

## Sequencer

The sequencer is synthesisable SystemVerilog (rtl/apagate_sequencer.sv) for the chip's standard-cell area. Its self-checking bench runs it around the pixel model with the tt parameters, through both ranges and both range changes, with photons during RST, at the gate switches and 1.5 ns before each boundary, and with hold-off codes 2, 7 and 15. It checks each RST against the rule of its range to within 2 ps, the length of every hold-off and in-window RST, that RST never reaches a diode during its avalanche, and that every avalanche draws exactly one STOP.

| Figure | Result | Limit | Run |
|---|---|---|---|
| Sequencer bench failures around the pixel model | 0 of 398 checks | 0 | signoff run (seq_bench) |
| Outputs unknown from one cycle after reset, in Icarus | 0 | 0 | signoff run (seq_reset) |
| Route violations after the stock OpenROAD flow | 0 | 0 | signoff run (seq_flow) |
| Worst setup slack, slow and fast corners with a 5% derate | 0.891 ns | at least 0 | signoff run (seq_flow) |
| Worst hold slack, slow and fast corners with a 5% derate | 0.111 ns | at least 0 | signoff run (seq_flow) |
| Cell area | 4037 um2 | | make flow |
| Power from the flow's report_power, default switching activity | 0.35 mW (slow Liberty, 1.08 V), 0.54 mW (fast Liberty, 1.32 V) | reported, not bound | make flow |

The power figures are the stock flow's static estimate with its default activities and are not a simulated current.

## Current budget

| Supply | Figure | Limit | Condition | Netlist | Run |
|---|---|---|---|---|---|
| vdd, analog average per pixel | 54.78 uA | at most 60 uA | tt, weak range, 20 us of 1 Mcps Poisson light (24 photons) | extracted | signoff run |
| vddh, average | 2.16 uA | reported, not bound | same run | extracted | signoff run |
| Sequencer | 0.35 to 0.54 mW, estimate | reported, not bound | stock flow's report_power at the slow and fast Liberty corners, default activity | routed netlist | make flow |

The sequencer's figure is the flow's static estimate, not a simulated current. The HV figure agrees with the charge of one cycle, since 24 photons of 1.79 pC in 20 us give 2.15 uA. At other light levels the HV current is about 1.8 uA per Mcps at tt, 1.0 uA per Mcps at slow_cold and 2.5 uA per Mcps at fast_hot, and the static HV current is below 0.01 uA at all three corners (sim cycle). The APD bias supply delivers the cathode charge, 4.1 to 4.4 uA per Mcps on each channel.

## One quench and re-arm cycle

![One photon on channel A in the weak range, extracted channel at tt](cycle.png)

The picture shows one photon on channel A at 50 ns and the hold-off RST at 120 ns in the weak range, with channel B armed and dark (sim cycle at tt, bench/cycle.spice, plotted by doc/plots/cycle.gp). The avalanche lifts D toward the cathode, s falls, and STOP rises 2.1 ns after the onset. The driver then takes D to vddh. During RST the reset device pulls D to 0 V and the sense node is precharged, so STOP falls about 0.3 ns after RST rises and D settles 1.8 ns after it.

Each charge is the current of its source integrated from 1 ns before the onset to 40 ns after RST rises, less the idle current of the 25 ns before the photon. The cathode figure is the charge carried by the avalanche itself, because the displacement current of the diode capacitance cancels over the cycle. The HV figure holds the pull of D up to vddh, the switching of the driver and level shifters, and the keeper current during the hold-off.

## Comparator noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator's noise is an estimate from .noise at a DC bias point. The bench (bench/noise.spice) drives s from an ideal source with the ladder and the bias block in place, finds the falling trip with a DC sweep from the armed side, and biases s 1 mV above it, where raw is still low and the gain stage sits between its rails. The noise is taken at the gain-stage output and referred to s. It holds the noise of the comparator, the ladder and the bias block, but not that of the sense stage.

| Corner | Input-referred noise, 1 kHz to 1 GHz (mV rms) | Density at 100 MHz (nV/√Hz) |
|---|---|---|
| tt | 0.89 | 23.3 |
| slow_cold | 0.75 | 19.8 |
| fast_hot | 1.06 | 27.6 |

The band reaches 1 GHz because the comparator resolves a falling s in about a nanosecond, so the figure errs on the high side. The white density grows in proportion to absolute temperature (253, 300 and 358 K), as expected for an input pair in weak inversion at a fixed tail current. In a scratch run of the same circuit at tt, flicker noise dominated below about 15 MHz, and the input pair and its PMOS mirror gave most of the total. The noise is about a twentieth of the 20 to 23 mV hysteresis and an eighth of the offset sigma, so it moves the trip point far less than mismatch does.

## Layout

| Item | Figure | Run |
|---|---|---|
| Drawn channel area | 2146 um2 (32.4 um by 66.2 um) | channel run |
| DRC errors in the kit's KLayout deck | 0 | channel run |
| LVS | match | channel run |

The channel (driver, sense stage, comparator, quench logic and both level shifters) is drawn. The bias block and the ladder are not drawn yet, so the pixel's area is not known.

## Bonding and biasing the APD

- Bond each APD anode to its pad (pad_a or pad_b) with a short wire. The design was simulated with 1 nH and 0.2 ohm of bond wire and 0.3 pF of pad, and with no other wire. The wire rings against the pad and diode capacitance at about 10 GHz after each re-arm, and the re-arm figures include that ringing.
- Bias the cathodes from a decoupled DC supply at breakdown plus 3 V. It must deliver the cathode charge of each avalanche, about 4.3 pC.
- Keep vddh at or above the excess bias. A quenched diode has D at vddh, so its bias is breakdown plus the excess minus vddh. At the lowest vddh of 3.0 V with 3 V of excess, a quenched diode sits at breakdown.
- Feed ibias from a 2 uA current source into the pixel.
- The supplies can come up in either order. Hold rst_n low until both supplies and the clock are running, so that both channels stay quenched, and then release it. The first boundary re-arms both channels in the weak range.
- Drive holdoff[3:0] with 7 for the specification's hold-off of 60 to 80 ns, from a register that resets to 7, because the sequencer holds no copy of it.

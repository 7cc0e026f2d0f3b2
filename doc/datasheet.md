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

Each channel contains an sg13_hv quench-and-reset driver on D with a direct quench trigger from the pad and a core-driven release of the reset device, an sg13_hv cascode sense stage, a continuous-time NMOS-input comparator with a gain stage and hysteresis, the quench logic, and two cross-coupled level shifters for the quench and reset commands. The bias mirror and the threshold ladder are shared by both channels.

## Pins

| Pixel pin | Direction | Domain | Function |
|---|---|---|---|
| pad_a, pad_b | inout | 0 to vddh | diode nodes, bonded to the APD anodes |
| stop_a, stop_b | out | core | high from detection until RST, low while the gate is low. The STOP figures are taken with the pixel's 5 fF route estimate and one inverter (PMOS 1 um, NMOS 0.5 um, both 0.13 um long) as the load, and more load lengthens STOP |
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
- make quench and make offrow: the targets that CI runs before the sign-off, in the same fresh-clone CI run; make quench runs sim cycle at the three corners, make offrow the level shifter and driver benches at slow_cold.
- crossings: `make crossings`, described in the Corner crossings note (doc/corners.md).
- powerup: `make powerup`, described in the same note.

| Parameter | Min | Typ | Max | Unit | Specification limit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Avalanche onset to STOP, worst of 22 photons | 2.02 (fast_hot) | 2.33 | 2.70 (slow_cold) | ns | at most 3 | extracted | signoff run, channel run |
| RST to re-armed (D within 150 mV of 0 V and the comparator's output low, held 5 ns) | 2.64 (fast_hot) | 2.85 | 3.39 (slow_cold) | ns | at most 10 | extracted | signoff run |
| Photon 0.5 ns after RST falls, onset to STOP | 1.76 (fast_hot) | 2.06 | 2.51 (slow_cold) | ns | | extracted | signoff run |
| Quench, onset to D within 150 mV of vddh | 1.48 (fast_hot) | 1.55 | 1.61 (slow_cold) | ns | project row: at most 2.3 | extracted | signoff run, make quench |
| Avalanche length, onset to a current below 100 uA | 1.23 (fast_hot) | 1.37 | 1.70 (slow_cold) | ns | | extracted, bench diode | make quench |
| Quench trigger's trip voltage on the pad | 1.21 (fast_hot) | 1.23 | 1.26 (slow_cold) | V | | extracted | make quench |
| Charge from vddh per cycle, onset to 40 ns after the re-arm's RST | 4.01 (slow_cold) | 4.98 | 5.93 (fast_hot) | pC | | extracted | make quench |
| Charge from the APD cathode per avalanche | 2.40 (fast_hot) | 2.51 | 2.69 (slow_cold) | pC | project row: at most 3.2 (its quench bench gives 2.38 to 2.67, signoff run) | extracted, bench diode | make quench |
| Comparator falling trip below vth | 19.95 (slow_cold) | 20.65 | 23.05 (fast_hot) | mV | | comparator, bias and ladder schematics | sim noise |
| Comparator input-referred noise, 1 kHz to 1 GHz | 0.75 (slow_cold) | 0.89 | 1.06 (fast_hot) | mV rms | | comparator, bias and ladder schematics | sim noise |
| Comparator input-referred noise density at 100 MHz | 19.8 (slow_cold) | 23.3 | 27.6 (fast_hot) | nV/√Hz | | comparator, bias and ladder schematics | sim noise |
| Comparator threshold offset sigma, 30 fixed-seed samples at tt, 1.08 V, -20 C | | 7.35 | | mV | at most 12 | comparator schematic | signoff run |
| Detection and re-arm in 30 fixed-seed mismatch samples at tt, 1.08 V, -20 C, worst figure of merit | 2.07 | | | | at least 1 | extracted | signoff run |
| Level shifter delay at slow_cold, rising and falling | | | 1.03 and 0.22 | ns | | level shifter schematic | make offrow |
| Driver alone at slow_cold, RST to D within 150 mV of 0 V, and q to D within 150 mV of vddh | | | 2.57 and 2.52 | ns | | driver and level shifter schematics | make offrow |

The noise figures are estimates from .noise, as the Comparator noise section explains. The sim noise runs were made once at each corner in the work tree before the quench trigger was added. Since then the comparator and the ladder are unchanged, and the bias block gained only a MIM capacitor on vcas, which feeds the sense stage's cascodes and not the comparator that the noise bench drives from s; the runs are not part of a sign-off run. The make quench and make offrow figures are printed by CI but judged by no row.

We also ran each block's shortest bench at six crossings of process, supply, temperature and passives outside the locked corners. The worst avalanche to STOP there is 2.87 ns on the extracted channel, and the driver's quench with no avalanche takes 3.06 ns on the driver schematic, both at ss, 1.08 V and 85 C (crossings).

Both channels are armed and detect a photon after the supplies ramp in either order and the sequencer leaves reset, and after vddh ramps over 1 us with vdd at 0, at all three corners (signoff run, extracted). No photon was missed and no extra STOP was seen over a run of weak, strong and weak light with light across both range changes, at any corner (signoff run, extracted, sequencer co-simulated).

## Quench trigger

Each driver quenches the diode by itself as soon as the pad rises. The trigger, an HV NMOS with its gate on the pad (6 um), pulls the gate of the driver's first HV stage low once the pad passes its trip voltage, so the 40 um quench PMOS turns on through two HV stages without waiting for the comparator, the quench logic and the shifter. The comparator's path then holds the quench through q and the quench shifter, as before. Two series HV NMOS disable the trigger: one gated by reset_n, off from RST's rise, and one gated by settled, which a 0.3 um by 4 um PMOS charges into a MIM capacitor after RST falls, so the trigger never fights the reset device or the ringing after the re-arm. When RST falls, a release device (a 32 um HV NMOS on the reset device's gate, driven by a core inverter of RST in the quench logic) lets the reset device go without waiting for the reset shifter and the driver's HV stages: its gate falls through half of vddh 0.37 ns after RST falls at the pin at ss, 1.08 V, 85 C, against 0.77 ns through the shifter alone (scratch runs of the extracted netlist). A photon in that window, like a photon during RST, is quenched through the comparator, and every row holds for it.

| Parameter | tt | slow_cold | fast_hot | Goal | Run |
|---|---|---|---|---|---|
| Onset to D within 150 mV of vddh | 1.55 | 1.61 | 1.48 | ns: at most 1.8 at tt and 2.3 at slow_cold | make quench |
| Onset to the avalanche below 100 uA | 1.37 | 1.70 | 1.23 | ns: the same | make quench |
| Charge from the cathode per avalanche | 2.51 | 2.69 | 2.40 | pC: at most 2.8 at tt and 3.2 at slow_cold | make quench |
| Trip voltage on the pad | 1.23 | 1.26 | 1.21 | V | make quench |

Every goal is met. Before the trigger, D reached vddh 3.8 to 4.5 ns after onset and the cathode gave 4.1 to 4.4 pC, after the bench avalanche had ended by itself. The project's rows quench_time (at most 2.3 ns) and quench_charge (at most 3.2 pC) hold the slow_cold goals at every corner, so a dead trigger fails CI; the planted fault trigger_enable_phase, the enable taken from the wrong phase of the reset chain, is caught by quench_time.

### Bench diode range

The bench diode's 1 kohm spreading resistance and 100 uA latching current are the bench's assumptions, not the specification's, and the STOP delay depends on the first. The STOP row holds from 0.5 kohm to about 1.5 kohm at every corner: at 2 kohm it gives 2.83, 3.27 and 2.46 ns at tt, slow_cold and fast_hot, and at 3 kohm 3.30, 3.81 and 2.88 ns (crossings). The quench goals hold from 0.5 to about 1.5 kohm, except the charge goals at 0.5 kohm (3.05 pC at tt, 3.27 pC at slow_cold), where the stronger avalanche delivers more before the quench. The latching current from 50 to 200 uA moves the avalanche's end by 60 ps at tt. A diode with more than about 1.5 kohm of series resistance needs the STOP row checked again.

### HV stress

vddh reaches 3.6 V at fast_hot, and every HV device that blocks vddh sees it. The kit's SG13G2 HV MOS model cards give 3.3 V as the maximum drain-source voltage and 3.0 V for |Vgs|, |Vgd| and |Vds| in their safe-operating-area check. The peaks over the pixel's 150 HV devices are these (crossings, sim hv_stress on the extracted channel):

| Corner | vddh (V) | Peak Vgs, Vgd, Vds (V) | Pad, lowest and highest (V) | Quench shifter output, lowest (V) |
|---|---|---|---|---|
| tt | 3.3 | 3.66, 3.46, 3.66 | -0.022, 3.345 | -0.045 |
| slow_cold | 3.0 | 3.20, 3.12, 3.20 | -0.014, 3.038 | -0.041 |
| fast_hot | 3.6 | 4.04, 3.84, 4.04 | -0.025, 3.651 | -0.060 |

So the pixel stresses its HV devices beyond the kit's stated figures: at fast_hot 142 of the 150 devices exceed 3.3 V, and at tt 142 exceed 3.0 V. This is a stress of the specification's 3.6 V supply, not a margin, and no lifetime check was run. The worst is 4.04 V across the quench shifter's latch PMOS, whose released side still dips below vss at fast_hot, then 3.89 V across the reset shifter's latch PMOS and the driver's second reset stage. The quench command itself, the quench shifter's output, dipped to -0.36 V before and now stays within 60 mV of vss.

### Power-up without vdd

While vdd is absent each level shifter's no-supply detector pulls its output to the safe side, so the quench is on and the reset device off whatever vddh does, and the supplies may come up in either order. The start-up row ramps vddh over 1 us with vdd at 0 at each corner: both pads stay within 150 mV of vddh, the vddh current peaks at 673, 651 and 621 uA at tt, slow_cold and fast_hot during the ramp and is 12 to 21 nA after it (signoff run). `make powerup` ramps vddh over 1 ms at fast_hot and at ss, 3.0 V, 85 C with 30 mismatch samples each: every sample is set right by the time vddh passes 1 V, and the vddh current is 0.7 to 4.4 nA after the ramp and at most 11.3 uA during it (powerup, run before the release device was added, doc/corners.md). At 0.3 V of vddh most latches still lean the wrong way (23 of 30 samples at fast_hot and 30 of 30 at the other corner), and the no-supply pull-down sets every one by 1 V. Ramps from 1 us to 1 ms were simulated; a faster vddh ramp was not.

## Detection

The detection ratio is taken on the real-number model of the pixel (doc/model.md) with the sequencer RTL around it, on 12,000 photons of seeded Poisson light in each range. Each photon goes to the diode that is armed, A first when both are, and counts when it draws a STOP. The model's timing comes from short decks of the extracted pixel at each corner.

| Parameter | tt | slow_cold | fast_hot | Unit | Specification limit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Detection, weak range at 1 Mcps | 99.69 (99.58 to 99.78) | 99.68 (99.57 to 99.77) | 99.69 (99.58 to 99.78) | % | at least 90 | model | signoff run |
| Detection, strong range at 5 Mcps | 94.82 (94.41 to 95.20) | 94.49 (94.07 to 94.89) | 94.95 (94.54 to 95.33) | % | at least 90, stretch 95 | model | signoff run |
| Mean dead time, strong range, transistors | 13.06 | 14.19 | 12.54 | ns | | extracted, sequencer co-simulated | signoff run |
| Mean dead time, strong range, model | 13.32 | 14.18 | 12.80 | ns | | model | signoff run |
| Mean dead time, weak range, transistors and model | 75.33, 75.32 | 75.93, 75.94 | 75.05, 75.05 | ns | | extracted and model | signoff run |
| Model against transistors, larger error of the two means | 1.93 | 0.06 | 2.06 | % | at most 5 | model and extracted | signoff run |

The 95% Wilson interval is given in brackets. The model error of 1.93% at tt and 2.06% at fast_hot is one photon of the strong record, on B at 203.0 ns, whose STOP lands within about 20 ps of a sampling edge and is sampled one edge later in the model than on the transistors (doc/design_notes.md). The stretch figure of 95% in the strong range is missed at every corner, by 0.05 to 0.51 points. The reset device turns on about 1 ns later than in the pixel before the quench trigger, which lengthens the mean strong dead time by about 1 ns; before the trigger the figures were 95.14, 94.85 and 95.26%. In the weak range a photon is lost only while both channels are dead, so the ratio stays near 99.7%.

![Detection ratio against photon rate on the model, both ranges, three corners](detection.png)

The curve comes from `make detection`, which sweeps the rate from 0.1 to 20 Mcps with 12,000 photons a point on model parameters taken from the extracted pixel at each corner (doc/detection.md, plotted by doc/plots/detection.gp; 11 min 13 s on 8 cores). Each point has its own seed, so the sweep's points at 1 and 5 Mcps differ from the rows above by the spread of the light itself. At 5 Mcps in the strong range the sweep gives 93.95% at tt (seed 105) against the row's 94.82%. Eight seeds at tt gave 94.33 to 95.14% on the model parameters before the quench trigger (a scratch run), and that spread was not taken again. At 10 Mcps and above the strong range detects more than the weak range, because its in-window re-arm takes about 13 ns against the weak range's hold-off of about 75 ns.

## Timing

Times are taken from the clock edges at the sequencer, and its clock-to-output delay comes on top. The simulated figures include the co-simulation's clock-to-output, bridges and buffers.

### Weak range

Both gates stay high. The sequencer samples STOP on rising edges through a two-flop synchroniser and asserts RST on a falling edge (code - 0.5) cycles after the rising edge that first samples STOP high. RST lasts one cycle (10 ns). Because STOP arrives at any phase of the clock, the hold-off from STOP to RST spans one cycle.

The hold-off code is the input holdoff[3:0]. The RTL reads it directly and holds no copy, so the chip must drive it. Codes 2 to 15 are legal, and codes 0 and 1 act as 2. The code is taken when a detection is sampled, so a change applies from the next detection.

| holdoff[3:0] | STOP to RST from the RTL (ns) | Simulated at tt, slow_cold, fast_hot (ns) |
|---|---|---|
| 0, 1 | as code 2 | |
| 2 | 15 to 25 | rule met to 2 ps on the model with the tt parameters (seq_bench) |
| 7 (normal use) | 65 to 75 | 65.9 to 75.5, 65.6 to 75.1, 65.7 to 75.2 |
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

The dead time from onset to re-armed spans 10.9 to 14.7 ns at tt over four placements in the 5 ns sampling interval, two in each window of four, and, in every other window, a second photon about 1 ns before the in-window RST falls. The worst of the 10 photons gives 14.7 ns at tt, 15.3 ns at slow_cold and 14.4 ns at fast_hot, against the specification's 20 ns (signoff run, extracted channel with the sequencer co-simulated). These ten photons land after the pre-arm. A photon in the first 5 ns of a window is held by the pre-arm until it falls, so its dead time is longer, and these figures do not cover it.

### Photons during RST

RST never waits on STOP. A photon that lands during RST avalanches into the reset device, is quenched when RST falls and raises a fresh STOP, which the sequencer treats as a new detection. The quench trigger is disabled from RST's rise until about 8 to 10 ns after RST falls, so such a photon, and one just after RST, is quenched through the comparator. The stop bench places four photons on each channel 0.02 to 0.35 ns after its own RST falls at the pin, and the worst of them draws STOP 2.16 ns after its onset at tt, 2.71 ns at slow_cold and 1.83 ns at fast_hot (signoff run, stop), and 2.85 ns at ss, 1.08 V, 85 C (crossings). A photon 0.5 ns after RST falls draws STOP 2.06 ns after its onset at tt, 2.51 ns at slow_cold and 1.76 ns at fast_hot (signoff run, rearm).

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
| vdd, analog average per pixel | 55.05 uA | at most 60 uA | tt, weak range, 20 us of 1 Mcps Poisson light (24 photons) | extracted | signoff run |
| vddh, average | 18.02 uA | reported, not bound | same run | extracted | signoff run |
| vddh, idle | 12.1 uA (tt), 10.5 uA (slow_cold), 13.0 uA (fast_hot) | reported, not bound | pixel armed and dark, weak range | extracted | make quench |
| Sequencer | 0.35 to 0.54 mW, estimate | reported, not bound | stock flow's report_power at the slow and fast Liberty corners, default activity | routed netlist | make flow |

The sequencer's figure is the flow's static estimate, not a simulated current. The idle HV current is the four level shifters' no-supply detectors, about 3 uA each at tt with vdd up (a scratch operating point of one quench and one reset shifter, 6.0 uA for the two); the pixel before them drew below 0.01 uA idle. The HV average agrees with the idle current and the charge of one cycle, since 12.1 uA and 24 photons of 4.98 pC in 20 us give 18.0 uA. At other light levels the HV current rises by about 5.0 uA per Mcps at tt, 4.0 uA per Mcps at slow_cold and 5.9 uA per Mcps at fast_hot (make quench). The APD bias supply delivers the cathode charge, 2.4 to 2.7 uA per Mcps on each channel.

## One quench and re-arm cycle

![One photon on channel A in the weak range, extracted channel at tt](cycle.png)

The picture shows one photon on channel A at 50 ns and the hold-off RST at 120 ns in the weak range, with channel B armed and dark (sim cycle at tt, bench/cycle.spice, made by make plots and plotted by doc/plots/cycle.gp). The avalanche lifts D toward the cathode and s falls. 0.84 ns after the onset the pad passes the trigger's 1.23 V, the kink in D, and the driver takes D to within 150 mV of vddh 1.55 ns after the onset, before STOP rises about 2.1 ns after it. During RST the reset device pulls D to 0 V and the sense node is precharged, so STOP falls about 0.3 ns after RST rises and D settles 2.85 ns after it.

Each charge is the current of its source integrated from 1 ns before the onset to 40 ns after RST rises, less the idle current of the last 25 ns of the record, 45 ns after the re-arm. The cathode figure is the charge carried by the avalanche itself, because the displacement current of the diode capacitance cancels over the cycle. The HV figure holds the pull of D up to vddh, the switching of the driver and level shifters, the keeper current during the hold-off, and the recharge of the trigger enable's MIM after the re-arm.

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
| Drawn channel area | 3404 um2 (33.2 um by 102.6 um) | channel run |
| DRC errors in the kit's KLayout deck | 0 | channel run |
| LVS | match | channel run |

The channel (driver, sense stage, comparator, quench logic and both level shifters) is drawn. The pad devices are guarded as an I/O: the reset NMOS and the keeper sit in a p+ ring to vss inside an n-well ring to vddh, and the quench PMOS has its own n-well with an n+ ring inside a p+ ring, apart from the driver and shifter well; every ring is strapped to its supply on all four sides. vcas runs at the far end of the channel from the pad, with supply lanes between, and the comparator's high-impedance verticals run between supply shields. The layout script checks the spacing of every pair of Metal3 verticals of different nets whose spans overlap before it writes the GDS. The bias block and the ladder are not drawn yet, so the pixel's area is not known. Current density in the pad straps was not checked, since the extraction holds capacitance only.

## Bonding and biasing the APD

- Bond each APD anode to its pad (pad_a or pad_b) with a short wire. The design was simulated with 1 nH and 0.2 ohm of bond wire and 0.3 pF of pad, and with no other wire. The wire rings against the pad and diode capacitance at about 10 GHz after each re-arm, and the re-arm figures include that ringing.
- Choose an APD whose series (spreading) resistance is at most about 1.5 kohm: the STOP row holds from 0.5 to about 1.5 kohm at every corner and misses at slow_cold with 2 kohm (Quench trigger section).
- Bias the cathodes from a decoupled DC supply at breakdown plus 3 V. It must deliver the cathode charge of each avalanche, about 2.5 pC with the 1 kohm bench diode.
- Keep vddh at or above the excess bias. A quenched diode has D at vddh, so its bias is breakdown plus the excess minus vddh. At the lowest vddh of 3.0 V with 3 V of excess, a quenched diode sits at breakdown.
- Feed ibias from a 2 uA current source into the pixel.
- The supplies can come up in either order, and vddh may ramp while vdd is absent; ramps from 1 us to 1 ms were simulated. Hold rst_n low until both supplies and the clock are running, so that both channels stay quenched, and then release it. The first boundary re-arms both channels in the weak range.
- Drive holdoff[3:0] with 7 for the specification's hold-off of 60 to 80 ns, from a register that resets to 7, because the sequencer holds no copy of it.

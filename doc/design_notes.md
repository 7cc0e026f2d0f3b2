# Design notes

These notes record where the design left the plan and each design failure met on the way, with its cause and fix. Figures name the run that made them. "sim BENCH CORNER" means `signoff sim signoff/apagate.toml BENCH --corner CORNER`. Before the channel was drawn that ran the schematics with estimated wire loads, and since then it runs the extracted channel with the bias block and the ladder as schematics. A "scratch run" is a deck outside the project, and its figure is marked so.

## Simulation setup

- Every deck runs with method gear, reltol 1e-3 and xtrtol 7, set once in signoff/apagate.toml (see CI time below for xtrtol).
- The kit's MOS subcircuits compute as, ad, ps and pd from w and ng when they are left at 0. This was checked in ngspice for sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos, including ng = 4, so the schematics give no junction areas.
- Estimated wire loads are plain capacitors of 1 to 5 fF, each labelled. The leaves of the drawn channel lost theirs, and the channel is simulated as extracted (capacitance only). The bias block and the ladder keep their estimates, and the STOP route from the channel to the sequencer keeps a 5 fF estimate in spice/apagate_pixel.spice.
- The extraction slows the long benches by about 1.9 times. Before every row moved to the extracted channel, pixel_weak at tt took 10 min 10 s of CPU on the schematics (sim pixel_weak tt, 54.61 uA, no photon missed) and 19 min 7 s with the channel extracted from an earlier drawn cut with longer comparator wiring (the same bench in a copy of the project, 54.82 uA, no photon missed). The machine was shared with other runs during both, so the wall times (10 min 20 s and 19 min 22 s) are only a guide.
- The whole of `bash .ci/run` in a fresh clone took 28 min 50 s of wall time on 8 cores with the model, its planted fault and the sequencer's flow, 37 min 39 s and 39 min 56 s with the quench trigger, and 73 min 29 s with about 500 CPU-minutes in a later run that shared the machine. CI time below gives where the time went and what brought it down.
- The sequencer reaches the channels through dac_bridge outputs with 100 ps edges and two kit inverters each, and every bench-driven RST and GATE passes through the same buffer. The bench logic has its own supply, so the analog current is the pixel's alone.

## CI time

CI must land on a machine of two cores as well as on this one of eight, so the whole of `bash .ci/run` must stay within 180 CPU-minutes and, on 8 cores, within 30 minutes. Before any change we ran each bench alone at tt (sim BENCH tt, up to eight simulations at once on the 8 cores) and read ngspice's own CPU time and time points, which every deck now prints after its analysis:

| Bench | CPU (s) | Time points | What it holds |
|---|---|---|---|
| pixel_modes | 1728 | 319,841 | 8 us in four pieces |
| pixel_weak | 1675 | 304,046 | 21.5 us in five pieces, 4 us of them prerolls |
| deadtime | 1101 | 214,179 | 40 photons, 1760 ns |
| model | 814 | 139,527 | five decks, rerun at every corner by its planted fault |
| holdoff | 489 | 91,665 | 21 photons, 2000 ns |
| startup | 207 | 17,394 | two pixels, 1550 ns |
| stop | 69 | 12,813 | no sequencer |
| mc_channel | 12 to 24 a sample | about 2,780 a sample | 30 samples, no sequencer |

Four things set the cost.

- **ngspice tightens every deck that holds the sequencer.** With any XSPICE device in the deck (the sequencer's d_cosim and its bridges) ngspice cuts trtol from 7 to 1 and says so in the log, so the deadtime, holdoff, startup, pixel and model decks ran with a truncation tolerance seven times tighter than the stop, rearm, quench and mismatch decks. On the 470 ns dead-time deck at tt, xtrtol 1, 2, 3 and 7 gave 54,519, 34,269, 24,231 and 12,465 time points (300, 180, 147 and 78 s of CPU) and a worst dead time of 14.673, 14.680, 14.679 and 14.708 ns. trtol 30 and itl4 40 changed no time point, since the reset overrides trtol. chgtol 1e-13 and 1e-12 gave 32,686 and 12,342 points but moved the dead times by 9 to 13 ps and 78 to 91 ps, because they loosen every node, not only the ringing ones.
- **The bond wire rings after every RST.** At trtol 1 each RST fall took about 2,000 time points in the 10 ns that follow (the 40-photon dead-time deck at tt, counted in 2 ns bins), and the avalanche's own quench about 400. At trtol 7 the fixed RST of an idle deck took about 600.
- **An idle record pays for the clock.** 1 us of the sequenced pixel with no photon took 10,920 time points at trtol 1 and 5,447 at 7, about 27 an edge for the bench clock's breakpoints and buffer. A step ceiling of 5 ns in place of 0.5 ns took the idle microsecond to 4,259 points at trtol 7, but the whole pixel_weak record to 98,979 points against 124,258 for the same 658 s of CPU, since the longer steps need more iterations each (sim pixel_weak tt), so the ceiling stays at 0.5 ns. Without the buffer (the pulse straight into the sequencer's bridge) it took 4,371 points at trtol 7 (scratch runs).
- **Repeats and sharing.** The dead-time deck's 40 photons held 10 placements, each four times over, since its 1.25 ns phase step comes back to the same place in the 5 ns sampling interval every four periods and channel B repeated A. The long records ran as nine pieces beside the model's five decks, each preroll simulated again, and 30 or more simulations shared the 8 cores, which also inflates each one's own CPU time (the deadtime deck took 15 minutes alone and about 30 CPU-minutes shared).

What we changed, keeping every row and every case that the review table names:

- xtrtol 7 in every configuration's options, so the sequencer decks run at ngspice's default trtol, as every other deck always has.
- The dead-time deck keeps each of its ten placements once: four windows (A, B, A, B), a photon about 20 ns and 55 ns into each at phases 0, 1.25, 2.5 and 3.75 ns, and the second photon before the in-window RST falls in both A windows (470 ns in place of 1760 ns).
- The hold-off deck fires both channels side by side, B 0.5 ns after A, 101 ns apart and 1 ns further through the clock period each time, so the 20 phases stay 0.5 ns apart and the rings after the two channels' RSTs fall together (1370 ns in place of 2000 ns). The photon during RST stays.
- The model's strong record is one deck of four windows, since its two decks no longer run side by side, and the command benches run one deck at a time unless APAGATE_JOBS asks for more (make pixel sets it to the core count), never more than the machine's cores. With one deck at a time the long records run whole, without pieces or prerolls. signoff runs one simulation a core (`-j $(nproc)`), so no step of CI starts more simulations than cores, and every bench keeps signoff's 30-minute time-out, which a two-core machine holds since no deck takes more than about 11 minutes of CPU.

The fresh-clone run of 0295154 took 13 min 32 s of wall time and 65.2 CPU-minutes on 8 cores (bash's times over the whole of .ci/run), against 73 min 29 s and about 500 before, with both configurations SIGNOFF PASS and every figure equal to the run before it (22 min 6 s and 96.4 CPU-minutes, with reference_diode_width still on the model row, below). Its CPU table gives 60.8 CPU-minutes to 111 simulations: pixel_modes 18.0 over three corners, pixel_weak 8.4, the model bench 7.6, mc_channel 5.1, holdoff 3.7, deadtime 2.8, startup 2.7 and its fault 2.6, each stop run 2.4 to 2.5, and the rest under 1. The longest single simulation is pixel_weak at tt, 8.4 CPU-minutes, so on 2 cores the run would take about 35 minutes by its CPU time (not run on such a machine), and signoff's 30-minute time-out holds for every deck there.

Two attempts were not kept. A digital clock (XSPICE d_osc) straight into the sequencer cut the idle microsecond to 2,589 points, but a record of the strong range stopped with "time reversal in Icarus Shim VPI": an edge of the digital clock reached the Icarus co-simulation during an analog step that ngspice then rejected, and the co-simulation cannot step back (sim pixel_modes tt, piece 2). The clock stays an analog pulse through the bench buffer, whose edges reach the sequencer only at accepted time points. Merging the extracted channel's parallel fingers into one device each (153 to 112 instances) cut a rearm run by only 12% (16.6 against 14.6 s, a scratch run with a hand-merged netlist), since the kit's PSP models are not the whole of the load, and it would have put a second extraction beside signoff's.

Figures that moved with these bench changes (the circuit did not change), each measured at tt:

- Worst dead time: 14.67 ns with 40 photons at trtol 1, 14.673 ns with the ten kept placements at trtol 1, 14.708 ns at trtol 7 (sim deadtime tt). The ten placements give the same worst case as the forty.
- Hold-off span: 65.50 to 75.00 ns with the channels apart, 65.92 to 75.46 ns side by side at trtol 1, 65.92 to 75.46 ns at trtol 7 (sim holdoff tt). The photon on A at phase 8 now raises STOP about 40 ps later, just after a sampling edge in place of just before it, so it is sampled a cycle later; the span still covers 9.5 ns of the 10 ns period, in 0.5 ns steps.
- Model agreement: dead_err_pct 0.006% at trtol 1 and 1.95% at trtol 7, with the strong record in two decks and in one (sim model tt), and 2.11% at fast_hot and 0.026% at slow_cold (sim model fast_hot and slow_cold, two decks). The 1.95% and 2.11% are one photon, B's at 203.0 ns, whose STOP lands within about 20 ps of a sampling edge and is sampled one edge later in the model (see the failures below); the limit is 5%.
- Start-up, photon detection flags 1.0001 against 1.004 (sim startup tt), a measurement of the STOP level, and the bias branches within 0.4%.

The fresh-clone run of 2a6c0c0, the pixel with the release device and the stop bench's photons just after RST, took 38 min 1 s of wall time and 175.8 CPU-minutes on 8 cores, with both configurations SIGNOFF PASS. Its CPU table gives 165.7 minutes to the same 111 simulations: pixel_modes 46.6, pixel_weak 23.5, the model bench 20.8, mc_channel 13.3, holdoff 9.8, stop 8.9 and its fault 7.8. The change is not the cause. The stop deck grew from 12,813 to 15,825 time points at tt, and every other deck kept or lost time points (deadtime at tt 10,844 against 12,465). Alone on this machine now, the tree before the change takes 102.5 s of CPU for the deadtime deck at tt (the same 12,465 points that took 78 s when the table above was made), 94.0 s for its stop deck (69 s then) and 98.6 s for startup at tt, while the tree with the change takes 85.0 s and 101.5 s for deadtime and startup (sim BENCH tt in each tree, one at a time). Inside CI the decks that hold the sequencer took a further 1.5 to 1.8 times their CPU alone, although eight copies of the rearm deck side by side took no more than one alone. The fresh-clone run of b7d7b04, with documents alone changed, gave the same values line by line in 27 min 54 s and 130.4 CPU-minutes (121.7 for the simulations, pixel_modes 34.2, pixel_weak 17.0), and a third, of a8313a2, the same values in 30 min 35 s and 146.3 CPU-minutes. Every run stays within the 180 CPU-minutes, and the 30-minute aim on 8 cores holds only while the machine is lightly loaded, so it stands in signoff/pending. The one-deck pixel_weak record sets most of the wall time.

## Departures from the plan

- **STOP is also cleared by RST.** The quench logic computes STOP = raw and GATE and not RST. At the first period boundary and at a change back to the weak range, a gate rises in the same clock edge as the fixed RST, while the diode is still quenched and raw is high. Without the RST term a short STOP could appear before the precharge clears raw. With it, STOP also falls within 0.3 ns of RST (sim mc_channel at 1.08 V and -20 C, clear_a minus reset_a), so the sequencer never samples a stale STOP after RST.
- **The channel acts on a falling gate 4 to 10 ns late.** The quench logic passes GATE through a delay cell that is slow on the falling edge (about 0.2 ns on the rising edge), and both the forced quench and the STOP mask use the delayed gate. A photon that lands just before its channel's gate falls then still raises STOP, because its raw edge comes before the delayed mask. The forced quench raises raw only after the level shifter, driver, sense stage and comparator have all switched, so a gate-forced quench still never gives a STOP. The rising edge is not delayed, so the gate is high well before the pre-arm RST falls. The cell's pull-up was lengthened from 1 um to 1.5 um (see the failures below), which gives 4.08 ns at ff, 1.32 V and 85 C and 9.5 ns at ss, 1.08 V and 85 C.
- **The cascode gates have a branch of their own.** The first cut dropped the pbias cascode, because its gate sat on vcas, which pbias itself fed, and that loop settled at zero current. The mirror is a cascode mirror again, built so that no bias node feeds its own source. The reference and the pbias copy are NMOS pairs under a common cascode gate ncas (wide-swing, with the reference drain at about 0.2 V). ncas and vcas are set by a separate 1 uA branch, an NMOS copy of nbias into a PMOS diode (pc), so with ncas at 0 V the bench current lifts nbias, the pc branch conducts and ncas rises. The comparator tails stay plain for headroom. The cascode leaves the sense-load current within 2.0 to 2.4 uA over the three corners, against 2.0 to 2.9 uA with plain mirrors (scratch run of the bias block alone). The start-up bench prints each of the six branch currents and requires each between half and twice its nominal value.
- **The fixed RST at a range change goes only to a channel whose gate is high after the boundary and that is not armed.** On entry to the strong range, B's gate falls at the boundary, and an RST there would arm a diode that cannot report, so B is re-armed by its own pre-arm 90 ns later. An armed channel can have a photon in flight, and an RST on it would cut the avalanche (the range-change failure below). doc/sequencer.md gives the test for armed.
- **The in-window RST is half a cycle.** A photon that lands during a one-cycle in-window RST stays latched until RST falls and then needs a fresh re-arm, which gives 22 to 27 ns of dead time. With a 5 ns RST the same case gives 15.75 ns (sim deadtime tt, second photon in the window at 491.52 ns), and the worst photon of the sweep is 16.10 ns at slow_cold (whole signoff run).
- **The comparator offset bench stays on the comparator leaf.** The offset row ramps s itself at 0.3 V/us, and s is a node inside the drawn channel, which a deck cannot drive once the channel is one extracted block. Driving D instead moves s about 600 times faster than D near the trip, so the comparator delay would swamp the offset. The extraction is capacitance only and adds no DC path, so the DC trip of each mismatch sample is that of the schematic comparator. mismatch_function (mc_channel) runs the whole extracted pixel.
- **The layout draws the input pair and mirror as halves.** ABBA needs two parts of each device, so XM1 and XM2 of the comparator are each two 1 um parts and XM3 and XM4 two 0.5 um parts, joined in the layout. LVS adds parallel widths, and the extracted netlist carries both halves.
- **The range pin is strong_range in the RTL,** because strong is a SystemVerilog keyword. The bench node keeps the name strong.
- **The driver has no quench_n or reset input.** The two ports reached nothing inside the driver, and were dropped before the channel was drawn, so the layout carries no dead port.
- **The sense load is two 0.5 um halves,** so that the layout can interleave them with a dummy at each end.
- **The comparator tail is 12 uA,** not 10 uA, to meet the STOP delay with margin (1.79 ns at slow_cold in the whole signoff run).
- **holdoff[3:0] is a plain input with no reset value in the sequencer.** The plan gives the hold-off as 7 at reset. The sequencer reads the pins on every detection and holds no copy, so the value at reset is that of the chip register that drives them, which must reset to 7. The datasheet says so.
- **The model's weak record has 8 photons, not 20.** In the weak range STOP is sampled on rising edges only, so the sampling interval is the whole 10 ns cycle, and one photon that moves to the next edge changes a weak dead time by 10 ns of about 75 ns. With 8 photons, 1.25 ns apart in phase, that moves the mean by about 1.7%, within the 2% that the strong record's 20 phases give, while 20 photons 90 ns apart would take 1.9 us. The strong record is one deck of four windows.
- **The model has one re-arm time.** The re-arm with the other channel armed and with it quenched differed by 0.7 ps at tt (sim model tt, an earlier cut of the bench), so the model takes one figure, from the weak-range hold-off RST.

- **The quench starts from the pad.** The driver's trigger XM17 has its gate on the pad and pulls gate_q1 low once the pad passes about 1.2 V (trip_v in make quench), so the quench PMOS turns on through two HV stages about 0.8 ns after the onset, without waiting for the comparator, the logic and the shifter. q holds the quench as before. XM1 became a weak keeper (0.3 um by 2 um) so that the trigger wins early, and XM16 lifts gate_q1 during RST, because the weak keeper alone would leave the quench PMOS on into the reset. The quench PMOS is 40 um, not 20 um. With 20 um the diode node took 2.0 ns from onset to 150 mV below vddh at tt, the last volt being the PMOS charging 1.5 pF against a falling Vds, and 40 um gives 1.52 ns (scratch runs of the schematic cycle bench).
- **The trigger is enabled by two series devices.** XM18 has its gate on reset_n, so the trigger is off from the instant reset_n falls, and XM19 has its gate on settled, which falls as RST starts and rises 8 to 10 ns after RST ends (XM20, a 0.3 um by 4 um PMOS, into a 4 um by 4 um MIM), while the bond wire's ringing decays. A photon in that window, or under RST, is quenched through the comparator as before. A single enable from a delayed copy of reset_n would switch off one or two inverter delays after the reset command, when the keeper is already lifting gate_q1.
- **The reset shifter takes rst_n.** Both shifters are one cell whose no-supply state is out high. Fed with rst_n, the reset shifter's out is reset_n, so that state is the reset off, while the quench shifter's out is the quench on. The logic's rst_n inverter was widened to 2 um and 1 um to drive the shifter.
- **The shifters' state without vdd comes from a detector of their own, not from a weak always-on device.** Each shifter holds XM12, a weak always-on PMOS (0.3 um by 10 um), against XM13, an NMOS with its gate on vdd. While vdd is absent their node nopower follows vddh and turns on XM9 (1 um), which pulls out_n down, so the quench is on and the reset off whatever the latch decided at low vddh. With vdd up nopower sits at ground, XM9 is off and only XM12's few microamperes flow. The weak always-on pull-down that the plan names lost to mismatch on a slow ramp (see the failures below). The cross-coupled holders XM10 and XM11 are skewed (0.5 um and 2 um), which tips a latch left alone towards the same state.
- **rshunt of 1 Tohm on every node.** The extracted channel's first operating point failed at slow_cold in most device orders, because nodes of the quench logic's stacks (q1, s1, s2) sit between two off devices with only leakage to hold them at -20 C. rshunt=1e12 in every configuration's options gives them a path. It moved the STOP delay at slow_cold by 13 ps (2.541 against 2.528 ns, the same extraction).
- **The quench goals are rows of the project.** The quench bench probes only the pixel's ports and the bench diode, so that a planted layout fault, which loses the extracted names of inner nets, still gives figures. Its rows hold the trigger to the slow_cold goals (2.3 ns and 3.2 pC) at every corner, and make quench prints the cycle bench's figures against all four goals.

## Failures met

- **Comparator tails at 0.4 uA.** An operating point of the bias block with one comparator showed the fault. The bias block brought the bench current in on a port called ibias and gave the tails a separate nbias port that nothing drove, so nbias floated at 0.29 V. Fix: the reference diode sits on nbias, and the pixel ties its ibias port to it.
- **Sense load off after the operating point.** The pbias-to-vcas loop described above settled at zero current (pbias at 0.99 V, vcas at 0.30 V). ngspice reported failed gmin and source stepping and fell back to a transient operating point, and no STOP appeared. Fix: break the loop.
- **STOP delay 2.6 ns at slow_cold.** In a scratch run of one channel with a provisional driver, the comparator's mirror node recovered slowly through 0.5 um PMOS gates, and s fell slowly through a 2 um sense input. Fix: mirror L 0.25 um, sense input 8 um, tail 12 uA. The delay fell to 1.79 ns (whole signoff run).
- **Re-arm dead time counted twice.** In the strong range a second photon can land while the terminal is still falling under the in-window RST. The measurement first charged the whole of the second photon's re-arm to the first photon as well, and reported 24.75 ns. The second avalanche shows that the diode was live again, so a later onset after the RST edge now ends the earlier photon's dead time. The second photon keeps its own figure (15.75 ns). A unit test holds the rule.
- **Photons just before a gate fall were lost.** A photon 0.5 ns before A's gate fell avalanched, but raw rose after the gate had masked STOP, so no STOP came and the photon was missed (scratch run of the sequenced pixel at tt, strong range, photon at 159.5 ns). About the last 1.5 to 2 ns of every 100 ns window were blind, about 2% of strong-range light. Fix: the delayed gate described above. pixel_modes now places a photon 0.5 ns before a gate fall on each channel. The bench's photon router also follows the counting rule in the strong range now, and takes only a channel whose gate is high as armed.
- **Each routed photon reached both diodes.** The router looked at the armed state during the 200 ps photon pulse, and A stopped being armed within the pulse, so the same photon also went to B (46 onsets for 24 photons in sim pixel_weak tt). Fix: the route is decided on the state from 1 ns before the photon.
- **Photons on a quenched diode counted at slow_cold.** At slow_cold vddh is 3.0 V, the same as the bench cathode, so a quenched diode sits within millivolts of breakdown. The bench diode let a photon there close its switch for the 200 ps of the photon pulse, with a few microamperes that could never latch, and the matcher took that as an onset with no STOP (modes_missed 2 at slow_cold in the whole signoff run, photons at 3599 and 3699 ns during the hold before an in-window RST). Fix: the bench diode now fires only where the excess bias can carry its own 100 uA latching current through the 1 kohm spreading resistance, that is above 0.1 V, which is the same condition that holds it on.
- **CPU time of the benches.** After RST falls, the bond wire rings against the pad and diode capacitance at about 10 GHz with little damping, and at reltol 1e-4 ngspice followed it in 5 ps steps for about 10 ns after every re-arm. reltol 1e-3 cut the points per re-arm by a factor of 3.5 with method gear, in a 100 ns cut of the holdoff bench at tt. Tighter vntol or abstol made no difference.
- **vcas branch starved at 1.08 V on slow transistors.** The first cascode bias fed vcas from a PMOS copy into an HV diode stacked on an LV diode. At ss and 1.08 V the two diodes took 1.065 V, left the PMOS 15 mV, and the branch carried 0.13 uA at -20 C and 0.46 uA at 85 C, under the start-up floor of 0.5 uA (make crossings, startup at ss_cold_fastpassives and ss_hot_low, and the same at slow_cold in a scratch run). Fix: one narrow, long HV diode (0.3 um by 2 um), whose Vgs tracks the sense cascode's and sits about 0.15 V above it. The branch now carries 0.81 uA at slow_cold (sim startup slow_cold).
- **The planted bias-loop fault first went unseen.** With the cascode-gate branch fed from its own output, the transient start-up settled at a runaway current (8.0 uA in that branch, 3.9 uA in the ncas diode) rather than at zero, and a floor alone passed it (sim startup tt on the patched copy). Fix: each branch is also bounded at twice its nominal current, which the correct bias meets at every corner.
- **A photon under the last in-window RST raced the delayed gate.** With the 1 um pull-up the delayed gate fell 2.76 ns after the gate at ff, 1.32 V and 85 C, and a photon during the RST that ends with the gate raised STOP 1.75 ns after RST fell on the schematic, and later once extracted. A photon 0.7 ns after the gate fell raced the same edge. Fix: the 1.5 um pull-up (4.08 ns), and pixel_modes now places both photons on each channel (scratch run of one pixel at fast_hot for the figures).
- **STOP 2.97 ns after the onset on the first drawn floorplan.** The comparator's inner nodes (o1, o2, m) and raw ran across several rows of the first layout, and the extracted channel gave 2.74 ns at tt and 2.97 ns at slow_cold, against 1.41 ns and about 1.95 ns on the schematic without wire loads. Each femtofarad on o1, which the 6 uA half-tail slews, costs about 0.05 ns. Fix: the comparator's PMOS and NMOS rows face each other across one shared channel, the gain stage sits beside the pair, and the sense stage next to the pair. The drawn channel now gives 2.14 ns at tt, 2.54 ns at slow_cold and 1.83 ns at fast_hot (signoff run signoff/apagate_channel.toml).
- **DRC on the first drawn cut.** NBL.a: the deck derives the buried layer from each n-well shrunk by 1 um, and that left slivers against the ntap PCell's own, so every well now reaches 1.3 um past its devices. pSD.b: neighbouring PMOS implants were 0.24 um apart, so each run of neighbouring PMOS shares one implant. Via1 spacing: stubs of one net arriving from both sides of a channel landed too close, so they share one via.
- **A range change cut an avalanche in flight.** The fixed RST went to every channel whose gate was high after a range change. With light across both changes, a photon on armed A 1.7 ns before the change to the strong range raised STOP 0.43 ns after the boundary, the fixed RST reached the channel 0.15 ns later, the diode stayed latched through it, and STOP rose again 13.6 ns after the boundary with no new photon. On B, 1.2 ns before the change to the weak range, RST came before STOP, so the photon had no STOP in its window and its late STOP 13.8 ns after the boundary counted as extra (sim pixel_modes tt on the earlier RTL in a copy of the project, missed 1, extra 2). Fix: an armed channel gets no fixed RST at a range change, and a STOP too late for the last sample before the boundary is re-armed by the new range's own rule. A is now re-armed 10.2 ns after its STOP and B's hold-off RST follows its STOP by 74.7 ns (sim pixel_modes tt, missed 0, extra 0).
- **A first cut of the armed test gave a second RST after an in-window re-arm.** It also counted sample_rise, which is loaded on the edge where an in-window RST rises and so still showed the STOP that RST served. A channel re-armed half a cycle before the change to the weak range got a fixed RST at the boundary as well (11 failures of the RTL bench on a scratch copy). Fix: sample_rise is left out, because a STOP that is still waiting also shows in sample_fall.
- **The model's scheduler ran the machine out of memory, twice.** Each channel first waited for its next due time or an input edge with fork, join_any and disable fork, and Icarus kept the memory of every disabled branch, 24 GB after 14 minutes of a 5 Mcps light run, when the kernel stopped it. A named sleep block that an input edge disables leaked too, more slowly: 11.8 GB in a 120 ms strong-range run at 0.1 Mcps in make detection. Fix: the channel waits on its input edges and on a variable that a delayed non-blocking assignment sets at the due time, and a wake that finds nothing due does nothing. A 20 ms strong-range run now stays at 8.5 MB.
- **The model then spun at one instant.** A due time a fraction of a picosecond after the present rounded to a zero delay, and the scheduler woke again at once without reaching it. Fix: a due time within half the time precision counts as reached.
- **A photon under RST was counted as lost.** The re-arm's due time was not cancelled when a photon latched during RST, so the channel went back to armed while the avalanche was held, and its STOP after RST was not counted. The model's unit test of a photon under the in-window RST found it. Fix: an onset cancels the re-arm.
- **The model's waveform dump showed edges early.** The rows written between edges took the new logic levels as soon as they changed, so the row before an edge already held them, and a STOP crossing came out 10 ps early. With the diode level, the row before a held avalanche already showed the held level, and the photon under the RST at reset release got 17.75 ns of dead time in place of 16.13 ns (sim model tt). Fix: rows between edges repeat the levels of the last edge rows, and the row just before an edge repeats the diode levels of the row before it.
- **A slow comparator stopped the model bench with no figure.** The planted fault reference_diode_width leaves the comparators on about 40% of their current. After the 5 ns in-window RST raw is still high, STOP rises again with no photon and the channel re-arms over and over. The first parameter decks took the re-arm time from the in-window RST, found no re-arm and stopped, and the comparison first required the same onsets in both runs. Fix: every parameter comes from a 10 ns RST or from no RST, and each run's mean is taken over its own onsets, with the onsets that do not match printed. In the next whole run the fault gave 30.2% at tt (19.33 ns against the model's 13.50 ns in the strong range) and 0.22% at slow_cold, and its run at fast_hot stopped again, because B was still not re-armed when the 270 ns deck of the first two windows ended. An onset that a record cuts short now keeps its dead time to the end of the record, a lower bound, and is counted in unfinished_strong_onsets. The fault then gives 79.3% at fast_hot (sim model fast_hot on the patched copy), and in the last whole run it gave 30.2%, 0.22% and 79.3% at tt, slow_cold and fast_hot and was caught.
- **One strong photon changes its sampling edge in the model at tt and fast_hot.** The STOP delay recovers for about 10 ns after RST falls: photons 1 to 2.5 ns after RST give 2.075 to 2.083 ns on the transistors, photons 4 to 5 ns after give 2.09 to 2.10 ns, and the strong parameter photon, 16 ns after its RST, gives 2.13 ns (sim model tt). The photon on B at 203.0 ns raises STOP 19 ps before a falling edge on the transistors and 32 ps after it in the model, so its model dead time is 5 ns longer. That one photon is most of the 2.05% at tt and the 2.14% at fast_hot. Not changed. The mean over Poisson light sees mostly settled photons, and the model keeps one STOP delay for each state of the other channel.
- **The model bench hung in a fresh clone.** The first whole run of the model bench was made below a folder with capitals in its name. ngspice lowers the case of the path in a d_cosim sim_args, so Icarus found no sequencer image, and the decks either ran with a sequencer of no ports or hung at their start until the bench's time limit. Fix: the decks name the sequencer through a link in the run folder (sequencer.vvp), and a unit test holds it.
- **A weak always-on device could not set the shifters without vdd.** Each shifter first had a pull-down on out_n with its gate on vddh (scratch runs of one channel with vdd at 0 and a linear vddh ramp). At 0.3 um by 20 um it drew about 5 uA with vdd up, but its own gate capacitance coupled out_n up with vddh, and every corner settled with the reset on after a 100 ns ramp, some with both output devices on and 7 mA from vddh. 0.3 um by 10 um failed only at ff, 85 C; 0.3 um by 5 um passed every ramp from 300 ns to 1 ms at five corners without mismatch, at 20 uA each with vdd up. With mismatch it failed 27 of 30 samples of a 1 ms ramp at fast_hot (signoff run bench/powerup.toml): at 85 C on fast transistors the latch decides at about 0.2 V of vddh in weak inversion, where the always-on device is weakest and the latch devices' mismatch decides. Fix: the no-supply detector described above. With it, 23 of 30 samples at fast_hot and 30 of 30 at ss_hot_low still split the wrong way at 0.3 V of vddh, and the strong pull-down set every one right by 1 V (make powerup on the final circuit, doc/corners.md).
- **The driver's load on reset_n tipped the reset shifter.** With the trigger enable's delay stage on reset_n, reset_n carried about 30 fF of NMOS gate against nothing on reset, and a 10 us vddh ramp at ff and 85 C settled with the reset on (scratch run). Fix: the delay stage takes gate_r1, and XM18 is 4 um in place of 6 um.
- **A slow input edge alone did not remove the shifter's dip.** Slowing the fall of in_n (XM2 at 0.15 um) cut the dip below ground to -0.04 V at fast_hot but left -0.24 V at slow_cold, where the 20 um pull-down turns off higher on its gate swing and the rest couples into a floating output (scratch runs of the schematic cycle bench). Fix: cross-coupled HV NMOS holders (XM10, XM11) keep the low side until the latch PMOS takes over. The dip is -0.03 to -0.08 V at the three corners.
- **A photon just after RST was held by the reset device.** The reset command's release came through the slow input edge of the reset shifter, and reset_n rose 2.0 ns after RST fell at tt, so a photon 0.5 ns after RST fell drew STOP 2.93 ns after its onset at tt and 3.83 ns at slow_cold (sim rearm on the schematic, after_rst_stop_ns). Fix: XM2 is 0.25 um long in place of 0.4 um, and the driver's first reset inverter is skewed to a low threshold (XM7 0.5 um, XM8 1 um), so RST falling to the reset device off is 1.5 to 2.3 ns over the corners against 1.9 to 2.7 ns (scratch runs).
- **The planted trigger fault first crashed its bench.** A layout fault that rewires XM19 breaks the LVS match, and the extraction then names the inner nets by position, so the cycle bench's probes of gate_q1 and s found nothing and the deck stopped. Fix: the quench bench, which probes only the ports and the bench diode, carries the rows that the fault must fail.
- **The operating point failed at slow_cold on the extracted channel.** See rshunt above. The schematic converged in every device order tried, and the extracted netlist in 1 of 6; larger gmin did not help.
- **The first guarded drawing failed LVS for the wrong reason under the layout fault.** The via columns of the pad devices were sized from the quench PMOS's height, so on the half-width reset device of the planted fault they reached the ring and shorted pad to vss. Fix: each device's columns are sized from its own height, and the fault now fails only on the reset device's width.
- **The longer enable PMOS widened the channel.** XM20's 4 um length made the driver's HV PMOS row 28.0 um wide against 26.3 um, and that row sets the guard ring. Fix: the row was reordered so that every NMOS partner wider than its PMOS sits beside one with room to spare.
- **DRC on the guarded drawing.** NW.e1 (an n-well ring drawn with zero width), M1.d and M2.d (gate contacts and one-column via stacks under the minimum area), Cnt.b (end contacts of abutting ring PCells; the side PCells stop short and drawn active closes each corner) and M1.b (a notch between the keeper's source strap and a via column). The ring spacings follow the kit deck's latch-up rules LU.a to LU.d1 and NW.c1 to NW.f1.
- **The STOP row does not hold to 2 kohm at slow_cold.** The goal was the STOP row up to a 2 kohm spreading resistance at every corner. The best figure is 3.27 ns at slow_cold with 2 kohm, the worst of 22 photons, against 2.83 ns at tt and 2.46 ns at fast_hot (make crossings), so the row holds to about 1.5 kohm at every corner. The trigger speeds the quench but not STOP: s falls once the pad passes about 1 V, before the trigger trips at about 1.2 V, so the STOP delay remains the time the avalanche takes to lift the pad through the spreading resistance plus the comparator's response at 12 uA. Only a faster comparator, which the analog current budget leaves little room for, or a lower sense threshold, which would cut the margin against the pad's ringing, would move it. Not changed.
- **The reset device now turns on later.** The driver's second reset stage takes the reset shifter's reset, whose rising edge comes through the 0.3 um latch PMOS, so the reset device turns on about 1 ns later after RST and the re-arm is 2.87 ns at tt and 3.38 ns at slow_cold, against 1.82 and 2.13 ns before the trigger. In exchange it lets go 0.35 to 0.53 ns after RST falls, against 1.3 to 1.5 ns (scratch runs of the schematic cycle bench), so a photon 0.5 ns after RST draws STOP 2.62 ns after its onset at slow_cold, where it took more than 5 ns and pixel_modes at slow_cold missed 16 photons (sim rearm and sim pixel_modes slow_cold, extracted). Both ends could be fast only with a stronger latch in the shifters, whose pull-downs must stay ten times the latch PMOS.
- **The latch sides that in_d releases still dip below vss.** quench_n and reset fall to -0.34 to -0.43 V at fast_hot as the gate of their 20 um pull-down falls, which puts 4.03 V across the latch PMOS (make crossings, hv_stress). A slow fall of in_d, as in_slow for the other side, would remove it but would slow reset's rise, which now turns the reset device on. Left open, and stated in the datasheet's HV stress.
- **The second photons of the dead-time bench stopped firing.** Each of its second photons came 9 ns after the first, which on the earlier channel put half of them inside the in-window RST on a diode the reset device had already pulled down. With the reset device turning on about 1 ns later, every one of them arrived before D left vddh, and the bench diode, which fires only with more than 0.1 V of excess bias, did nothing: 32 of 40 photons gave a dead time at tt (sim deadtime tt), and the bench no longer covered a photon during RST. Fix: the second photon now comes about 1 ns before the first photon's RST falls, 14.5 ns or 12 ns after the first by clock phase (bench/deadtime.spice says why), and all 40 photons give a dead time at tt and at slow_cold, worst 14.67 and 15.26 ns (sim deadtime tt and slow_cold).
- **CI stopped three long benches at their 30-minute time-out.** The fresh-clone `bash .ci/run` of the final circuit failed after 69 min 35 s: deadtime, pixel_weak and pixel_modes gave no value at any corner. Alone, deadtime at tt takes 15 min 0 s of wall time on the final channel against 12 min 19 s on the channel before the quench trigger (sim deadtime tt on both trees, with the second photons as they were then), and the two long records run as nine pieces side by side beside the model's fifteen simulations, so at the start of the run each core carries about four simulations. Fix: the long benches (pixel_weak, pixel_modes, deadtime, holdoff, startup) have 60 minutes in signoff/apagate.toml. The time-out guards a hung run and judges no figure. The time steps are set by the bond wire: after each RST falls and after each avalanche the 1 nH wire rings with the pad and diode capacitance at about 9.5 GHz and 3 mV, decaying over about 10 ns, and the integrator follows it with 4 ps steps (a 300 ns scratch run of the dead-time deck: 2,000 of its 32,000 time points in the 10 ns after one RST falls). Three attempts at the time itself are recorded, on that 300 ns deck at tt (scratch runs, four at a time): a looser voltage tolerance (vntol 1e-4 or 1e-5) or truncation factor (trtol 14) left the time points at 31,849 to 31,890; a looser current tolerance (abstol 1e-9) left them at 31,823; a looser charge tolerance (chgtol 1e-12) cut them to 6,557 and the CPU four times, but moved the re-arm by 60 ps and the RST edge itself by 30 ps, since a tolerance of 1 pC exceeds the whole charge swing of most nodes and loosens every step, not only those of the ringing. So the simulator settings stay as they are, and CI stays over its 30-minute aim (37 min 39 s and 39 min 56 s in two fresh-clone runs) until the strong range's self-timed re-arm lets the deadtime bench shrink to about 8 photons a channel; the miss stands in signoff/pending. The earlier attempt, the long records cut into pieces that run side by side, had already made the run bound by its total CPU rather than by its longest deck. Those three attempts missed the cause: the truncation tolerance that ngspice itself tightens in every deck with the sequencer, found later (CI time above). The 60-minute time-outs went once no step of CI started more simulations than cores.
- **The cycle bench took its idle current while the trigger enable was still charging.** The charge of one cycle subtracts each supply's idle current, which the bench averaged over the 25 ns before the photon. After the first RST falls at 20 ns, the enable's MIM charges from vddh through the long PMOS, and vddh's current there falls from 35 to 14 uA, against 12.1 uA once the pixel has settled (make plots' cycle run at tt). The 22.8 uA average took about 1.2 pC too much from each cycle's HV charge (3.58 pC at tt). Fix: the idle level is taken over the last 25 ns of the record, 45 ns after the re-arm, and the HV charge of one cycle is 4.78, 3.80 and 5.74 pC at tt, slow_cold and fast_hot; the cathode charge moves by less than 0.01 pC (make quench).
- **seq_bench expected an in-window RST of exactly 5 ns.** With the tt parameters refreshed after the xtrtol change (make model-params), the model's clock had rising and falling offsets 3.6 ps apart (0.1114 and 0.1150 ns, against 0.1182 and 0.1187 ns before), and 14 of 398 checks failed on RSTs of 4.996 and 5.004 ns against a 2 ps window. The half-cycle RST runs from one clock edge to the other, so its length takes in the clock's duty offset, which the bench ignored. Fix: the expected length adds or subtracts the offset by the edge that starts the RST, within the same 2 ps. seq_bench then gives 0 failures with both parameter sets, and the planted holdoff_load_one_low fault still gives 32 (sim seq_bench on a patched copy).
- **The planted reference_diode_width fault passed the model row.** With xtrtol 7 the fault's run of the model bench gave 2.31%, 2.49% and 1.91% at tt, slow_cold and fast_hot, within the 5% limit, so signoff reported it uncaught (fresh-clone CI run of d6b0f86). The fault slows the comparators, and the model, whose parameters come from the same faulty circuit, follows: the strong dead time moves from 13.07 to 16.62 ns on the transistors and 17.01 ns in the model at tt, and detect_strong from 94.82% to 93.48%. The landed pixel was caught only at slow_cold, at 36.0% with 4 unmatched onsets, where the slowed comparator is still high when a 5 ns in-window RST ends and STOP rises again with no photon; at tt and fast_hot it gave 2.51% and 1.99% (sim model on a patched copy of the landed tree). That runaway sits within a fraction of a nanosecond of the RST's end, and the truncation tolerance tips it: the same record at slow_cold gives 35.99% with xtrtol 1 and 2.49% with xtrtol 7 (sim model slow_cold on a patched copy of this tree), while the dead-time deck at slow_cold still runs away with xtrtol 7 (176 ns, sim deadtime slow_cold on the patched copy). Fix: the fault aims at the stop_delay row, which it misses by a wide margin at two corners (4.31 ns at slow_cold and 3.56 ns at tt against 3 ns, sim stop on the patched copy), so no numerical setting decides the catch. The fault still moves the model's figures, as above, and the stop bench is also far shorter than three model runs.
- **A photon in the first 0.3 ns after RST was still held by the reset device.** No bench placed a photon there: the stop bench kept every photon 30 ns or more after its RST, and the rearm bench's photon comes 0.5 ns after. With four photons on each channel 0.02 to 0.35 ns after its own RST falls at the pixel pin, the stop bench gave 3.11 ns at ss, 1.08 V, 85 C against the 3 ns row, for the photon 0.02 ns after the fall (sim stop on bench/crossings.toml at ss_hot_low), and 2.96 ns at slow_cold. The release passed the logic's rst_n inverter, the reset shifter's two core inverters and its 20 um pull-down driven at 1.08 V, and the driver's two HV inverters, so gate_n fell 0.8 ns after RST fell at the pin, and until then the reset device sank the avalanche and held D near 0 V. Scratch runs of the extracted netlist with hand-edited widths (probe deck at ss_hot_low) show what sizing alone can do. Wider core inverters in the logic and the shifter cut the release to 0.62 ns and gave 3.00 ns. Adding a stronger first HV inverter (XM9 doubled, XM10 halved) gave 2.95 ns, but it loads reset, whose rise through the 0.3 um latch PMOS turns the reset device on, and delayed that by 0.48 ns, which the re-arm and the strong dead time follow. Fix: a release device XM22 in the driver (HV NMOS, 32 um) pulls gate_n down from a core inverter of RST in the quench logic (XM25, XM26), one inverter after RST falls, and overpowers XM11 until gate_r2 rises. It is off for the whole RST, so only its drain load reaches the turn-on, and the drawing won that back by moving reset's vertical 1 um from reset_n's and no longer running the two on neighbouring lanes (6.3 fF between them down to 3.0 fF). The stop bench now gives 2.85 ns for the photon 0.02 ns after RST and 2.87 ns worst at ss_hot_low, 2.70 ns at slow_cold, and the re-arm is 2.85, 3.39 and 2.64 ns at tt, slow_cold and fast_hot against 2.87, 3.38 and 2.67 ns (sim stop and sim rearm on the drawn channel). The strong range's detection moved from 94.82, 94.50 and 94.95% to 94.82, 94.49 and 94.95% (sim model), and the STOP delay with a 2 kohm diode at slow_cold stays at 3.26 ns on the photons the bench had, while a photon just after RST gives 3.27 ns (sim stop at slow_cold_spread_2k).

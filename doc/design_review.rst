Design review of the plan
=========================

The plan was reviewed before design work by reading it against the specification, with hand
calculations and no simulation. A second reading later added two cases (R12 and R13), and a
tape-out reading of the signed-off pixel added R23 to R41, and a fourth reading of the pixel
with its quench trigger added R42 to R53. Rows R33 to R39 and R41 concern the self-timed
strong-range re-arm and the model, and are not built yet; of the fourth reading only R50, the
CI budget, is built so far, and R42 to R49 and R51 to R53 are not in this table yet. R54 came
from a run at the corner crossings. Each row gives the failing case, its severity, what we changed, and the run that now covers it. Figures
quoted in the fixes are schematic results from ``signoff sim signoff/apagate.toml BENCH
--corner CORNER`` unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 35 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Reset NMOS driven at core level is saturation-limited. At slow_cold a device sized for
       500 ohm sinks about 0.3 mA, so D needs 14 to 23 ns to fall and the strong dead time
       reaches about 30 ns.
     - high
     - Reset NMOS and quench PMOS are driven at vddh through level shifters and HV inverters.
       The reset NMOS (10 um) gives about 4.2 mA at slow_cold.
     - rearm row at every corner; level_shifter and driver benches at slow_cold
   * - R2
     - A photon during RST locks the channel when RST waits for the synchronised STOP.
     - high
     - RST is a fixed pulse that never waits on STOP. A STOP that is high after RST is a new
       detection.
     - holdoff and pixel_modes benches place photons during RST; sequencer RTL bench
   * - R3
     - The sense node recovers through its 2 uA load, about 10 ns, so the channel is blind
       after D is re-armed.
     - high
     - A core PMOS precharges s while RST is high. STOP is also cleared by RST in the quench
       logic, so STOP falls within 0.3 ns of RST.
     - rearm and deadtime rows measure to STOP low; pixel_modes photon right after re-arm
   * - R4
     - A gate-forced quench raises STOP with no photon, twice per 200 ns period.
     - high
     - STOP = raw and GATE and not RST in the quench logic, and the sequencer ignores STOP while
       the gate is low.
     - pixel_modes extra over every gate switch and the dark intervals
   * - R5
     - A one-cycle pre-arm leaves a blind gap at the A/B handover.
     - high
     - The pre-arm RST runs from one cycle before the gate rises to half a cycle after it.
     - pixel_modes photons at and just after each gate switch
   * - R6
     - Strong-range dead time and detection were optimistic, because RST at the first sampling
       edge can cut the quench short.
     - high
     - RST at the second sampling edge after STOP, STOP sampled on both edges.
     - deadtime row over a clock-phase sweep
   * - R7
     - Comparator speed, offset sizing and current conflict at slow_cold.
     - medium
     - Input pair 2 um by 0.5 um, tail 12 uA, mirror L 0.25 um. Offset sigma 7.73 mV at 1.08 V
       and -20 C over 30 samples, and STOP 1.79 ns after the onset at slow_cold (signoff run).
     - stop_delay row at every corner; offset_sigma row
   * - R8
     - HV-first power-up can leave a channel quenched with STOP already high.
     - medium
     - The sequencer issues a fixed RST at reset release and at every range change to each
       channel whose gate is high, and a gated channel gets its pre-arm.
     - startup row, both supply orders
   * - R9
     - The comparator tail has little headroom at 1.08 V and -20 C.
     - medium
     - Plain wide tail (12 um by 0.5 um). The stop bench prints its Vds at the trip point.
     - stop bench, tail_vds_mv at every corner
   * - R10
     - The level shifter pull-downs are weak against the latch PMOS.
     - medium
     - Pull-downs 20 um against latch PMOS 0.3 um, a strength ratio of about 12 at slow_cold.
     - level_shifter bench at slow_cold, both edges
   * - R11
     - The ladder ratio gives 360 to 440 mV below vdd, not 400 mV, over the supply range.
     - low
     - Accepted. vth = 2/3 vdd, and its exact value moves only the STOP delay, because s swings
       rail to rail.
     - stop_delay row at both supply ends
   * - R12
     - A photon during a strong-range in-window RST gives more than 20 ns of dead time with a
       one-cycle RST, and the deadtime bench placed no photon during RST.
     - high
     - The in-window RST is half a cycle (5 ns). The deadtime bench puts a second photon 9 ns
       after the first in every other window, which lands during or next to the re-arm RST.
     - deadtime row
   * - R13
     - The model agreement row can pass on the weak-range dead time while the strong-range
       model is wrong, because counted cycles dominate the weak dead time.
     - medium
     - The model bench runs a strong record of 20 photons and a weak record of 8 photons on the
       whole pixel on transistors and in the model, with the same photon times and clock phases,
       and reports the larger absolute error of the two mean dead times as dead_err_pct
       (doc/model.md).
     - model_dead_time row at every corner. The planted fault reference_diode_width moves the
       model's figures, but the model follows the slowed circuit, so the fault is caught by the
       stop_delay row (doc/design_notes.md).
   * - R14
     - The pixel's mirror is no longer a cascode mirror. The pbias cascode, biased from vcas
       that pbias itself fed, had a zero-current state, so the first cut copied ibias through
       plain mirrors.
     - medium
     - The reference and the pbias copy are NMOS cascode pairs (wide-swing, cascode gate ncas).
       ncas and vcas come from their own branch, an NMOS copy of nbias into a PMOS diode (pc),
       never from pbias, so no loop through the mirror remains. The comparator tails stay
       plain for headroom.
     - startup row: every bias branch current printed and floored at half its nominal value,
       at every corner after both supply orders; planted fault bias_cascode_loop
   * - R15
     - Every leaf schematic was a grid of devices joined only by net labels, so pairs, mirrors
       and latches could not be seen.
     - medium
     - Each leaf is drawn as a designer reads it, signal left to right, supplies top and bottom,
       pairs drawn as pairs, wires for local nets.
     - sorted device lines of each leaf netlist compared before and after the redraw
   * - R16
     - The driver carried two inputs (quench_n, reset) that nothing inside it used.
     - low
     - Both ports dropped before the channel was drawn.
     - LVS of the drawn channel
   * - R17
     - The start-up row passed a pixel whose bias never started, because the fixed RST arms D
       and precharges s, which then float.
     - medium
     - After the supplies ramp and the reset, one photon on each diode of both pixels must fire,
       draw STOP within 5 ns and be re-armed, besides the branch floors of R14.
     - startup row at every corner, both supply orders
   * - R18
     - A photon during the last in-window RST of a strong window raises STOP after RST falls,
       while the delayed gate could fall first (margin 0.1 to 0.5 ns at fast_hot), and a photon
       0.5 to 0.7 ns after a gate fall races the same edge.
     - medium
     - The delay cell's pull-up is 1.5 um long in place of 1 um. At ff, 1.32 V and 85 C the
       delayed gate now falls 4.08 ns after the gate, against 1.75 ns from RST falling to STOP
       for a photon under RST (scratch run of one pixel, schematic).
     - pixel_modes photons during the last in-window RST of a window and 0.7 ns after a gate
       fall, on each channel, at every corner; gate_fall bench at the crossings
   * - R19
     - A fixed RST at a range change can cut an avalanche in flight, and the photon raises STOP
       twice.
     - low to medium
     - At a range change the fixed RST goes only to a channel whose gate is high after the
       boundary and that is not armed. A STOP too late for the last sample before the boundary
       is re-armed by the new range's own rule (doc/sequencer.md). With the earlier rule,
       pixel_modes at tt gave one missed photon and two extra STOPs (design notes).
     - pixel_modes with photons 1.2 and 1.7 ns before each range change and Poisson light across
       the change to weak, at every corner; the RTL bench's range-change cases; seq_bench
   * - R20
     - The model's dead time misses the clock-to-channel delay of RST, and its error jumps at
       sampling edges.
     - high
     - The model takes the clock-to-channel delays of RST and both gates, the bench clock's own
       offset, and the STOP delay with the other channel armed and quenched from the transistors
       at each corner. The strong record sweeps 20 phases over the 5 ns sampling interval. In
       the weak range STOP is sampled on rising edges only, so its 8 photons sweep the 10 ns
       interval, where one photon that changes its sampling edge moves the mean by about 1.7%.
     - model_dead_time row at every corner
   * - R21
     - The CI budget was underestimated, and the model with its fault could push CI past 30
       minutes.
     - high
     - The extraction's slowdown was measured on pixel_weak before every row moved to the
       extracted channel (doc/design_notes.md). The model's transistor records are 470 ns of
       strong range and 820 ns of weak range a corner. The fault on a model figure reruns the
       model bench at every corner, and the other faults aim at short benches (startup,
       seq_bench, quench, and the drawn channel's own checks). The budget as it stands is R50.
     - CPU table and times printed by .ci/run; R50
   * - R22
     - The quench level shifter's output dips to -0.36 V for about 0.3 ns at fast_hot.
     - low
     - Repaired with R26: the shifter's input pull-down is slow and cross-coupled holders keep
       the low side, so the dip is -0.03 to -0.08 V.
     - hv_stress bench at the crossings, doc/corners.md
   * - R23
     - The active quench arrives after the avalanche has ended by itself: D reaches vddh 3.8
       to 4.5 ns after onset and the cathode gives 4.1 to 4.4 pC, within 10% of a passive
       quench, so a dead quench PMOS passes every row.
     - high
     - A trigger NMOS with its gate on the pad pulls gate_q1 low once the pad passes about
       1.2 V, so the quench PMOS (now 40 um) turns on through two HV stages. The keeper of
       gate_q1 is weak and the following stages were widened. Extracted, onset to D within
       150 mV of vddh is 1.47 to 1.60 ns and the charge 2.37 to 2.66 pC over the three corners.
     - quench_time and quench_charge rows (quench bench, every corner); make quench prints the
       goals and the trip voltage; the trigger_enable_phase fault
   * - R24
     - The STOP row rests on the bench diode's 1 kohm spreading resistance, which the
       specification does not give.
     - medium
     - The spreading resistance and the latching current are deck parameters. make crossings
       runs the stop and cycle benches from 0.5 to 3 kohm at the three corners and the latching
       current from 50 to 200 uA at tt; the datasheet states the range over which the rows hold.
     - make crossings, doc/corners.md
   * - R25
     - The level shifters have no state without vdd, and a shifter that settles with the reset
       on holds an avalanche through the reset device.
     - medium
     - Each shifter holds a no-supply detector (a weak always-on PMOS against an NMOS gated by
       vdd) that gates a strong pull-down while vdd is absent, setting the quench on and the
       reset off. A weak always-on pull-down alone lost to mismatch on a 1 ms ramp at fast_hot
       (doc/design_notes.md).
     - startup row (1 us vddh ramp with vdd at 0, pads and vddh current bounded); make powerup
       (1 ms ramp, 30 mismatch samples at two hot corners)
   * - R26
     - The HV devices run above the kit's stated voltages, and the quench shifter dips below
       ground.
     - medium
     - The dip is removed (R22). vddh of 3.6 V is the specification's, so every device that
       blocks vddh sees it; the peaks are printed and the datasheet states them against the
       kit's 3.3 V drain-source maximum.
     - hv_stress bench in make crossings, doc/corners.md, datasheet
   * - R27
     - Re-armed held STOP low by construction, because STOP is masked by RST.
     - low
     - Re-armed is D within 150 mV of 0 V and the comparator's output low, held 5 ns. The
       rearm bench places a photon 0.5 ns after each RST and prints its STOP delay.
     - rearm and strong_dead_time rows
   * - R28
     - The pad devices had no I/O guarding.
     - high
     - The reset NMOS and the keeper sit in a p+ ring to vss inside an n-well ring to vddh; the
       quench PMOS has its own well with an n+ ring inside a p+ ring; every ring is strapped
       on all four sides.
     - DRC and LVS of the drawn channel; layout picture
   * - R29
     - The pad ran beside the shared vcas (1.33 fF), which one 1 uA branch sets.
     - medium
     - vcas and the pad lie at opposite ends of their channel with supply lanes between
       (0.08 fF extracted), and the bias block decouples vcas with a 10 um by 10 um MIM.
     - stop row, with photons at the other channel's quench and re-arm
   * - R30
     - The comparator's high-impedance nodes ran beside RST-domain wires (raw to rst 4.63 fF).
     - medium
     - s, m, o1, o2 and raw run between supply shields, and rst, rst_n, q and the shifter
       inputs moved away (raw to rst 0.18 fF extracted).
     - stop, rearm and pixel_modes rows on the re-extracted channel
   * - R31
     - The layout script never checked its own verticals.
     - medium
     - The script checks every pair of Metal3 verticals of different nets whose spans overlap
       and stops before any GDS is written when one is too close.
     - make layout
   * - R32
     - Supplies and the reset current ran on minimum metal.
     - medium
     - vddh and vss are 1 um Metal3 trunks with via arrays, and the pad devices' sources and
       drains leave through via columns to wide straps and a 1.6 um pad bar. Current density
       was not checked, since the extraction is capacitance only.
     - DRC of the drawn channel; layout picture
   * - R40
     - The trigger was first planned on the driver's input, which turns the quench off, and the
       slow_cold goals could not be met.
     - medium
     - The trigger pulls gate_q1. Its enable is a series NMOS gated by reset_n and one gated by
       settled, which falls as RST starts and rises 8 to 10 ns after it ends, so a photon in that
       window is quenched through the comparator.
     - rearm row; quench rows; the trigger_enable_phase fault
   * - R50
     - The CI budget. A fresh-clone run took 73 min 29 s on 8 cores and about 500 CPU-minutes,
       with 30 or more simulations sharing the cores, so a 2-core machine would run far past
       the 120 minutes that a submission has.
     - high
     - Where the time went was measured first (doc/design_notes.md, CI time). ngspice cut trtol
       to 1 in every deck with the sequencer, so xtrtol keeps those decks at 7 as every other
       deck has; the dead-time deck keeps each of its ten placements once; the hold-off deck
       fires both channels side by side; the command benches run one deck at a time and their
       records run whole; signoff runs one simulation a core; the model-moving fault aims at the
       stop delay. Every row and every case of this table stays. The fresh-clone run of 0295154
       took 13 min 32 s and 65.2 CPU-minutes on 8 cores, both configurations SIGNOFF PASS.
     - CPU table, wall time and CPU time printed by .ci/run
   * - R54
     - A photon 0.02 ns after RST fell at the pin drew STOP 3.11 ns at ss, 1.08 V, 85 C.
     - high
     - A core-driven release device pulls the reset device's gate down: 2.85 ns.
     - stop bench, photons just after RST; crossings

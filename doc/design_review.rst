Design review of the plan
=========================

The plan was reviewed before design work by reading it against the specification, with hand
calculations and no simulation. A second reading later added two cases (R12 and R13). Each row
gives the failing case, its severity, what we changed, and the run that now covers it. Figures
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
     - model_dead_time row at every corner; planted fault reference_diode_width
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
       strong range, in two decks, and 820 ns of weak range a corner, and the bench's minutes are
       set. The fault on
       a model figure reruns the model bench at every corner, and the other faults aim at short
       benches (startup, seq_bench, and the drawn channel's own checks). The last fresh-clone CI
       run took 28 min 50 s on 8 cores.
     - CI wall time printed by .ci/run
   * - R22
     - The quench level shifter's output dips to -0.36 V for about 0.3 ns at fast_hot.
     - low
     - No change. The layout keeps the shifter's drain diffusion away from the sense input, and
       the crossings print the minimum.
     - hv_stress bench at the crossings, doc/corners.md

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
     - Not built yet. The model bench must compare dead time in both ranges, with the same
       photon times and clock phases, and report the larger absolute error as dead_err_pct.
     - model_dead_time row (pending, model not built)

# Sequencer

The sequencer (rtl/apagate_sequencer.sv) runs from the 100 MHz bench clock and drives both channels of the pixel. A free-running counter divides time into periods of 20 cycles (200 ns), and every range change takes effect on the rising edge that starts cycle 0 of a period, which we call the boundary. In the weak range both gates stay high and each channel counts its own hold-off after a detection. In the strong range the gates alternate and each channel is re-armed inside its own window.

We use the rising edge for everything that counts cycles and both edges for the strong-range samples and the RST outputs. The two gates come straight from rising-edge flops. Each RST is the XOR of a rising-edge flop and a falling-edge flop, so it can move on either edge. Only one of the two flops changes at any edge, so the XOR cannot glitch. Static timing sees half-cycle paths between the two groups of flops.

## Ports

| Port | Dir | Function |
|---|---|---|
| clk | in | 100 MHz bench clock |
| rst_n | in | reset, asserted asynchronously, released through two flops |
| strong_range | in | 1 selects the strong range, synchronised by two flops and taken at a boundary |
| holdoff[3:0] | in | weak-range hold-off in cycles, 7 in normal use, legal 2 to 15 |
| stop_a, stop_b | in | asynchronous, high from detection until the channel's RST |
| rst_a, rst_b | out | re-arm pulse, active high |
| gate_a, gate_b | out | low holds the channel quenched |

The range pin is called strong_range in the RTL because `strong` is a SystemVerilog keyword. The co-simulation bench keeps the node name strong, since d_cosim connects ports by position.

## Timing

Times are measured from the clock edges at the sequencer. Clock-to-output comes on top of every figure.

| RST | Range | Rises | Falls |
|---|---|---|---|
| Hold-off | weak | on the falling edge (holdoff - 0.5) cycles after the rising edge that first samples STOP high | one cycle later, on a falling edge |
| In-window re-arm | strong | on the second clock edge, of either polarity, after STOP rises | half a cycle later |
| Pre-arm A | strong | on the rising edge that starts cycle 19 | on the falling edge in cycle 0 |
| Pre-arm B | strong | on the rising edge that starts cycle 9 | on the falling edge in cycle 10 |
| Fixed | reset release, and a range change for a channel that is not armed | on the boundary | on the next rising edge |

| Gate | Weak range | Strong range | Reset |
|---|---|---|---|
| gate_a | high | high in cycles 0 to 9 | low |
| gate_b | high | high in cycles 10 to 19 | low |

From the STOP edge to the hold-off RST we get (holdoff - 0.5) to (holdoff + 0.5) cycles, which is 65 to 75 ns for a hold-off of 7, 15 to 25 ns for 2 and 145 to 155 ns for 15. In the strong range the re-arm follows STOP by more than 5 ns and at most 10 ns, which leaves the quench at least half a cycle. The pre-arm is 15 ns long and the gate is already high when it falls.

## Detection rules

- STOP is sampled on rising edges through two flops in the weak range and on both edges by one flop each in the strong range.
- RST is a fixed pulse and never waits on STOP.
- A sample taken at an edge where RST was high just before the edge is discarded, and the weak-range synchroniser is cleared. STOP can still show the old detection for a few ns after RST rises, so this keeps a stale level from starting a second hold-off.
- A STOP that is still high, or high again, after RST falls is a new detection. In the weak range the first sample that counts is taken half a cycle after RST falls. In the strong range it is taken on the edge after the one where RST falls, so a photon that lands during the in-window RST gets its own re-arm 10 ns after that RST ends if STOP is back within 5 ns.
- While a gate is low its STOP is ignored and its channel gets no RST apart from the pre-arm. An in-window re-arm that would rise on or after the gate's falling edge is dropped. An in-window re-arm that rises half a cycle before that edge still runs and ends with the gate.
- Hold-off codes 0 and 1 act as 2.

## Reset and range changes

While rst_n is low every output is low, so both channels are held quenched. The release passes through two flops, and the first boundary is the third rising edge after rst_n rises. The strong_range synchroniser is not reset, so the first period already uses the pin. Benches must start with rst_n low, because the outputs are unknown before the first reset.

At the first boundary after release a fixed RST of one cycle goes to each channel whose gate is high. This re-arms a channel that an HV-first power-up left quenched.

At a boundary where the range changes, the fixed RST goes only to a channel whose gate is high after the boundary and that is not armed. We take a channel as armed when its gate was high before the boundary, its RST is low, and neither sample_fall nor the weak-range synchroniser and hold-off counter hold a STOP. An armed channel can have a photon in flight, and an RST on it would cut the avalanche. The diode then stays latched through RST and raises a second STOP with no new photon. So an armed channel gets no RST at the boundary. If its STOP comes in the last half cycle or later, it is sampled on the boundary or after it and re-armed by the new range's own rule. A channel that is not armed has fired and would lose the re-arm of the old range, and its fixed RST comes at least two clock edges after the sampled STOP, as an in-window re-arm would.

sample_rise is left out of the test. The sample taken on the edge where an in-window RST rises still shows the STOP which that RST serves, so a channel re-armed half a cycle before the boundary would get a second RST. A STOP that is really waiting is also in sample_fall.

| Change | Channel | Armed | Not armed |
|---|---|---|---|
| weak to strong | A | no RST, a late STOP gets the in-window re-arm | fixed RST |
| weak to strong | B | gate falls, pre-arm 90 ns later | gate falls, pre-arm 90 ns later |
| strong to weak | A | never armed (gate low before) | pre-arm and fixed RST merged |
| strong to weak | B | no RST, a late STOP gets the hold-off | fixed RST |

B is left to its pre-arm on entering the strong range because an RST on a gated channel would arm a diode that cannot report. For the same reason a weak-range hold-off RST on B that falls due in the half cycle before a change to the strong range is dropped. On leaving the strong range, a STOP on B in the last half cycle is first counted on the rising edge after the boundary, so its hold-off RST follows it by 75 to 80 ns for a hold-off of 7.

Pulses that meet on one channel merge into one:

- On leaving the strong range, A's pre-arm and the fixed RST run together, so rst_a is high from cycle 19 to the end of cycle 0 (20 ns).
- A hold-off RST on A that starts half a cycle before a change to the strong range runs on into the fixed RST (15 ns).
- An in-window re-arm on B that starts half a cycle before the change to the weak range runs on into the fixed RST (15 ns).
- An in-window re-arm on B that lands on the boundary out of the strong range is absorbed by the fixed RST.

## Co-simulation

ngspice runs the RTL through XSPICE d_cosim on Icarus. The RTL sets its own timescale (1 ns, 1 ps precision), and the co-simulation advances in 1 ps ticks. The image is built with:

```
mkdir -p build/rtl
iverilog -g2012 -s apagate_sequencer -o build/rtl/apagate_sequencer.vvp rtl/apagate_sequencer.sv
```

bench/sequencer.spice holds the bench subcircuit apagate_sequencer_bench. Its inputs pass through adc_bridge with one threshold at vdd/2, because an unknown band would hand an X edge to the clock. The d_cosim output delay of 300 ps stands for the flops' clock-to-output. The dac_bridge outputs have 100 ps edges between 0 and vdd, and each output then passes through the bench buffer of bench/logic_driver.spice (two kit inverters) powered from the bench logic supply. Every XSPICE delay is set explicitly, because the defaults are 1 ns.

## Verification

tests/rtl/apagate_sequencer_tb.sv drives the RTL in Icarus with a behavioural channel model. In that model STOP falls 1 to 3 ns after RST rises, and a photon during RST raises STOP again 1 to 3 ns after RST falls. The bench closes with one line giving its passes and failures, and tests/unit/sequencer.test.tcl fails unless that line shows no failure. It covers:

- the hold-off for 20 STOP phases across one clock period on each channel at hold-off 7, 2 and 15;
- re-detection after a photon during the hold-off RST, STOP held high through RST, STOP pulses inside RST and a STOP that falls 6 ns after RST rises;
- the strong gate pattern, both pre-arms, the in-window re-arm for 20 STOP phases on each channel, re-detection after a photon during it, and STOP held through it for RST starting on either edge;
- a photon under the pre-arm tail, the last re-arm that ends with the gate, the dropped re-arm at the gate's fall and STOP with the gate low;
- both range changes, with the merged pulses listed above, and release from reset into each range;
- a STOP on the channel that keeps its gate at 49 phases from 19.75 ns before to 4.25 ns after each range change, each giving one RST more than half a cycle after STOP (fixed, in-window or hold-off, as listed above) and nothing at the boundary when the channel was armed;
- a channel re-armed just before each change and then fired 1.5 ns before the boundary, and hold-offs on both channels cut short by the change to the strong range;
- outputs that are known once rst_n has been low for one cycle, that move only on clock edges and never twice in one time step, and no RST on a gated channel apart from the pre-arm.

The reset test (signoff bench seq_reset) is tests/rtl/apagate_sequencer_reset_tb.sv, built and run by bench/seq_reset.tcl. It holds rst_n low for ten cycles with the clock running and the inputs at known levels, releases it, and from one cycle later checks every output for an unknown value each half cycle. Each output is reduced on its own, because Icarus 13 returns 1 from $isunknown on a concatenation of known nets. STOP on both channels and the range pin move through both ranges, including a second reset while A's pre-arm is high and a STOP on B 1.5 ns before the change to the weak range. The script prints unknown_outputs, the number of outputs seen unknown, and fails if the build or the run fails, the bench reports a failure, or its count line is missing. tests/unit/seq_reset.test.tcl runs it on the RTL (0), on copies whose RST flops (2) or period counter (4) lose their reset, and on broken inputs.

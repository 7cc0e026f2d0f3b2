// Self-checking testbench for the apagate sequencer.
`timescale 1ns / 1ps

module apagate_sequencer_tb;

    localparam realtime CYCLE = 10.0;
    localparam realtime PERIOD = 200.0;
    localparam realtime TOLERANCE = 0.001;
    localparam int LOG_SIZE = 4096;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       strong_range = 1'b0;
    logic [3:0] holdoff = 4'd7;
    logic [1:0] stop = 2'b00;
    wire        rst_a, rst_b, gate_a, gate_b;
    wire  [1:0] rst = {rst_b, rst_a};
    wire  [1:0] gate = {gate_b, gate_a};

    apagate_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .strong_range(strong_range),
        .holdoff(holdoff),
        .stop_a(stop[0]),
        .stop_b(stop[1]),
        .rst_a(rst_a),
        .rst_b(rst_b),
        .gate_a(gate_a),
        .gate_b(gate_b)
    );

    // Rising edges at 5 ns past each whole cycle, falling edges on the whole cycles
    always #(CYCLE / 2) clk = ~clk;

    // RESULTS
    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input realtime a, input realtime b);
        return a - b < TOLERANCE && b - a < TOLERANCE;
    endfunction

    // CHANNEL MODEL
    // STOP falls a little after RST rises because the sense node is precharged.
    // A photon during RST raises STOP again a little after RST falls.
    realtime   fall_delay = 2.0;
    realtime   rise_delay = 2.0;
    logic [1:0] pending = 2'b00;
    int        hold_through [0:1] = '{0, 0};  // RST pulses that STOP ignores

    task automatic photon(input int ch);
        if (rst[ch])
            pending[ch] = 1'b1;
        else if (gate[ch])
            stop[ch] = 1'b1;
    endtask

    for (genvar ch = 0; ch < 2; ch++) begin : model
        always @(posedge rst[ch])
            if (hold_through[ch] > 0)
                hold_through[ch]--;
            else begin
                #(fall_delay);
                stop[ch] = 1'b0;
            end

        always @(negedge rst[ch])
            if (pending[ch]) begin
                pending[ch] = 1'b0;
                #(rise_delay);
                if (gate[ch])
                    stop[ch] = 1'b1;
            end

        always @(negedge gate[ch])
            stop[ch] = 1'b0;
    end

    // PULSE LOG
    realtime rise_at [0:1][0:LOG_SIZE-1];
    realtime fall_at [0:1][0:LOG_SIZE-1];
    int      pulses [0:1] = '{0, 0};
    bit      log_full = 1'b0;

    for (genvar ch = 0; ch < 2; ch++) begin : pulse_log
        always @(posedge rst[ch])
            if (pulses[ch] < LOG_SIZE) begin
                rise_at[ch][pulses[ch]] = $realtime;
                fall_at[ch][pulses[ch]] = 1.0e12;
                pulses[ch]++;
            end else
                log_full = 1'b1;

        always @(negedge rst[ch])
            if (pulses[ch] > 0)
                fall_at[ch][pulses[ch] - 1] = $realtime;
    end

    function automatic int count_pulses(input int ch, input realtime from, input realtime to);
        int total = 0;
        for (int k = 0; k < pulses[ch]; k++)
            if (rise_at[ch][k] >= from - TOLERANCE && rise_at[ch][k] < to - TOLERANCE)
                total++;
        return total;
    endfunction

    function automatic int first_pulse(input int ch, input realtime from, input realtime to);
        for (int k = 0; k < pulses[ch]; k++)
            if (rise_at[ch][k] >= from - TOLERANCE && rise_at[ch][k] < to - TOLERANCE)
                return k;
        return -1;
    endfunction

    // Exactly one RST in [from, to), rising at rise and lasting width
    task automatic expect_pulse(input int ch, input realtime from, input realtime to,
                                input realtime rise, input realtime width, input string what);
        int k = first_pulse(ch, from, to);
        int total = count_pulses(ch, from, to);
        if (k < 0)
            check(1'b0, $sformatf("%s: no RST on channel %0d, wanted %0.3f", what, ch, rise));
        else
            check(total == 1 && near(rise_at[ch][k], rise) &&
                  near(fall_at[ch][k] - rise_at[ch][k], width),
                  $sformatf("%s: channel %0d gave %0d RST, first %0.3f to %0.3f, wanted %0.3f to %0.3f",
                            what, ch, total, rise_at[ch][k], fall_at[ch][k], rise, rise + width));
    endtask

    task automatic expect_none(input int ch, input realtime from, input realtime to,
                               input string what);
        int total = count_pulses(ch, from, to);
        check(total == 0, $sformatf("%s: %0d RST on channel %0d between %0.3f and %0.3f",
                                    what, total, ch, from, to));
    endtask

    // OUTPUT MONITORS
    bit      watch_unknown = 1'b0;
    int      unknown_seen = 0;
    int      off_edge_seen = 0;
    int      glitch_seen = 0;
    int      gated_rst_seen = 0;
    realtime last_change [0:3] = '{-1.0, -1.0, -1.0, -1.0};
    realtime gate_rise_at [0:1] = '{-1.0, -1.0};

    // Icarus gives a wrong $isunknown on a concatenation of nets, so reduce instead
    function automatic bit outputs_unknown();
        return (^{rst_a, rst_b, gate_a, gate_b}) === 1'bx;
    endfunction

    always @(posedge clk or negedge clk)
        if (watch_unknown && outputs_unknown()) begin
            if (unknown_seen == 0)
                $display("FAIL %0.3f ns: unknown output %b", $realtime, {rst_a, rst_b, gate_a, gate_b});
            unknown_seen++;
        end

    function automatic bit on_clock_edge(input realtime t);
        realtime edges = t / (CYCLE / 2);
        return edges - $floor(edges + 0.5) < 1.0e-6 && $floor(edges + 0.5) - edges < 1.0e-6;
    endfunction

    task automatic output_changed(input int index);
        if (watch_unknown && outputs_unknown()) begin
            if (unknown_seen == 0)
                $display("FAIL %0.3f ns: unknown output %b", $realtime, {rst_a, rst_b, gate_a, gate_b});
            unknown_seen++;
        end

        // Reset clears the outputs at once, off the clock
        if (rst_n === 1'b1 && !on_clock_edge($realtime)) begin
            if (off_edge_seen == 0)
                $display("FAIL %0.3f ns: output %0d moved between clock edges", $realtime, index);
            off_edge_seen++;
        end
        if (near(last_change[index], $realtime)) begin
            if (glitch_seen == 0)
                $display("FAIL %0.3f ns: output %0d glitched", $realtime, index);
            glitch_seen++;
        end
        last_change[index] = $realtime;
    endtask

    always @(rst_a) output_changed(0);
    always @(rst_b) output_changed(1);
    always @(gate_a) output_changed(2);
    always @(gate_b) output_changed(3);

    // Apart from the pre-arm, no RST may start while the gate is low
    for (genvar ch = 0; ch < 2; ch++) begin : gated_rst
        always @(posedge gate[ch]) gate_rise_at[ch] = $realtime;

        always @(posedge rst[ch])
            if (rst_n && !gate[ch]) begin
                realtime started;
                started = $realtime;
                #(CYCLE + 0.5);
                if (!near(gate_rise_at[ch], started + CYCLE)) begin
                    if (gated_rst_seen == 0)
                        $display("FAIL %0.3f ns: RST on channel %0d with its gate low", started, ch);
                    gated_rst_seen++;
                end
            end
    end

    // TIMING HELPERS
    realtime boundary_zero;  // a period boundary since the last reset

    function automatic realtime next_boundary(input realtime t);
        return boundary_zero + PERIOD * $ceil((t - boundary_zero) / PERIOD - 1.0e-9);
    endfunction

    function automatic realtime next_edge(input realtime t);
        return (CYCLE / 2) * $ceil(t / (CYCLE / 2) + 1.0e-9);
    endfunction

    function automatic realtime next_rising(input realtime t);
        return CYCLE / 2 + CYCLE * $ceil((t - CYCLE / 2) / CYCLE + 1.0e-9);
    endfunction

    function automatic realtime next_gate(input int ch, input realtime t);
        return next_boundary(t - ch * PERIOD / 2) + ch * PERIOD / 2;
    endfunction

    task automatic reset_sequencer(output realtime released);
        @(posedge clk);
        #3.0;
        rst_n = 1'b0;
        #(CYCLE);
        rst_n = 1'b1;
        released = $realtime;
    endtask

    // WEAK RANGE HOLD-OFF
    task automatic weak_sweep(input int ch, input int count);
        realtime edge_time, stop_time, sampling, wanted;
        holdoff = count[3:0];
        for (int step = 0; step < 20; step++) begin
            fall_delay = 1.0 + (step % 3);
            @(posedge clk);
            edge_time = $realtime;
            #(0.25 + 0.5 * step);
            stop_time = $realtime;
            photon(ch);
            sampling = edge_time + CYCLE;
            wanted = sampling + (count - 0.5) * CYCLE;
            #((count + 6) * CYCLE);
            expect_pulse(ch, stop_time, $realtime, wanted, CYCLE,
                         $sformatf("hold-off %0d, STOP %0.2f ns after a rising edge", count, 0.25 + 0.5 * step));
            check(wanted - stop_time >= (count - 0.5) * CYCLE - TOLERANCE &&
                  wanted - stop_time <= (count + 0.5) * CYCLE + TOLERANCE,
                  $sformatf("hold-off %0d window", count));
        end
    endtask

    // Photon during the hold-off RST, STOP back 1 to 3 ns after RST falls
    task automatic weak_redetect(input int ch);
        realtime stop_time, first_rst, again;
        holdoff = 4'd7;
        for (int fall = 1; fall <= 3; fall++)
            for (int rise = 1; rise <= 3; rise++)
                for (int place = 0; place < 3; place++) begin
                    fall_delay = fall;
                    rise_delay = rise;
                    @(posedge clk);
                    #(1.25 + place * 3.0);
                    stop_time = $realtime;
                    photon(ch);
                    first_rst = next_rising(stop_time) + 6.5 * CYCLE;
                    wait (rst[ch]);
                    #(0.5 + 4.0 * place);
                    photon(ch);
                    again = next_rising(first_rst + CYCLE + rise) + 6.5 * CYCLE;
                    #(12 * CYCLE);
                    expect_pulse(ch, stop_time, first_rst + CYCLE, first_rst, CYCLE,
                                 $sformatf("re-detection, first RST (fall %0d ns, rise %0d ns)", fall, rise));
                    expect_pulse(ch, first_rst + CYCLE, $realtime, again, CYCLE,
                                 $sformatf("re-detection, new hold-off (fall %0d ns, rise %0d ns)", fall, rise));
                end
        fall_delay = 2.0;
        rise_delay = 2.0;
    endtask

    // STOP that never drops during RST counts as a new detection
    task automatic weak_stuck(input int ch);
        realtime stop_time, first_rst;
        holdoff = 4'd7;
        @(posedge clk);
        #4.0;
        stop_time = $realtime;
        hold_through[ch] = 1;
        photon(ch);
        first_rst = next_rising(stop_time) + 6.5 * CYCLE;
        #(20 * CYCLE);
        expect_pulse(ch, stop_time, first_rst + CYCLE, first_rst, CYCLE, "STOP held through RST, first RST");
        expect_pulse(ch, first_rst + CYCLE, $realtime, first_rst + 1.5 * CYCLE + 6.5 * CYCLE, CYCLE,
                     "STOP held through RST, new hold-off");
    endtask

    // STOP pulses inside RST, and a late STOP fall, are ignored
    task automatic weak_ignore(input int ch);
        realtime stop_time, first_rst;
        holdoff = 4'd7;
        for (int late = 0; late < 2; late++) begin
            fall_delay = late ? 6.0 : 3.0;
            @(posedge clk);
            #6.0;
            stop_time = $realtime;
            photon(ch);
            first_rst = next_rising(stop_time) + 6.5 * CYCLE;
            wait (rst[ch]);
            #(fall_delay + 1.0);
            stop[ch] = 1'b1;
            #2.0;
            stop[ch] = 1'b0;
            #(20 * CYCLE);
            expect_pulse(ch, stop_time, $realtime, first_rst, CYCLE,
                         $sformatf("STOP ignored while RST is high (STOP falls %0.1f ns after RST)", fall_delay));
        end
        fall_delay = 2.0;
    endtask

    // Hold-off codes below the legal range behave as 2
    task automatic weak_clamp(input int ch);
        realtime stop_time;
        for (int count = 0; count < 2; count++) begin
            holdoff = count[3:0];
            @(posedge clk);
            #3.0;
            stop_time = $realtime;
            photon(ch);
            #(8 * CYCLE);
            expect_pulse(ch, stop_time, $realtime, next_rising(stop_time) + 1.5 * CYCLE, CYCLE,
                         $sformatf("hold-off code %0d acts as 2", count));
        end
        holdoff = 4'd7;
    endtask

    // STRONG RANGE
    task automatic strong_gates(input int periods);
        realtime start = next_boundary($realtime);
        int wrong = 0;
        #(start - $realtime + CYCLE / 2);
        for (int cycle = 0; cycle < 20 * periods; cycle++) begin
            if (gate_a !== (cycle % 20 < 10) || gate_b !== (cycle % 20 >= 10))
                wrong++;
            #(CYCLE);
        end
        check(wrong == 0, $sformatf("strong gate pattern wrong in %0d cycles", wrong));
        for (int period = 0; period < periods; period++) begin
            expect_pulse(0, start + period * PERIOD - 2 * CYCLE, start + period * PERIOD + 9 * CYCLE,
                         start + period * PERIOD - CYCLE, 1.5 * CYCLE, "pre-arm A around the gate rise");
            expect_pulse(1, start + period * PERIOD + 8 * CYCLE, start + period * PERIOD + 19 * CYCLE,
                         start + period * PERIOD + 9 * CYCLE, 1.5 * CYCLE, "pre-arm B around the gate rise");
        end
    endtask

    // In-window re-arm at the second sampling edge, half a cycle wide
    task automatic strong_sweep();
        realtime stop_time, wanted;
        for (int step = 0; step < 20; step++) begin
            fall_delay = 1.0 + (step % 3);
            for (int ch = 0; ch < 2; ch++) begin
                #(next_gate(ch, $realtime) - $realtime + 3 * CYCLE + 0.25 + 0.5 * step);
                stop_time = $realtime;
                photon(ch);
                wanted = next_edge(stop_time) + CYCLE / 2;
                #(4 * CYCLE);
                expect_pulse(ch, stop_time, $realtime, wanted, CYCLE / 2,
                             $sformatf("in-window RST, STOP %0.2f ns after a rising edge", 0.25 + 0.5 * step));
                check(wanted - stop_time > CYCLE / 2 && wanted - stop_time <= CYCLE + TOLERANCE,
                      "in-window RST leaves at least half a cycle of quench");
            end
        end
        fall_delay = 2.0;
    endtask

    task automatic strong_redetect();
        realtime stop_time, first_rst, again;
        for (int fall = 1; fall <= 3; fall++)
            for (int rise = 1; rise <= 3; rise++) begin
                fall_delay = fall;
                rise_delay = rise;
                for (int ch = 0; ch < 2; ch++) begin
                    #(next_gate(ch, $realtime) - $realtime + 3 * CYCLE + 0.25);
                    stop_time = $realtime;
                    photon(ch);
                    first_rst = next_edge(stop_time) + CYCLE / 2;
                    wait (rst[ch]);
                    #(0.5 + fall);
                    photon(ch);
                    again = next_edge(first_rst + CYCLE / 2 + rise) + CYCLE / 2;
                    #(5 * CYCLE);
                    expect_pulse(ch, stop_time, first_rst + CYCLE / 2, first_rst, CYCLE / 2,
                                 $sformatf("strong re-detection, first RST (fall %0d, rise %0d)", fall, rise));
                    expect_pulse(ch, first_rst + CYCLE / 2, $realtime, again, CYCLE / 2,
                                 $sformatf("strong re-detection, second RST (fall %0d, rise %0d)", fall, rise));
                end
            end
        fall_delay = 2.0;
        rise_delay = 2.0;
    endtask

    // STOP that never drops during the in-window RST, for RST starting on either edge
    task automatic strong_stuck();
        realtime stop_time, first_rst;
        for (int parity = 0; parity < 2; parity++) begin
            #(next_gate(0, $realtime) - $realtime + 3 * CYCLE + 0.25 + parity * CYCLE / 2);
            stop_time = $realtime;
            hold_through[0] = 1;
            photon(0);
            first_rst = next_edge(stop_time) + CYCLE / 2;
            #(5 * CYCLE);
            expect_pulse(0, stop_time, first_rst + CYCLE / 2, first_rst, CYCLE / 2,
                         "STOP held through the in-window RST, first RST");
            expect_pulse(0, first_rst + CYCLE / 2, $realtime, first_rst + 1.5 * CYCLE, CYCLE / 2,
                         "STOP held through the in-window RST, new re-arm");
        end
    endtask

    // Photon under the pre-arm tail, re-arm pending at the gate fall, STOP with the gate low
    task automatic strong_edges();
        realtime window;

        window = next_gate(0, $realtime);
        #(window - $realtime + 2.0);
        photon(0);
        #(4 * CYCLE);
        expect_pulse(0, window + CYCLE, window + 4 * CYCLE, window + 1.5 * CYCLE, CYCLE / 2,
                     "photon under the pre-arm tail is re-armed");

        window = next_gate(0, $realtime);
        #(window - $realtime + 8.5 * CYCLE + 3.5);
        photon(0);
        #(3 * CYCLE);
        expect_pulse(0, window + 8 * CYCLE, window + 11 * CYCLE, window + 9.5 * CYCLE, CYCLE / 2,
                     "last in-window RST ends with the gate");

        window = next_gate(0, $realtime);
        #(window - $realtime + 9 * CYCLE + 1.5);
        photon(0);
        #(3 * CYCLE);
        expect_none(0, window + 9 * CYCLE, window + 18 * CYCLE, "re-arm due after the gate falls is dropped");
        check(stop[0] == 1'b0, "model dropped STOP with the gate");

        window = next_gate(0, $realtime);
        #(window - $realtime + 2 * CYCLE + 1.0);
        stop[1] = 1'b1;
        #(5 * CYCLE);
        stop[1] = 1'b0;
        #(2 * CYCLE);
        expect_none(1, window, window + 8.5 * CYCLE, "STOP ignored while the gate is low");
    endtask

    // RANGE CHANGES
    task automatic enter_strong();
        realtime change, stop_time;
        holdoff = 4'd7;
        change = next_boundary($realtime + 10 * CYCLE);

        // A's hold-off RST falls due half a cycle before the change, B's is dropped
        #(change - $realtime - 7 * CYCLE - 2.25);
        stop_time = $realtime;
        photon(0);
        photon(1);
        #(2 * CYCLE);
        strong_range = 1'b1;
        #(change - $realtime + 3 * CYCLE);

        check(gate_a === 1'b1 && gate_b === 1'b0, "gates after the change to strong");
        check(near(last_change[3], change), $sformatf("gate B falls at the boundary %0.3f", change));
        expect_pulse(0, stop_time, change + 2 * CYCLE, change - CYCLE / 2, 1.5 * CYCLE,
                     "hold-off RST merged with the range-change RST on A");
        expect_none(1, stop_time, change + 8 * CYCLE, "no RST on B while its gate is low");
        #(12 * CYCLE);
        expect_pulse(1, change + 8 * CYCLE, change + 11 * CYCLE, change + 9 * CYCLE, 1.5 * CYCLE,
                     "first pre-arm on B after the change");
    endtask

    task automatic leave_strong();
        realtime change, stop_time;
        change = next_boundary($realtime + 8 * CYCLE);
        #(change - $realtime - 5 * CYCLE);
        strong_range = 1'b0;

        // B's in-window re-arm lands on the boundary itself
        #(change - $realtime - CYCLE / 2 - 1.75);
        stop_time = $realtime;
        photon(1);
        #(change - $realtime + 4 * CYCLE);
        check(gate_a === 1'b1 && gate_b === 1'b1, "both gates high after the change to weak");
        check(near(gate_rise_at[0], change), $sformatf("gate A rises at the boundary %0.3f", change));
        expect_pulse(0, change - 2 * CYCLE, change + 3 * CYCLE, change - CYCLE, 2 * CYCLE,
                     "pre-arm merged with the range-change RST on A");
        expect_pulse(1, stop_time, change + 3 * CYCLE, change, CYCLE,
                     "in-window re-arm merged with the range-change RST on B");
    endtask

    // Change the range at the next boundary that leaves time for the synchroniser
    task automatic next_change(input bit to_strong, output realtime change);
        change = next_boundary($realtime + 13 * CYCLE);
        #(change - $realtime - 12 * CYCLE);
        strong_range = to_strong;
    endtask

    // STOP on the channel that keeps its gate, at offset from the boundary
    task automatic across_change(input bit to_strong, input realtime offset);
        realtime change, stop_time, rise, width;
        int ch = to_strong ? 0 : 1;
        string range_name;
        if (to_strong)
            range_name = "strong";
        else
            range_name = "weak";
        next_change(to_strong, change);
        #(change + offset - $realtime);
        stop_time = $realtime;
        photon(ch);

        // Expected RST: the fixed one, the in-window re-arm or the weak hold-off
        if (to_strong) begin
            rise = offset < -CYCLE / 2 ? change : next_edge(stop_time) + CYCLE / 2;
            width = offset < -CYCLE / 2 ? CYCLE : CYCLE / 2;
        end else if (offset < -CYCLE / 2) begin
            rise = next_edge(stop_time) + CYCLE / 2;
            width = rise < change - CYCLE / 2 ? CYCLE / 2 : change + CYCLE - rise;
        end else begin
            rise = next_rising(change) + 6.5 * CYCLE;
            width = CYCLE;
        end
        #(change - $realtime + 10 * CYCLE);

        expect_pulse(ch, stop_time - 2.0, change + 10 * CYCLE, rise, width,
                     $sformatf("STOP %0.2f ns from the change to %s", offset, range_name));
        check(rise - stop_time > CYCLE / 2,
              $sformatf("RST %0.2f ns after STOP at the change to %s", rise - stop_time, range_name));
        if (to_strong)
            expect_none(1, change - 2 * CYCLE, change + 8 * CYCLE, "no RST on B before its pre-arm");
        else
            expect_pulse(0, change - 2 * CYCLE, change + 9 * CYCLE, change - CYCLE, 2 * CYCLE,
                         "pre-arm merged with the range-change RST on A");
    endtask

    task automatic change_sweep();
        holdoff = 4'd7;
        for (int step = 0; step < 49; step++) begin
            across_change(1'b1, -19.75 + 0.5 * step);
            across_change(1'b0, -19.75 + 0.5 * step);
        end
    endtask

    // Re-armed just before the change, then STOP 1.5 ns before the boundary
    task automatic rearmed_before_change();
        realtime change, first_stop, stop_time;

        next_change(1'b1, change);
        #(change - $realtime - 85.25);
        first_stop = $realtime;
        photon(0);
        #(change - $realtime - 1.5);
        stop_time = $realtime;
        photon(0);
        #(change - $realtime + 10 * CYCLE);
        expect_pulse(0, first_stop, stop_time, change - 1.5 * CYCLE, CYCLE,
                     "hold-off RST ending half a cycle before the change to strong");
        expect_pulse(0, stop_time, change + 10 * CYCLE, change + CYCLE / 2, CYCLE / 2,
                     "no fixed RST on a re-armed A, in-window re-arm after the change");

        next_change(1'b0, change);
        #(change - $realtime - 17.25);
        first_stop = $realtime;
        photon(1);
        #(change - $realtime - 1.5);
        stop_time = $realtime;
        photon(1);
        #(change - $realtime + 10 * CYCLE);
        expect_pulse(1, first_stop, stop_time, change - CYCLE, CYCLE / 2,
                     "in-window RST ending half a cycle before the change to weak");
        expect_pulse(1, stop_time, change + 10 * CYCLE, change + 7.5 * CYCLE, CYCLE,
                     "no fixed RST on a re-armed B, hold-off after the change");
    endtask

    // Hold-offs cut short by the change to strong
    task automatic held_off_across_change();
        realtime change, stop_time;
        next_change(1'b1, change);
        #(change - $realtime - 40.25);
        stop_time = $realtime;
        photon(0);
        photon(1);
        #(change - $realtime + 12 * CYCLE);
        expect_pulse(0, stop_time, change + 12 * CYCLE, change, CYCLE,
                     "fixed RST on A held off through the change");
        expect_pulse(1, stop_time, change + 12 * CYCLE, change + 9 * CYCLE, 1.5 * CYCLE,
                     "B held off through the change waits for its pre-arm");
        next_change(1'b0, change);
        #(change - $realtime + 10 * CYCLE);
    endtask

    // RESET
    task automatic after_reset(input bit strong_start);
        realtime released, first;
        strong_range = strong_start;
        #(3 * CYCLE);
        reset_sequencer(released);
        check(rst_a === 1'b0 && rst_b === 1'b0 && gate_a === 1'b0 && gate_b === 1'b0,
              "outputs low during reset");
        wait (gate_a === 1'b1);
        first = $realtime;
        boundary_zero = first;
        check(first - released <= 3 * CYCLE + TOLERANCE, "first period starts within three cycles of release");
        #(CYCLE / 2);
        check(gate_b === !strong_start, "gate B after reset release");
        #(11.5 * CYCLE);
        expect_pulse(0, released, first + 11 * CYCLE, first, CYCLE, "RST on A at reset release");
        if (strong_start)
            expect_none(1, released, first + 8 * CYCLE, "no RST on B before its pre-arm");
        else begin
            check(near(gate_rise_at[1], first), "gate B rises with gate A");
            expect_pulse(1, released, first + 11 * CYCLE, first, CYCLE, "RST on B at reset release");
        end
    endtask

    // SEQUENCE
    initial begin
        // Outputs must be known once rst_n has been low for one cycle
        #2.0;
        rst_n = 1'b0;
        #(CYCLE);
        watch_unknown = 1'b1;
        rst_n = 1'b1;
        wait (gate_a === 1'b1);
        boundary_zero = $realtime;
        #(2 * CYCLE);
        expect_pulse(0, 0.0, $realtime, boundary_zero, CYCLE, "RST on A at the first release");
        expect_pulse(1, 0.0, $realtime, boundary_zero, CYCLE, "RST on B at the first release");

        after_reset(1'b0);

        weak_sweep(0, 7);
        weak_sweep(1, 7);
        weak_sweep(0, 2);
        weak_sweep(1, 2);
        weak_sweep(0, 15);
        weak_sweep(1, 15);
        weak_redetect(0);
        weak_redetect(1);
        weak_stuck(0);
        weak_stuck(1);
        weak_ignore(0);
        weak_ignore(1);
        weak_clamp(0);

        enter_strong();
        strong_gates(3);
        strong_sweep();
        strong_redetect();
        strong_stuck();
        strong_edges();
        leave_strong();

        #(5 * CYCLE);
        weak_sweep(0, 7);
        change_sweep();
        rearmed_before_change();
        held_off_across_change();

        after_reset(1'b1);
        strong_gates(2);
        strong_sweep();

        strong_range = 1'b0;
        #(2 * PERIOD);

        check(unknown_seen == 0, $sformatf("%0d unknown outputs after reset", unknown_seen));
        check(off_edge_seen == 0, $sformatf("%0d output changes between clock edges", off_edge_seen));
        check(glitch_seen == 0, $sformatf("%0d output glitches", glitch_seen));
        check(gated_rst_seen == 0, $sformatf("%0d RST pulses with the gate low", gated_rst_seen));
        check(!log_full, "pulse log overflowed");
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // Bound on simulated time in case a wait never returns
    initial begin
        #(200000.0);
        failed++;
        $display("FAIL %0.3f ns: testbench timed out", $realtime);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule

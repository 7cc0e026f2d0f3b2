// Hold-off, gating and re-arm sequencer for the two apagate channels.
`timescale 1ns / 1ps

module apagate_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strong_range,
    input  logic [3:0] holdoff,
    input  logic       stop_a,
    input  logic       stop_b,
    output logic       rst_a,
    output logic       rst_b,
    output logic       gate_a,
    output logic       gate_b
);

    localparam logic [4:0] LAST_CYCLE = 5'd19;
    localparam logic [4:0] HALF_CYCLE = 5'd10;
    localparam logic [3:0] MIN_HOLDOFF = 4'd2;

    // RESET SYNCHRONISER
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end

    // RANGE SYNCHRONISER
    // No reset here, so the first period after release already sees the pin.
    logic strong_meta, strong_sync;

    always_ff @(posedge clk) begin
        strong_meta <= strong_range;
        strong_sync <= strong_meta;
    end

    // PERIOD AND GATES
    logic [4:0] cycle, cycle_next;
    logic       strong_mode, strong_next;
    logic       started, boundary, range_change;
    logic [1:0] gate, gate_next;
    logic [1:0] prearm, prearm_next;
    logic [1:0] fixed, fixed_next;
    logic [1:0] armed;
    logic [3:0] holdoff_count;

    always_comb begin
        boundary     = cycle == LAST_CYCLE;
        cycle_next   = boundary ? 5'd0 : cycle + 5'd1;
        strong_next  = boundary ? strong_sync : strong_mode;
        range_change = boundary && (!started || strong_sync != strong_mode);

        gate_next[0] = !strong_next || cycle_next < HALF_CYCLE;
        gate_next[1] = !strong_next || cycle_next >= HALF_CYCLE;

        prearm_next[0] = strong_next && cycle_next == LAST_CYCLE;
        prearm_next[1] = strong_next && cycle_next == HALF_CYCLE - 5'd1;

        // An armed channel gets no fixed RST, so an avalanche in flight is never cut. A channel
        // whose gate is low after the change waits for its pre-arm.
        fixed_next = range_change ? gate_next & ~armed : 2'b00;

        holdoff_count = holdoff < MIN_HOLDOFF ? MIN_HOLDOFF : holdoff;
    end

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            cycle       <= LAST_CYCLE;
            strong_mode <= 1'b0;
            started     <= 1'b0;
            gate        <= 2'b00;
            prearm      <= 2'b00;
            fixed       <= 2'b00;
        end else begin
            cycle       <= cycle_next;
            strong_mode <= strong_next;
            started     <= 1'b1;
            gate        <= gate_next;
            prearm      <= prearm_next;
            fixed       <= fixed_next;
        end

    assign gate_a = gate[0];
    assign gate_b = gate[1];

    // CHANNELS
    logic [1:0] stop, rst_level;

    assign stop  = {stop_b, stop_a};
    assign rst_a = rst_level[0];
    assign rst_b = rst_level[1];

    for (genvar ch = 0; ch < 2; ch++) begin : channel
        logic       sync_first, sync_second;  // weak range, rising edge only
        logic       holding;
        logic [3:0] remaining;
        logic       detect, weak_fire, weak_pulse;
        logic       sample_rise, sample_fall;  // strong range, both edges
        logic       trigger_rise, trigger_fall;
        logic       want_rise, want_fall;
        logic       rst_rise, rst_fall;

        // Weak range hold-off
        assign detect = !strong_mode && !holding && sync_second;

        // A hold-off RST due as the gate falls is dropped, the pre-arm re-arms later
        assign weak_fire = !strong_mode && gate_next[ch] &&
                           (holding ? remaining == 4'd0 : detect && holdoff_count == MIN_HOLDOFF);

        always_ff @(posedge clk or negedge reset_sync_n)
            if (!reset_sync_n) begin
                sync_first  <= 1'b0;
                sync_second <= 1'b0;
                holding     <= 1'b0;
                remaining   <= 4'd0;
            end else begin
                // Samples taken while RST is high are flushed, since STOP can still
                // show the old detection for a few ns after RST rises.
                sync_first  <= stop[ch] && !rst_level[ch] && !strong_mode;
                sync_second <= sync_first && !rst_level[ch];

                if (weak_pulse || strong_next)
                    holding <= 1'b0;
                else if (detect && holdoff_count > MIN_HOLDOFF) begin
                    holding   <= 1'b1;
                    remaining <= holdoff_count - 4'd3;
                end else if (holding && remaining != 4'd0)
                    remaining <= remaining - 4'd1;
            end

        always_ff @(negedge clk or negedge reset_sync_n)
            if (!reset_sync_n)
                weak_pulse <= 1'b0;
            else
                weak_pulse <= weak_fire;

        // Strong range re-arm
        always_ff @(posedge clk or negedge reset_sync_n)
            if (!reset_sync_n)
                sample_rise <= 1'b0;
            else
                sample_rise <= stop[ch] && !rst_level[ch];

        always_ff @(negedge clk or negedge reset_sync_n)
            if (!reset_sync_n)
                sample_fall <= 1'b0;
            else
                sample_fall <= stop[ch] && !rst_level[ch];

        assign trigger_rise = strong_mode && gate[ch] && gate_next[ch] &&
                              sample_fall && !rst_level[ch];
        assign trigger_fall = strong_mode && gate[ch] && sample_rise && !rst_level[ch];

        // Armed at the boundary
        // sample_rise is left out. Taken on the edge where an in-window RST rises, it still holds
        // the STOP which that RST serves, and a STOP that is really waiting also shows in
        // sample_fall. A STOP too late for sample_fall is sampled on the boundary itself and
        // re-armed by the new range's own rule.
        assign armed[ch] = started && gate[ch] && !rst_level[ch] && !sample_fall &&
                           !sync_first && !sync_second && !holding;

        // RST output
        // RST must move on both clock edges, so it is the XOR of a rising-edge and a
        // falling-edge flop. Only one of them changes at any edge, so it cannot glitch.
        assign want_rise = fixed_next[ch] || prearm_next[ch] || prearm[ch] ||
                           weak_pulse || trigger_rise;
        assign want_fall = fixed[ch] || prearm[ch] || weak_fire || trigger_fall;

        always_ff @(posedge clk or negedge reset_sync_n)
            if (!reset_sync_n)
                rst_rise <= 1'b0;
            else
                rst_rise <= want_rise ^ rst_fall;

        always_ff @(negedge clk or negedge reset_sync_n)
            if (!reset_sync_n)
                rst_fall <= 1'b0;
            else
                rst_fall <= want_fall ^ rst_rise;

        assign rst_level[ch] = rst_rise ^ rst_fall;
    end

endmodule

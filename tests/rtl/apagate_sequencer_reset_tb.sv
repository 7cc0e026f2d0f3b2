// Reset test for the apagate sequencer.
`timescale 1ns / 1ps

module apagate_sequencer_reset_tb;

    localparam realtime CYCLE = 10.0;
    localparam int OUTPUTS = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       strong_range = 1'b0;
    logic [3:0] holdoff = 4'd7;
    logic       stop_a = 1'b0;
    logic       stop_b = 1'b0;
    wire        rst_a, rst_b, gate_a, gate_b;
    wire  [OUTPUTS-1:0] outputs = {gate_b, gate_a, rst_b, rst_a};

    apagate_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .strong_range(strong_range),
        .holdoff(holdoff),
        .stop_a(stop_a),
        .stop_b(stop_b),
        .rst_a(rst_a),
        .rst_b(rst_b),
        .gate_a(gate_a),
        .gate_b(gate_b)
    );

    always #(CYCLE / 2) clk = ~clk;

    // CHANNEL MODEL
    // STOP rises with a photon on a gated, armed channel and falls 2 ns after RST rises
    task automatic photon(input int ch);
        if (ch == 0 && gate_a === 1'b1 && rst_a === 1'b0)
            stop_a = 1'b1;
        if (ch == 1 && gate_b === 1'b1 && rst_b === 1'b0)
            stop_b = 1'b1;
    endtask

    always @(posedge rst_a) #2.0 stop_a = 1'b0;
    always @(posedge rst_b) #2.0 stop_b = 1'b0;
    always @(negedge gate_a) stop_a = 1'b0;
    always @(negedge gate_b) stop_b = 1'b0;

    // OUTPUT CHECKS
    bit    watch = 1'b0;
    bit    unknown [0:OUTPUTS-1];
    int    moves [0:OUTPUTS-1];
    string names [0:OUTPUTS-1] = '{"rst_a", "rst_b", "gate_a", "gate_b"};

    // Icarus 13 returns 1 from $isunknown on a concatenation of known nets, so reduce each bit
    initial
        forever begin
            @(posedge clk or negedge clk);
            #(CYCLE / 4);
            if (watch)
                for (int index = 0; index < OUTPUTS; index++)
                    if ((^outputs[index]) === 1'bx && !unknown[index]) begin
                        unknown[index] = 1'b1;
                        $display("unknown: %s is %b at %0.3f ns", names[index], outputs[index], $realtime);
                    end
        end

    for (genvar index = 0; index < OUTPUTS; index++) begin : movement
        always @(outputs[index])
            if (watch)
                moves[index]++;
    end

    // STIMULUS
    task automatic cycles(input int count, input realtime after);
        repeat (count) @(posedge clk);
        #(after);
    endtask

    int total = 0;

    initial begin
        // Reset held for ten cycles, released 2 ns after a rising edge
        cycles(10, 2.0);
        rst_n = 1'b1;
        #(CYCLE);
        watch = 1'b1;

        // Weak range hold-off on each channel
        cycles(9, 1.0);
        photon(0);
        cycles(10, 3.0);
        photon(1);
        cycles(12, 0.0);

        // Strong range from the boundary 43 rising edges after release
        strong_range = 1'b1;
        cycles(14, 1.3);
        photon(0);
        cycles(10, 2.1);
        photon(1);

        // Second reset while A's pre-arm is high
        cycles(6, 1.0);
        rst_n = 1'b0;
        cycles(3, 2.0);
        rst_n = 1'b1;

        // Strong again, then STOP on B 1.5 ns before the change back to weak
        cycles(14, 3.0);
        photon(1);
        cycles(9, 0.0);
        strong_range = 1'b0;
        cycles(19, 8.5);
        photon(1);
        cycles(8, 3.0);
        photon(0);
        cycles(15, 0.0);

        // An output stuck unknown is counted, a known one that never moved means the stimulus is wrong
        for (int index = 0; index < OUTPUTS; index++) begin
            if (moves[index] == 0 && !unknown[index])
                $display("FAIL %s never moved after release", names[index]);
            total += unknown[index];
        end
        $display("unknown_outputs = %0d", total);
        $finish(0);
    end

    // Bound on simulated time
    initial begin
        #(20000.0);
        $display("FAIL reset test timed out at %0.3f ns", $realtime);
        $finish(0);
    end

endmodule

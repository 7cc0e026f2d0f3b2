// Non-paralysable channel of fixed dead time on the model's Poisson light.
`timescale 1ns / 1ps

module fixed_dead_time_tb;

    wire     photon;
    real     rate_mcps, dead_ns;
    int      count, seed, detected = 0;
    realtime free_at = 0;

    apagate_light light (.photon(photon));

    always @(light.emitted)
        if ($realtime >= free_at) begin
            detected++;
            free_at = $realtime + dead_ns;
        end

    initial begin
        if (!$value$plusargs("rate_mcps=%f", rate_mcps) || !$value$plusargs("dead_ns=%f", dead_ns) ||
            !$value$plusargs("count=%d", count) || !$value$plusargs("seed=%d", seed))
            $fatal(1, "fixed dead time bench: +rate_mcps, +dead_ns, +count and +seed are needed");
        light.shine(rate_mcps, count, seed, 0.0);
        #(dead_ns);
        $display("photons = %0d", light.photons);
        $display("lost = %0d", light.photons - detected);
        $display("onsets = %0d", detected);
        $display("detected = %0d", detected);
        $display("extra = 0");
        $display("fixed dead time bench done");
        $finish;
    end

endmodule

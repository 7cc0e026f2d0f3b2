// Seeded Poisson photon source for the pixel model's benches.
`timescale 1ns / 1ps

module apagate_light (
    output logic photon
);

    localparam realtime WIDTH = 0.2;

    int   photons = 0;
    event emitted;                  // one for every photon, also those closer than WIDTH

    initial photon = 1'b0;

    // Exponential gaps drawn in whole picoseconds, so a seed gives the same light everywhere
    task automatic shine(input real rate_mcps, input int count, input int seed, input realtime start);
        int gap_ps, mean_ps, state;
        if (!(rate_mcps > 0) || count <= 0)
            $fatal(1, "light: rate %f Mcps and count %0d must be positive", rate_mcps, count);
        mean_ps = $rtoi(1.0e6 / rate_mcps);
        state = seed;
        #(start - $realtime);
        repeat (count) begin
            gap_ps = $dist_exponential(state, mean_ps);
            #(gap_ps * 0.001);
            photons++;
            -> emitted;
            photon = 1'b1;
            photon <= #(WIDTH) 1'b0;
        end
    endtask

endmodule

// Sequencer RTL around the pixel model, on listed photons or seeded Poisson light.
`timescale 1ns / 1ps

module apagate_pixel_bench;
    import apagate_model::*;

    localparam realtime CYCLE = 10.0;
    localparam realtime RESET_RELEASE = 35.1;
    localparam realtime DUMP_STEP = 0.02;
    localparam realtime PHOTON_WIDTH = 0.2;

    real     vdd = 1.2;
    logic    strong_range = 1'b0;
    realtime end_time = 0;

    logic clk = 1'b0, rst_n = 1'b0;
    logic photon_a = 1'b0, photon_b = 1'b0;
    wire  light_photon;
    wire  rst_a, rst_b, gate_a, gate_b, stop_a, stop_b, onset_a, onset_b, armed_a, armed_b;
    wire  rst_channel_a, rst_channel_b;
    real  diode_a, diode_b;

    apagate_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .strong_range(strong_range), .holdoff(4'd7),
        .stop_a(stop_a), .stop_b(stop_b),
        .rst_a(rst_a), .rst_b(rst_b), .gate_a(gate_a), .gate_b(gate_b));

    apagate_pixel pixel (
        .photon_a(photon_a), .photon_b(photon_b),
        .rst_a(rst_a), .rst_b(rst_b), .gate_a(gate_a), .gate_b(gate_b),
        .stop_a(stop_a), .stop_b(stop_b), .onset_a(onset_a), .onset_b(onset_b),
        .armed_a(armed_a), .armed_b(armed_b),
        .rst_channel_a(rst_channel_a), .rst_channel_b(rst_channel_b),
        .diode_a(diode_a), .diode_b(diode_b));

    // CLOCK AND RESET
    // Edges fall where the transistor bench's sequencer sees them, a measured offset after
    // each nominal edge of its clock source.
    initial begin : clock
        realtime base;
        load_parameters();
        base = 0;
        forever begin
            #(base + clock_rise_ns - $realtime) clk = 1'b1;
            #(base + CYCLE / 2 + clock_fall_ns - $realtime) clk = 1'b0;
            base = base + CYCLE;
        end
    end

    initial #(RESET_RELEASE) rst_n = 1'b1;

    // PHOTONS
    int photons = 0, lost = 0;

    task automatic land(input byte target);
        logic to_a;
        photons++;
        case (target)
            "a": to_a = 1'b1;
            "b": to_a = 1'b0;
            "r": begin                      // routed: A first, then B, else lost
                if (armed_a)
                    to_a = 1'b1;
                else if (armed_b)
                    to_a = 1'b0;
                else begin
                    lost++;
                    return;
                end
            end
            default: $fatal(1, "model bench: unknown photon target %c", target);
        endcase
        if (to_a) begin
            photon_a = 1'b1;
            photon_a <= #(PHOTON_WIDTH) 1'b0;
        end else begin
            photon_b = 1'b1;
            photon_b <= #(PHOTON_WIDTH) 1'b0;
        end
    endtask

    // "time_ns target" lines, target a, b or r (routed), in time order
    task automatic listed_photons(input string path);
        int file, line_number, fields;
        string line;
        real at;
        byte target;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model bench: cannot open photon list %s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            if (line.len() <= 1 || line[0] == "#")
                continue;
            fields = $sscanf(line, "%f %c", at, target);
            if (fields != 2 || at < $realtime)
                $fatal(1, "model bench: %s line %0d is not \"time_ns target\" in time order: %s",
                       path, line_number, line);
            #(at - $realtime);
            land(target);
        end
        $fclose(file);
    endtask

    apagate_light light (.photon(light_photon));

    // Every photon lands, and one that comes while its diode's photon pulse is still high is
    // lost there, as it would be on the bench diode
    always @(light.emitted) land("r");

    // DUMP
    // Rows every DUMP_STEP, and two rows at every edge, so crossings come out exact.
    int dump = 0;

    // The rows between edges show the levels that the edge rows last wrote, so no row can show
    // a new level ahead of its edge. The row just before an edge repeats the diode levels of the
    // row before it, because a held avalanche moves the diode at the edge itself.
    wire  [7:0] digital = {onset_a, stop_a, rst_channel_a, pixel.channel_a.raw,
                           onset_b, stop_b, rst_channel_b, pixel.channel_b.raw};
    logic [7:0] previous = 8'b0;
    real        last_a = 0.0, last_b = 0.0;

    task automatic write_row(input logic [7:0] d, input bit hold_diodes);
        if (!hold_diodes) begin
            last_a = pixel.channel_a.diode_at($realtime);
            last_b = pixel.channel_b.diode_at($realtime);
        end
        $fdisplay(dump, "%.6e %0d %.4f %.4f %.6f %.4f %0d %.4f %.4f %.6f %.4f", $realtime * 1.0e-9,
                  d[7], d[6] * vdd, d[5] * vdd, last_a, d[4] * vdd,
                  d[3], d[2] * vdd, d[1] * vdd, last_b, d[0] * vdd);
    endtask

    always @(digital)
        if (dump != 0) begin
            write_row(previous, 1'b1);
            write_row(digital, 1'b0);
            previous = digital;
        end

    initial begin
        #0;
        if (dump != 0)
            forever begin
                write_row(previous, 1'b0);
                #(DUMP_STEP);
            end
    end

    // RUN
    initial begin
        string path, landing;
        real rate;
        int count, seed, strong_flag;
        realtime start;

        load_parameters();
        if ($value$plusargs("vdd=%f", vdd) && !(vdd > 0.5 && vdd < 2.0))
            $fatal(1, "model bench: vdd %f is not a core supply", vdd);
        if (!$value$plusargs("strong=%d", strong_flag) || (strong_flag != 0 && strong_flag != 1))
            $fatal(1, "model bench: +strong=0 or +strong=1 is needed");
        strong_range = strong_flag[0];
        if ($value$plusargs("dump=%s", path)) begin
            dump = $fopen(path, "w");
            if (dump == 0)
                $fatal(1, "model bench: cannot write %s", path);
            $fdisplay(dump, "time onset_a stop_a rst_a apd_a raw_a onset_b stop_b rst_b apd_b raw_b");
        end

        if ($value$plusargs("photons=%s", path)) begin
            if (!$value$plusargs("end_ns=%f", end_time))
                $fatal(1, "model bench: a photon list needs +end_ns");
            listed_photons(path);
            #(end_time - $realtime);
        end else if ($value$plusargs("rate_mcps=%f", rate)) begin
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("seed=%d", seed) ||
                !$value$plusargs("start_ns=%f", start) || !(rate > 0) || count <= 0)
                $fatal(1, "model bench: Poisson light needs +rate_mcps, +count, +seed and +start_ns");
            light.shine(rate, count, seed, start);
            #(200.0);
        end else
            $fatal(1, "model bench: give +photons=FILE or +rate_mcps=R");

        if (dump != 0)
            $fclose(dump);
        $display("photons = %0d", photons);
        $display("lost = %0d", lost);
        $display("onsets = %0d", pixel.channel_a.onsets + pixel.channel_b.onsets);
        $display("detected = %0d", pixel.channel_a.detections + pixel.channel_b.detections);
        $display("extra = %0d", pixel.channel_a.extra_stops + pixel.channel_b.extra_stops);
        $display("model bench done");
        $finish;
    end

endmodule

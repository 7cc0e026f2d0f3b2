// Real-number model of the apagate pixel, two channels timed by parameters taken from the transistors.
`timescale 1ns / 1ps

package apagate_model;

    localparam realtime NEVER = 1.0e15;

    // PARAMETERS
    // Times in ns, levels in volts, read once for the whole pixel from "name value" lines
    real onset_ns;              // photon at the diode to avalanche onset
    real stop_armed_ns;         // onset to STOP, other channel armed
    real stop_quenched_ns;      // onset to STOP, other channel quenched
    real stop_fall_ns;          // RST at the channel to STOP low
    real stop_after_rst_ns;     // RST falling to STOP, avalanche held through RST
    real quench_ns;             // onset to the end of the avalanche
    real quench_after_rst_ns;   // RST falling to the end of a held avalanche
    real live_ns;               // RST at the channel to the diode able to latch again
    real rearm_ns;              // RST at the channel to re-armed
    real gate_delay_ns;         // gate falling to the delayed gate falling
    real gate_quench_ns;        // gate falling to the diode unable to latch
    real rst_rise_ns;           // sequencer clock edge to RST rising at the channel
    real rst_fall_ns;
    real gate_rise_ns;          // sequencer clock edge to the gate at the channel
    real gate_fall_ns;
    real clock_rise_ns;         // nominal clock edge to the edge the sequencer sees
    real clock_fall_ns;
    real quenched_v;            // diode terminal held quenched
    real held_v;                // diode terminal while RST holds an avalanche
    real cathode_v;             // bench diode cathode
    real latch_v;               // least excess bias that latches an avalanche
    real band_v;                // re-armed within this of 0 V

    localparam int COUNT = 22;
    bit loaded = 0;

    function automatic string name_of(input int index);
        case (index)
            0:  return "onset_ns";
            1:  return "stop_armed_ns";
            2:  return "stop_quenched_ns";
            3:  return "stop_fall_ns";
            4:  return "stop_after_rst_ns";
            5:  return "quench_ns";
            6:  return "quench_after_rst_ns";
            7:  return "live_ns";
            8:  return "rearm_ns";
            9:  return "gate_delay_ns";
            10: return "gate_quench_ns";
            11: return "rst_rise_ns";
            12: return "rst_fall_ns";
            13: return "gate_rise_ns";
            14: return "gate_fall_ns";
            15: return "clock_rise_ns";
            16: return "clock_fall_ns";
            17: return "quenched_v";
            18: return "held_v";
            19: return "cathode_v";
            20: return "latch_v";
            21: return "band_v";
            default: return "";
        endcase
    endfunction

    task automatic assign_value(input int index, input real value);
        case (index)
            0:  onset_ns = value;
            1:  stop_armed_ns = value;
            2:  stop_quenched_ns = value;
            3:  stop_fall_ns = value;
            4:  stop_after_rst_ns = value;
            5:  quench_ns = value;
            6:  quench_after_rst_ns = value;
            7:  live_ns = value;
            8:  rearm_ns = value;
            9:  gate_delay_ns = value;
            10: gate_quench_ns = value;
            11: rst_rise_ns = value;
            12: rst_fall_ns = value;
            13: gate_rise_ns = value;
            14: gate_fall_ns = value;
            15: clock_rise_ns = value;
            16: clock_fall_ns = value;
            17: quenched_v = value;
            18: held_v = value;
            19: cathode_v = value;
            20: latch_v = value;
            21: band_v = value;
        endcase
    endtask

    // The file named by +parameters=PATH, else apagate_pixel.params in the run folder
    task automatic load_parameters();
        string path;
        if (loaded)
            return;
        if (!$value$plusargs("parameters=%s", path))
            path = "apagate_pixel.params";
        read_parameters(path);
        loaded = 1;
    endtask

    // Every name exactly once, every value a plain number, nothing else but comments
    task automatic read_parameters(input string path);
        int seen [COUNT];
        int file, fields, line_number, index;
        string line, name, rest;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameters: cannot open %s", path);
        for (int i = 0; i < COUNT; i++)
            seen[i] = 0;
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#")
                continue;
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields != 2 || !plain_number(line.substr(name.len(), line.len() - 1)))
                $fatal(1, "model parameters: %s line %0d is not \"name value\": %s", path, line_number, line);
            index = -1;
            for (int i = 0; i < COUNT; i++)
                if (name_of(i) == name)
                    index = i;
            if (index < 0)
                $fatal(1, "model parameters: %s line %0d: unknown name %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "model parameters: %s line %0d: %s given twice", path, line_number, name);
            seen[index] = 1;
            assign_value(index, value);
        end
        $fclose(file);
        for (int i = 0; i < COUNT; i++)
            if (!seen[i])
                $fatal(1, "model parameters: %s has no %s", path, name_of(i));
        check_parameters(path);
    endtask

    // One number with optional sign, fraction and exponent, blanks around it
    function automatic bit plain_number(input string text);
        int position, digits;
        position = 0;
        while (position < text.len() && (text[position] == " " || text[position] == "\t"))
            position++;
        if (position < text.len() && (text[position] == "-" || text[position] == "+"))
            position++;
        digits = 0;
        while (position < text.len() && ((text[position] >= "0" && text[position] <= "9") || text[position] == ".")) begin
            if (text[position] != ".")
                digits++;
            position++;
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "-" || text[position] == "+"))
                position++;
            digits = 0;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                digits++;
                position++;
            end
            if (digits == 0)
                return 0;
        end
        while (position < text.len() && (text[position] == " " || text[position] == "\t" || text[position] == "\r"))
            position++;
        return position == text.len();
    endfunction

    // The exponentials below need these orderings
    task automatic check_parameters(input string path);
        real threshold;
        threshold = cathode_v - latch_v;
        if (quenched_v <= threshold)
            $fatal(1, "model parameters: %s: quenched_v %.3f V does not end an avalanche (needs above %.3f V)",
                   path, quenched_v, threshold);
        if (held_v >= threshold || held_v <= band_v)
            $fatal(1, "model parameters: %s: held_v %.3f V lies outside %.3f to %.3f V", path, held_v,
                   band_v, threshold);
        if (live_ns <= 0 || rearm_ns <= live_ns)
            $fatal(1, "model parameters: %s: rearm_ns must exceed live_ns > 0", path);
        if (gate_quench_ns <= gate_delay_ns)
            $fatal(1, "model parameters: %s: gate_quench_ns must exceed gate_delay_ns", path);
        if (quench_ns <= 0 || quench_after_rst_ns <= 0 || stop_armed_ns <= 0 || stop_quenched_ns <= 0 ||
            stop_after_rst_ns <= 0 || stop_fall_ns <= 0 || onset_ns < 0)
            $fatal(1, "model parameters: %s: a delay is not positive", path);
    endtask

endpackage


// One channel. The diode terminal follows one exponential segment at a time,
//   diode(t) = target + (start - target) * exp(-(t - from) / tau),  t >= from,
// and it holds start before from.
module apagate_channel_model
    import apagate_model::*;
(
    input  logic rst,          // at the channel
    input  logic gate,         // at the channel
    input  logic onset_in,     // rising edge: a photon reaches the diode, already delayed by onset_ns
    input  logic other_armed,
    output logic stop,
    output logic onset,        // avalanche current above the latching current
    output logic armed,        // gate high, terminal in the band and STOP low
    output real  diode
);

    typedef enum {ARMED, AVALANCHE, QUENCHED, REARMING} state_t;

    state_t      state = QUENCHED;
    logic        held = 1'b0;        // avalanche latched through RST
    logic        raw = 1'b0;         // comparator output
    logic        masked = 1'b0;      // RST has reached the quench logic
    logic        late = 1'b0;        // gate with its falling edge delayed
    logic        reported = 1'b0;    // this avalanche has drawn its STOP

    realtime raw_at = NEVER, raw_low_at = NEVER, end_at = NEVER, armed_at = NEVER, late_at = NEVER;

    real     segment_start, segment_target, segment_tau;
    realtime segment_from;

    int onsets = 0, detections = 0, extra_stops = 0;

    event changed;

    // A channel starts quenched, as the gate is low while the sequencer is in reset
    initial begin
        load_parameters();
        segment(0.0, quenched_v, quenched_v, 0.0);
        stop  = 1'b0;
        onset = 1'b0;
        armed = 1'b0;
        diode = quenched_v;
    end

    // DIODE TERMINAL
    function automatic real terminal(input realtime t);
        if (t <= segment_from || segment_tau <= 0)
            return segment_start;
        return segment_target + (segment_start - segment_target) * $exp(-(t - segment_from) / segment_tau);
    endfunction

    task automatic segment(input realtime from, input real start, input real target, input real tau);
        segment_from   = from;
        segment_start  = start;
        segment_target = target;
        segment_tau    = tau;
    endtask

    // Avalanche, gate-forced quench and held release all rise towards quenched_v and pass the
    // latching threshold after the measured time.
    function automatic real rise_tau(input real start, input real rise_ns);
        real threshold;
        threshold = cathode_v - latch_v;
        if (start >= threshold)
            return rise_ns;
        return rise_ns / $ln((quenched_v - start) / (quenched_v - threshold));
    endfunction

    // Re-arm falls from quenched_v, passes the latching threshold after live_ns and enters the
    // band after rearm_ns, which fixes both its start and its time constant.
    task automatic rearm_segment(input realtime from);
        real threshold, tau;
        realtime start;
        threshold = cathode_v - latch_v;
        tau = (rearm_ns - live_ns) / $ln(threshold / band_v);
        start = live_ns - tau * $ln(quenched_v / threshold);
        segment(from + (start > 0 ? start : 0), quenched_v, 0.0, tau);
    endtask

    function automatic bit can_latch(input realtime t);
        return cathode_v - terminal(t) > latch_v;
    endfunction

    // EVENTS
    task automatic start_avalanche(input realtime t);
        onsets++;
        state    = AVALANCHE;
        onset    = 1'b1;
        reported = 1'b0;
        armed_at = NEVER;
        if (rst) begin
            held   = 1'b1;
            end_at = NEVER;
            segment(t, held_v, held_v, 0.0);
        end else begin
            raw_at = t + (other_armed ? stop_armed_ns : stop_quenched_ns);
            end_at = t + quench_ns;
            segment(t, terminal(t), quenched_v, rise_tau(terminal(t), quench_ns));
        end
    endtask

    task automatic rst_rising(input realtime t);
        raw_low_at = t + stop_fall_ns;
        raw_at = NEVER;
        if (state == AVALANCHE) begin
            // The reset device cannot pull below the latching current, so the avalanche stays on
            held   = 1'b1;
            end_at = NEVER;
            segment(t, held_v, held_v, 0.0);
        end else begin
            state    = REARMING;
            armed_at = t + rearm_ns;
            rearm_segment(t);
        end
    endtask

    task automatic rst_falling(input realtime t);
        masked = 1'b0;
        raw_low_at = NEVER;
        if (held) begin
            held   = 1'b0;
            raw_at = t + stop_after_rst_ns;
            end_at = t + quench_after_rst_ns;
            segment(t, held_v, quenched_v, rise_tau(held_v, quench_after_rst_ns));
        end else if (!late) begin
            gate_quench(t);
        end
    endtask

    // The delayed gate has fallen with RST low, so the driver pulls D up
    task automatic gate_quench(input realtime t);
        if (state == AVALANCHE)
            return;
        state    = QUENCHED;
        armed_at = NEVER;
        segment(t, terminal(t), quenched_v, rise_tau(terminal(t), gate_quench_ns - gate_delay_ns));
    endtask

    // STOP = raw and the delayed gate and not RST, as in the quench logic
    task automatic settle_stop();
        logic next;
        next = raw && late && !masked;
        if (next && !stop) begin
            if (state == AVALANCHE || state == QUENCHED) begin
                if (!reported) begin
                    reported = 1'b1;
                    detections++;
                end else
                    extra_stops++;
            end
        end
        stop  = next;
        armed = state == ARMED && gate && !stop;
    endtask

    // SCHEDULER
    // One process per channel wakes at the earliest due time or at any input edge.
    function automatic realtime due();
        realtime t;
        t = raw_at;
        if (raw_low_at < t) t = raw_low_at;
        if (end_at < t) t = end_at;
        if (armed_at < t) t = armed_at;
        if (late_at < t) t = late_at;
        return t;
    endfunction

    always @(posedge onset_in) begin
        if (state != AVALANCHE && can_latch($realtime))
            start_avalanche($realtime);
        settle_stop();
        -> changed;
    end

    always @(rst) begin
        if (rst)
            rst_rising($realtime);
        else
            rst_falling($realtime);
        settle_stop();
        -> changed;
    end

    always @(gate) begin
        if (gate) begin
            late    = 1'b1;
            late_at = NEVER;
        end else
            late_at = $realtime + gate_delay_ns;
        settle_stop();
        -> changed;
    end

    // The process wakes on an input edge or on wake_at, which a delayed non-blocking assignment
    // sets to the due time when it comes. A wake that finds nothing due does nothing, so a due
    // time that moves leaves only harmless wakes behind. Due times count as reached within half
    // the time precision, because a shorter delay rounds to zero.
    localparam realtime SLACK = 0.0005;
    realtime wake_at = 0.0;

    always @(changed or wake_at) begin
        while (due() <= $realtime + SLACK) begin
            if (raw_low_at <= $realtime + SLACK) begin
                raw_low_at = NEVER;
                raw    = 1'b0;
                masked = 1'b1;
            end
            if (raw_at <= $realtime + SLACK) begin
                raw_at = NEVER;
                raw = 1'b1;
            end
            if (end_at <= $realtime + SLACK) begin
                end_at = NEVER;
                onset  = 1'b0;
                state  = QUENCHED;
            end
            if (armed_at <= $realtime + SLACK) begin
                armed_at = NEVER;
                state    = ARMED;
            end
            if (late_at <= $realtime + SLACK) begin
                late_at = NEVER;
                late    = 1'b0;
                if (!rst)
                    gate_quench($realtime);
            end
        end
        settle_stop();
        if (due() < NEVER)
            wake_at <= #(due() - $realtime) due();
    end

    always @(changed or segment_from)
        diode = terminal($realtime);

    function automatic real diode_at(input realtime t);
        return terminal(t);
    endfunction

endmodule


// The pixel, with the path from the sequencer's outputs to each channel
module apagate_pixel
    import apagate_model::*;
(
    input  logic photon_a,     // rising edge: a photon reaches diode A
    input  logic photon_b,
    input  logic rst_a,        // from the sequencer
    input  logic rst_b,
    input  logic gate_a,
    input  logic gate_b,
    output logic stop_a,
    output logic stop_b,
    output logic onset_a,
    output logic onset_b,
    output logic armed_a,
    output logic armed_b,
    output logic rst_channel_a,
    output logic rst_channel_b,
    output real  diode_a,
    output real  diode_b
);

    logic gate_channel_a = 1'b0, gate_channel_b = 1'b0;
    logic onset_in_a = 1'b0, onset_in_b = 1'b0;

    initial begin
        load_parameters();
        rst_channel_a = 1'b0;
        rst_channel_b = 1'b0;
    end

    // CLOCK TO CHANNEL
    always @(rst_a) rst_channel_a <= #(rst_a ? rst_rise_ns : rst_fall_ns) rst_a;
    always @(rst_b) rst_channel_b <= #(rst_b ? rst_rise_ns : rst_fall_ns) rst_b;
    always @(gate_a) gate_channel_a <= #(gate_a ? gate_rise_ns : gate_fall_ns) gate_a;
    always @(gate_b) gate_channel_b <= #(gate_b ? gate_rise_ns : gate_fall_ns) gate_b;

    // PHOTONS
    always @(photon_a) onset_in_a <= #(onset_ns) photon_a;
    always @(photon_b) onset_in_b <= #(onset_ns) photon_b;

    apagate_channel_model channel_a (
        .rst(rst_channel_a), .gate(gate_channel_a), .onset_in(onset_in_a), .other_armed(armed_b),
        .stop(stop_a), .onset(onset_a), .armed(armed_a), .diode(diode_a));

    apagate_channel_model channel_b (
        .rst(rst_channel_b), .gate(gate_channel_b), .onset_in(onset_in_b), .other_armed(armed_a),
        .stop(stop_b), .onset(onset_b), .armed(armed_b), .diode(diode_b));

endmodule

// golref real-number model

`timescale 1ns / 1ps

// Delay generator in oscillator mode
// tick toggles at every one-shot end, so its half period is t plus the delay of the path that
// ends a one-shot and starts the other.
module golref_model_delay (
    input  logic       osc,
    input  logic [5:0] trim,
    output logic       tick
);

    real half_ns [0:63];
    bit known [0:63];

    initial tick = 1'b0;

    always begin
        if (osc) begin
            if (!known[trim]) $fatal(1, "golref_model: no half period for code %0d", trim);
            #(half_ns[trim]);
            if (osc) tick = ~tick;
        end else begin
            tick = 1'b0;
            @(posedge osc);
        end
    end

endmodule

// Converter
module golref_model (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_load,
    input  logic [5:0] trim_in,
    output logic       bit_out,
    output logic       frame,
    output logic       cal_done,
    output logic       cal_error,
    output logic [5:0] trim
);

    logic osc, tick, clr;

    golref_ctrl controller (
        .clk, .rst_n, .trim_load, .trim_in, .tick,
        .osc, .trim, .clr, .frame, .cal_done, .cal_error
    );

    golref_model_delay delay (.osc, .trim, .tick);

    // Loop parameters
    // The first integrator's steps are those of the reference deck: u1 moves by input_gain vin
    // plus step_high with the bit high, or step_low with it low, each from u1 = 0.
    real input_gain, step_high, step_low;
    real ota1_gain, ota2_gain, cvg_over_cint1, a2, cs2_over_ci2;
    real comparator_offset;
    real noise_input, noise_u1;
    integer noise_on, seed;

    // Loop state
    real u1, u2, p1, g1, p2, g2, sampled;

    // Read the parameter file
    function automatic real required(input string name, input string path);
        integer file, status, code;
        string key;
        real value, found;
        bit seen;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "golref_model: cannot open %s", path);
        seen = 0;
        found = 0.0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%s", key);
            if (status != 1) break;
            if (key == "half_ns") status = $fscanf(file, "%d %f\n", code, value);
            else begin
                status = $fscanf(file, "%f\n", value);
                if (status != 1) $fatal(1, "golref_model: no value for %s in %s", key, path);
                if (key == name) begin
                    found = value;
                    seen = 1;
                end
            end
        end
        $fclose(file);
        if (!seen) $fatal(1, "golref_model: %s gives no %s", path, name);
        return found;
    endfunction

    task automatic read_table(input string path);
        integer file, status, code;
        string key;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "golref_model: cannot open %s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%s", key);
            if (status != 1) break;
            if (key == "half_ns") begin
                status = $fscanf(file, "%d %f\n", code, value);
                if (status != 2 || code < 0 || code > 63 || value <= 0.0)
                    $fatal(1, "golref_model: bad half_ns row in %s", path);
                delay.half_ns[code] = value;
                delay.known[code] = 1'b1;
            end else begin
                status = $fscanf(file, "%f\n", value);
            end
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "golref_model: no +params");
        read_table(path);
        input_gain = required("input_gain", path);
        step_high = required("step_high_v", path);
        step_low = required("step_low_v", path);
        ota1_gain = 10.0 ** (required("ota1_gain_db", path) / 20.0);
        ota2_gain = 10.0 ** (required("ota2_gain_db", path) / 20.0);
        cvg_over_cint1 = required("cvg_over_cint1", path);
        a2 = required("a2", path);
        cs2_over_ci2 = a2;
        comparator_offset = required("comparator_offset_v", path);
        noise_input = required("noise_input_v", path);
        noise_u1 = required("noise_u1_v", path);
        noise_on = $rtoi(required("noise_on", path));
        seed = $rtoi(required("seed", path));

        // Finite-gain integrators: leak p and gain g of each transfer
        // The steps of the first integrator already hold its gain error at u1 = 0, so only its
        // leak is applied here.
        p1 = 1.0 / (1.0 + cvg_over_cint1 / (ota1_gain + 1.0));
        g1 = 1.0;
        p2 = 1.0 / (1.0 + cs2_over_ci2 / (ota2_gain + 1.0));
        g2 = a2 * p2 / (1.0 + 1.0 / ota2_gain);
        u1 = 0.0;
        u2 = 0.0;
        bit_out = 1'b0;
    end

    // Draw a unit normal number
    function automatic real normal();
        return $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    // Decide at clk rise, on the sum that the comparator sampled
    always @(posedge clk) begin
        sampled = (u1 + u2) / 2.0;
        if (clr) bit_out <= 1'b0;
        else bit_out <= sampled > comparator_offset;
    end

    // Integrate in phi2, with the bit decided at clk rise
    always @(negedge clk) begin
        real u1_before, x;
        if (clr) begin
            u1 = 0.0;
            u2 = 0.0;
        end else if (frame) begin
            u1_before = u1;
            x = input_gain * vin;
            if (noise_on != 0) x = x + input_gain * noise_input * normal();
            u1 = p1 * u1 + g1 * (x + (bit_out ? step_high : step_low));
            u2 = p2 * u2 + g2 * (u1_before + (noise_on != 0 ? noise_u1 * normal() : 0.0));
        end
    end

endmodule

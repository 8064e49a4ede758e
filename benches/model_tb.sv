// golref model conversions

`timescale 1ns / 1ps

module model_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trim_load = 1'b0;
    logic [5:0] trim_in = '0;
    logic bit_out, frame, cal_done, cal_error;
    logic [5:0] trim;
    real vin = 0.0;
    real amplitude, frequency, offset, now_s;
    integer code, conversions, done;
    string bits;

    golref_model dut (
        .vin, .clk, .rst_n, .trim_load, .trim_in,
        .bit_out, .frame, .cal_done, .cal_error, .trim
    );

    // Read the run
    initial begin
        if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "no +conversions");
        if (!$value$plusargs("vin=%f", offset)) offset = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        if ($value$plusargs("code=%d", code)) begin
            trim_load = 1'b1;
            trim_in = 6'(code);
        end
    end

    // Run clk at 1 MHz
    initial forever begin
        #500;
        clk = ~clk;
    end

    // Release reset at a clk fall
    initial begin
        #4000;
        rst_n = 1'b1;
    end

    // Drive the input as C_IN samples it, at each clk fall
    // The input is set 1 ns ahead of the fall, so that the model's integration reads it.
    initial forever begin
        @(posedge clk);
        #499;
        now_s = ($realtime + 1.0) * 1.0e-9;
        vin = offset + amplitude * $sin(2.0 * 3.14159265358979 * frequency * now_s);
    end

    always @(posedge cal_error) $display("cal_error at %0t ns, code %0d", $time, trim);

    // Collect each conversion's bits at the integration edges
    initial begin
        done = 0;
        bits = "";
        wait (cal_done && frame);
        $display("calibrated %0d %b", trim, cal_error);
        while (done < conversions) begin
            @(negedge clk);
            if (frame) begin
                bits = {bits, bit_out ? "1" : "0"};
            end else if (bits.len() > 0) begin
                $display("bits %0d %s", done, bits);
                bits = "";
                done = done + 1;
            end
        end
        $finish;
    end

    // Stop a run that never converts
    initial begin
        #1;
        #(64'd4_000_000 + 64'd260_000 * 64'(conversions + 2));
        $display("timeout cal_done %b cal_error %b", cal_done, cal_error);
        $finish;
    end

endmodule

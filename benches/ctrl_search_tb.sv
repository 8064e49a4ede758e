// golref controller search against a table of oscillator half periods

`timescale 1ns / 1ps

module ctrl_search_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic tick = 1'b0;
    logic trim0, trim1, trim2, trim3, trim4, trim5, osc, clr, frame, cal_done, cal_error;
    logic [5:0] trim;
    real half_ns [0:63];
    bit known [0:63];
    integer file, code, status, stall_ns;
    logic running = 1'b0;
    real value;
    string path;

    golref_ctrl_cosim dut (
        .clk, .rst_n, .trim_load(1'b0),
        .trim_in0(1'b0), .trim_in1(1'b0), .trim_in2(1'b0),
        .trim_in3(1'b0), .trim_in4(1'b0), .trim_in5(1'b0),
        .tick, .trim0, .trim1, .trim2, .trim3, .trim4, .trim5,
        .osc, .clr, .frame, .cal_done, .cal_error
    );

    assign trim = {trim5, trim4, trim3, trim2, trim1, trim0};

    // read the table, one code and half period in ns a line
    initial begin
        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%d %f\n", code, value);
            if (status == -1) break;
            if (status != 2) $fatal(1, "cannot read %s", path);
            if (code < 0 || code > 63 || value <= 0.0) $fatal(1, "bad row %0d %f in %s", code, value, path);
            half_ns[code] = value;
            known[code] = 1'b1;
        end
        $fclose(file);
    end

    // clk crosses half supply 1 ns into each analog 2 ns edge
    initial begin
        #1;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    initial begin
        #5000;
        rst_n = 1'b1;
        #2000000;
        $display("timeout %0d %b", trim, cal_error);
        $finish;
    end

    // stop at the first code that the table does not hold
    always @(posedge clk) begin
        #1;
        if (osc && !known[trim]) begin
            $display("need %0d", trim);
            $finish;
        end
    end

    // hold the oscillator stalled until +stall_ns, if given
    initial begin
        if (!$value$plusargs("stall_ns=%d", stall_ns)) stall_ns = 0;
        #(stall_ns);
        running = 1'b1;
    end

    // toggle tick each half period of the code in use
    initial forever begin
        if (running && osc && known[trim]) begin
            #(half_ns[trim]);
            tick = ~tick;
        end else begin
            tick = 1'b0;
            @(osc or trim or running);
        end
    end

    // report the code once the first frame starts
    always @(posedge frame) begin
        $display("done %0d %b %b", trim, cal_done, cal_error);
        $finish;
    end

endmodule

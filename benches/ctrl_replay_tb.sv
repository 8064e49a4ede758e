// golref controller replay

`timescale 1ns / 1ps

module ctrl_replay_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trim_load, tick = 1'b0;
    logic [5:0] trim_in;
    logic trim0, trim1, trim2, trim3, trim4, trim5, osc, clr, frame, cal_done, cal_error;
    integer code, release_ns, stop_ns;

    golref_ctrl_cosim dut (
        .clk, .rst_n, .trim_load,
        .trim_in0(trim_in[0]), .trim_in1(trim_in[1]), .trim_in2(trim_in[2]),
        .trim_in3(trim_in[3]), .trim_in4(trim_in[4]), .trim_in5(trim_in[5]),
        .tick, .trim0, .trim1, .trim2, .trim3, .trim4, .trim5,
        .osc, .clr, .frame, .cal_done, .cal_error
    );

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
        if (!$value$plusargs("code=%d", code)) $fatal(1, "no +code");
        if (!$value$plusargs("release_ns=%d", release_ns)) $fatal(1, "no +release_ns");
        if (!$value$plusargs("stop_ns=%d", stop_ns)) $fatal(1, "no +stop_ns");
        trim_load = 1'b1;
        trim_in = code[5:0];
        #(release_ns);
        rst_n = 1'b1;
        #(stop_ns - release_ns);
        $finish;
    end

    // print every output change
    always @(trim0 or trim1 or trim2 or trim3 or trim4 or trim5 or osc or clr or frame or cal_done or cal_error)
        $strobe("%0t %b %b %b %b %b %b %b %b %b %b %b", $time, trim0, trim1, trim2, trim3, trim4, trim5,
                 osc, clr, frame, cal_done, cal_error);

endmodule

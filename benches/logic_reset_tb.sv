// golref controller reset test

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real CLK_NS = 1000.0;
    localparam int CASES = 3;
    localparam int RESET_CYCLES = 4;
    localparam int SETTLE_CYCLES = 3;
    localparam int SAMPLED_EDGES = 4;
    localparam int OUTPUTS = 11;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trim_load [CASES];
    logic [5:0] trim_in [CASES];
    logic tick [CASES];
    logic [OUTPUTS-1:0] outputs [CASES];
    logic [OUTPUTS-1:0] unknown [CASES];
    string names [OUTPUTS] = '{"cal_error", "cal_done", "frame", "clr", "trim[0]", "trim[1]", "trim[2]",
                               "trim[3]", "trim[4]", "trim[5]", "osc"};

    // Build one controller for each way of driving the inputs
    for (genvar index = 0; index < CASES; index++) begin : cases
        logic osc, clr, frame, cal_done, cal_error;
        logic [5:0] trim;

        golref_ctrl controller (
            .clk(clk), .rst_n(rst_n), .trim_load(trim_load[index]), .trim_in(trim_in[index]),
            .tick(tick[index]), .osc(osc), .trim(trim), .clr(clr), .frame(frame), .cal_done(cal_done),
            .cal_error(cal_error)
        );

        assign outputs[index] = {osc, trim, clr, frame, cal_done, cal_error};
    end

    // Drive clk at 1 MHz
    initial begin
        #1;
        forever begin
            clk = 1'b1;
            #(CLK_NS / 2);
            clk = 1'b0;
            #(CLK_NS / 2);
        end
    end

    // Drive the inputs of each case
    // Case 0 drives every input from the start. Case 1 leaves them unknown until the middle of
    // reset and then asks for a loaded code. Case 2 never drives trim_in, which the search ignores.
    initial begin
        trim_load[0] = 1'b0;
        trim_in[0] = '0;
        tick[0] = 1'b0;
        trim_load[1] = 1'bx;
        trim_in[1] = 'x;
        tick[1] = 1'bx;
        trim_load[2] = 1'b0;
        trim_in[2] = 'x;
        tick[2] = 1'bx;

        repeat (RESET_CYCLES / 2) @(posedge clk);
        #(0.2 * CLK_NS);
        trim_load[1] = 1'b1;
        trim_in[1] = 6'd37;
        tick[1] = 1'b0;
        tick[2] = 1'b0;
    end

    // Release reset, then sample the outputs after every edge
    initial begin
        for (int index = 0; index < CASES; index++) unknown[index] = '0;
        repeat (RESET_CYCLES) @(posedge clk);
        #(0.3 * CLK_NS);
        rst_n = 1'b1;
        $display("reset: rst_n released at %0.1f ns", $realtime);

        repeat (SETTLE_CYCLES) @(posedge clk);
        for (int sample = 0; sample <= SAMPLED_EDGES; sample++) begin
            if (sample) @(clk);
            #1;
            for (int index = 0; index < CASES; index++)
                for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                    if (outputs[index][bit_index] !== 1'b0 && outputs[index][bit_index] !== 1'b1)
                        unknown[index][bit_index] = 1'b1;
        end

        // Report each unknown output once
        begin
            static int count = 0;
            for (int index = 0; index < CASES; index++)
                for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                    if (unknown[index][bit_index]) begin
                        $display("reset: case %0d, %s unknown", index, names[bit_index]);
                        count++;
                    end
            $display("reset: %0d cases of %0d outputs sampled at %0d points after reset", CASES, OUTPUTS,
                     SAMPLED_EDGES + 1);
            $display("unknown_outputs = %0d", count);
        end
        $finish;
    end

endmodule

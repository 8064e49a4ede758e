// golref controller

`timescale 1ns / 1ps

module golref_ctrl #(
    parameter int WINDOW_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_load,
    input  logic [5:0] trim_in,
    input  logic       tick,
    output logic       osc,
    output logic [5:0] trim,
    output logic       clr,
    output logic       frame,
    output logic       cal_done,
    output logic       cal_error
);

    // Set the window counts, two one-shot ends per oscillator period
    // The window is 64 cycles in the product. A shorter one scales the target and the plausible
    // range (t from 25 ns to 500 ns) with it. The target is 318 counts, a half period of 201.26 ns,
    // because the half period runs 0.6 to 1.3 ns longer than the phi_dc pulse that sets t = 200 ns.
    localparam logic [11:0] TARGET = 12'((318 * WINDOW_CYCLES + 32) / 64);
    localparam logic [11:0] COUNT_MIN = 12'(2 * WINDOW_CYCLES);
    localparam logic [11:0] COUNT_MAX = 12'(40 * WINDOW_CYCLES - 1);

    localparam int SETTLE_CYCLES = 4;
    localparam int DRAIN_CYCLES = 3;
    localparam int RESET_CYCLES = 2;
    localparam int FRAME_CYCLES = 256;

    typedef enum logic [3:0] {
        LOAD,
        START,
        CLEAR,
        SETTLE,
        COUNT,
        DRAIN,
        JUDGE,
        HOLD,
        RUN
    } state_t;

    state_t state;

    // Synchronise the reset release
    logic [1:0] rst_pipe;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_pipe <= 2'b00;
        else rst_pipe <= {rst_pipe[0], 1'b1};

    assign reset_n = rst_pipe[1];

    // Count ticks on both edges, in the oscillator's own domain
    // tick toggles at the end of every one-shot, so both of its edges are counted. The window
    // gate crosses into each edge's domain through two flops, so a one-shot end at a window edge
    // is counted in exactly one window. The count is read in the clk domain DRAIN_CYCLES after the
    // gate closes, once two oscillator periods at the longest plausible t have passed.
    logic gate, count_clear_n;
    logic [1:0] rise_gate, fall_gate;
    logic [10:0] rise_count, fall_count;
    logic [11:0] count;

    always_ff @(posedge tick or negedge count_clear_n)
        if (!count_clear_n) begin
            rise_gate <= '0;
            rise_count <= '0;
        end else begin
            rise_gate <= {rise_gate[0], gate};
            if (rise_gate[1] && rise_count != '1) rise_count <= rise_count + 1'b1;
        end

    always_ff @(negedge tick or negedge count_clear_n)
        if (!count_clear_n) begin
            fall_gate <= '0;
            fall_count <= '0;
        end else begin
            fall_gate <= {fall_gate[0], gate};
            if (fall_gate[1] && fall_count != '1) fall_count <= fall_count + 1'b1;
        end

    assign count = {1'b0, rise_count} + {1'b0, fall_count};

    // Hold the search state
    logic [5:0] code, trial, pending;
    logic [2:0] step;
    logic [8:0] cycles;
    logic [11:0] count_low, count_high;
    logic retried;

    logic in_range, keep_bit, upper_nearer, bracketed;

    assign in_range = count >= COUNT_MIN && count <= COUNT_MAX;
    assign keep_bit = count >= TARGET;

    // Compare distances in t rather than in counts, since t is proportional to 1/count. A count on
    // the far side of the target is at distance zero, and must not wrap.
    logic [11:0] over_low, under_high;
    assign over_low = count_low > TARGET ? count_low - TARGET : '0;
    assign under_high = count_high < TARGET ? TARGET - count_high : '0;
    assign upper_nearer = (24'(under_high) * count_low) < (24'(over_low) * count_high);
    // Allow one count either side, because a window counts a free-running oscillator and a code
    // whose t lies within one count of the target reads either side from one window to the next.
    assign bracketed = count_low + 12'd1 >= TARGET && count_high <= TARGET;

    // Sequence the search and the frames
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= LOAD;
            osc <= 1'b0;
            gate <= 1'b0;
            count_clear_n <= 1'b0;
            code <= '0;
            trial <= '0;
            pending <= '0;
            trim <= '0;
            step <= '0;
            cycles <= '0;
            count_low <= '0;
            count_high <= '0;
            retried <= 1'b0;
            clr <= 1'b1;
            frame <= 1'b0;
            cal_done <= 1'b0;
            cal_error <= 1'b0;
        end else begin
            case (state)

                // Sample the override on the first cycle out of reset
                LOAD:
                    if (trim_load) begin
                        pending <= trim_in;
                        cal_done <= 1'b1;
                        cycles <= '0;
                        state <= RUN;
                    end else begin
                        state <= START;
                    end

                // Start a search from the top bit
                START: begin
                    osc <= 1'b1;
                    code <= '0;
                    step <= '0;
                    trial <= 6'b100000;
                    trim <= 6'b100000;
                    count_low <= '0;
                    count_high <= '0;
                    state <= CLEAR;
                end

                // Clear the counters and let the new code settle
                CLEAR: begin
                    count_clear_n <= 1'b0;
                    cycles <= '0;
                    state <= SETTLE;
                end

                SETTLE: begin
                    count_clear_n <= 1'b1;
                    cycles <= cycles + 1'b1;
                    if (cycles == 9'(SETTLE_CYCLES - 1)) begin
                        gate <= 1'b1;
                        cycles <= '0;
                        state <= COUNT;
                    end
                end

                // Count for one window
                COUNT: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 9'(WINDOW_CYCLES - 1)) begin
                        gate <= 1'b0;
                        cycles <= '0;
                        state <= DRAIN;
                    end
                end

                // Wait for the gate to close in the oscillator's domain
                DRAIN: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 9'(DRAIN_CYCLES - 1)) state <= JUDGE;
                end

                // Judge the window
                JUDGE: begin
                    if (!in_range) begin
                        cal_error <= 1'b1;
                        state <= state_t'(retried ? HOLD : START);
                        retried <= 1'b1;
                    end else if (step < 3'd6) begin

                        // keep the bit when the count reaches the target
                        if (keep_bit) begin
                            code <= trial;
                            count_low <= count;
                        end else begin
                            count_high <= count;
                        end

                        if (step < 3'd5) begin
                            trial <= (keep_bit ? trial : code) | (6'b010000 >> step);
                            trim <= (keep_bit ? trial : code) | (6'b010000 >> step);
                            step <= step + 1'b1;
                            state <= CLEAR;
                        end else if (keep_bit && trial == 6'b111111) begin

                            // fail when t at code 63 is still below the target
                            cal_error <= 1'b1;
                            state <= state_t'(retried ? HOLD : START);
                            retried <= 1'b1;
                        end else begin

                            // measure the neighbour not yet counted in a seventh window
                            trial <= keep_bit ? trial + 1'b1 : code;
                            trim <= keep_bit ? trial + 1'b1 : code;
                            step <= 3'd6;
                            state <= CLEAR;
                        end
                    end else begin

                        // keep the nearer of k and k+1
                        if (trial == code) count_low <= count;
                        else count_high <= count;
                        state <= RUN;
                        osc <= 1'b0;
                        cycles <= '0;
                        step <= 3'd7;
                    end
                end

                // Retry once, then stop with the oscillator off
                HOLD: begin
                    osc <= 1'b0;
                    gate <= 1'b0;
                end

                // Run frames of 2 reset and 256 conversion cycles
                RUN: begin
                    if (step == 3'd7) begin

                        // check the bracket, one cycle after the last window
                        step <= '0;
                        if (!bracketed) begin
                            cal_error <= 1'b1;
                            state <= state_t'(retried ? HOLD : START);
                            retried <= 1'b1;
                        end else begin
                            pending <= upper_nearer ? code + 1'b1 : code;
                            cal_done <= 1'b1;
                            cal_error <= 1'b0;
                        end
                    end else begin
                        cycles <= (cycles == 9'(RESET_CYCLES + FRAME_CYCLES - 1)) ? '0 : cycles + 1'b1;
                        clr <= cycles < 9'(RESET_CYCLES);
                        frame <= cycles >= 9'(RESET_CYCLES);

                        // change the code only in reset cycles
                        if (cycles < 9'(RESET_CYCLES)) trim <= pending;
                    end
                end

                default: state <= HOLD;
            endcase
        end

endmodule

// Split the buses for co-simulation
// d_cosim maps bridge bits to ports in declaration order, so every port here is one bit.
module golref_ctrl_cosim #(
    parameter int WINDOW_CYCLES = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic trim_load,
    input  logic trim_in0,
    input  logic trim_in1,
    input  logic trim_in2,
    input  logic trim_in3,
    input  logic trim_in4,
    input  logic trim_in5,
    input  logic tick,
    output logic trim0,
    output logic trim1,
    output logic trim2,
    output logic trim3,
    output logic trim4,
    output logic trim5,
    output logic osc,
    output logic clr,
    output logic frame,
    output logic cal_done,
    output logic cal_error
);

    logic [5:0] trim;

    golref_ctrl #(.WINDOW_CYCLES(WINDOW_CYCLES)) controller (
        .clk(clk),
        .rst_n(rst_n),
        .trim_load(trim_load),
        .trim_in({trim_in5, trim_in4, trim_in3, trim_in2, trim_in1, trim_in0}),
        .tick(tick),
        .osc(osc),
        .trim(trim),
        .clr(clr),
        .frame(frame),
        .cal_done(cal_done),
        .cal_error(cal_error)
    );

    assign {trim5, trim4, trim3, trim2, trim1, trim0} = trim;

endmodule

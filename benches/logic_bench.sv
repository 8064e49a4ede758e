// golref control logic bench

`timescale 1ns / 1ps

module logic_bench;

    localparam real CLK_NS = 1000.0;
    localparam int WINDOW_CYCLES = 64;
    localparam int RESET_CYCLES = 2;
    localparam int FRAME_CYCLES = 256;
    localparam real TARGET_NS = 200.0;
    localparam int SEARCH_CYCLES = 2000;
    localparam int HOLD_CYCLES = 3000;
    localparam int BENCH_CYCLES = 100000;
    localparam logic [5:0] HOST_CODE = 6'd37;
    localparam real EDGE_NS = 200.0;
    localparam real SHIFT_NS = 0.002;

    // The delay generator's half period is its one-shot t plus the 0.8 ns re-arm
    localparam real REARM_NS = 0.8;

    // Recorded t at codes 0 and 63
    localparam real TYPICAL_FIRST_NS = 42.45, TYPICAL_LAST_NS = 349.80;
    localparam real SLOW_FIRST_NS = 51.16, SLOW_LAST_NS = 418.60;
    localparam real FAST_FIRST_NS = 35.18, FAST_LAST_NS = 285.60;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trim_load = 1'b0;
    logic [5:0] trim_in = '0;
    real vin = 0.6;
    logic bit_out, frame, cal_done, cal_error;
    logic [5:0] trim;

    logic edge_tick = 1'b0;
    int failures = 0;
    int osc_rises = 0;
    real released_at;
    real t_ns [0:63];

    golref_model dut (
        .vin(vin), .clk(clk), .rst_n(rst_n), .trim_load(trim_load), .trim_in(trim_in),
        .bit_out(bit_out), .frame(frame), .cal_done(cal_done), .cal_error(cal_error), .trim(trim)
    );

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

    always @(posedge dut.osc) osc_rises++;

    // Drive tick from the model, held low, or from the bench's own edges
    // Icarus rejects a force on a port-driven variable inside a task, so the force sits here.
    typedef enum {MODEL_TICK, STALLED_TICK, BENCH_TICK} tick_source_t;
    tick_source_t tick_source = MODEL_TICK;

    always @(tick_source)
        case (tick_source)
            MODEL_TICK: release dut.tick;
            STALLED_TICK: force dut.tick = 1'b0;
            default: force dut.tick = edge_tick;
        endcase

    // Report one check
    task automatic finish_check(input string name, input string problem);
        if (problem == "") begin
            $display("pass: %s", name);
        end else begin
            $display("FAIL: %s: %s", name, problem);
            failures++;
        end
    endtask

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // Load a linear t table between two end points
    task automatic load_table(input real first_ns, input real last_ns);
        for (int code = 0; code < 64; code++) begin
            t_ns[code] = first_ns + (last_ns - first_ns) * code / 63.0;
            dut.delay.half_ns[code] = t_ns[code] + REARM_NS;
        end
    endtask

    // Find the code whose t is nearest the target
    function automatic int nearest_code();
        int best = 0;
        for (int code = 1; code < 64; code++)
            if (distance(t_ns[code], TARGET_NS) < distance(t_ns[best], TARGET_NS)) best = code;
        return best;
    endfunction

    // Accept a code within one count of the nearest
    // A window counts WINDOW_CYCLES * CLK_NS / TARGET_NS edges at the target, so one count is
    // worth TARGET_NS over that number in t.
    function automatic bit acceptable(input int code);
        real count_ns = TARGET_NS * TARGET_NS / (WINDOW_CYCLES * CLK_NS);
        int best = nearest_code();
        return distance(t_ns[code], TARGET_NS) <= distance(t_ns[best], TARGET_NS) + count_ns;
    endfunction

    // Restart the controller with the host's trim inputs
    task automatic restart(input logic load, input logic [5:0] code);
        tick_source = MODEL_TICK;
        rst_n = 1'b0;
        trim_load = load;
        trim_in = code;
        repeat (3) @(posedge clk);
        #(0.3 * CLK_NS);
        osc_rises = 0;
        rst_n = 1'b1;
        released_at = $realtime;
    endtask

    // Wait for frame to be high at a clk fall, at most limit cycles
    task automatic wait_frame(input int limit, output bit seen);
        int cycles = 0;
        @(negedge clk);
        while (!frame && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
        seen = frame;
    endtask

    // Wait for frame to fall and rise again
    task automatic wait_next_frame(output bit seen);
        int cycles = 0;
        while (frame === 1'b1 && cycles <= FRAME_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        wait_frame(RESET_CYCLES + 1, seen);
    endtask

    // Wait for the gate to change to level, at most limit cycles
    // The gate moves only at clk rises, so the edge time is the rise before the sample.
    task automatic wait_gate(input logic level, input int limit, output real edge_at);
        int cycles = 0;
        edge_at = -1.0;
        while (cycles < limit) begin
            @(posedge clk);
            #1;
            cycles++;
            if (dut.controller.gate === level) begin
                edge_at = $realtime - 1.0;
                break;
            end
        end
    endtask

    task automatic describe_kept(input string corner, output string problem);
        int best = nearest_code();
        problem = "";
        if (!acceptable(trim))
            problem = $sformatf("%s kept code %0d (t = %.2f ns), nearest is %0d (t = %.2f ns)", corner,
                                trim, t_ns[trim], best, t_ns[best]);
        else if (cal_done !== 1'b1 || cal_error !== 1'b0)
            problem = $sformatf("%s frame started with cal_done %b cal_error %b", corner, cal_done, cal_error);
    endtask

    // Check the search at one corner's table
    task automatic check_calibration(input string corner, input real first_ns, input real last_ns);
        string problem = "";
        bit seen;
        logic [5:0] kept;

        load_table(first_ns, last_ns);
        restart(1'b0, '0);
        wait_frame(SEARCH_CYCLES, seen);
        if (!seen) begin
            problem = $sformatf("no frame within %0d cycles", SEARCH_CYCLES);
        end else begin
            describe_kept(corner, problem);
            kept = trim;

            // the second frame must keep the code
            wait_next_frame(seen);
            if (problem == "" && (!seen || trim !== kept))
                problem = $sformatf("second frame seen %b with code %0d after %0d", seen, trim, kept);
        end
        if (problem == "")
            $display("calibration: %s kept code %0d, t = %.2f ns", corner, trim, t_ns[trim]);
        finish_check({"calibration at ", corner}, problem);
    endtask

    // Check the hold after a stalled oscillator fails twice
    task automatic check_stalled_oscillator;
        string problem = "";
        int osc_on = -1, osc_off = -1, error_on = -1, frames = 0;
        bit error_dropped = 1'b0, osc_again = 1'b0;

        load_table(TYPICAL_FIRST_NS, TYPICAL_LAST_NS);
        restart(1'b0, '0);
        tick_source = STALLED_TICK;
        for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            @(negedge clk);
            if (dut.osc === 1'b1 && osc_on < 0) osc_on = cycle;
            if (dut.osc === 1'b1 && osc_off >= 0) osc_again = 1'b1;
            if (dut.osc !== 1'b1 && osc_on >= 0 && osc_off < 0) osc_off = cycle;
            if (cal_error === 1'b1 && error_on < 0) error_on = cycle;
            if (cal_error !== 1'b1 && error_on >= 0) error_dropped = 1'b1;
            if (frame !== 1'b0) frames++;
        end
        tick_source = MODEL_TICK;

        // a retry window runs between the first error and the hold
        if (error_on < 0) problem = "cal_error never rose";
        else if (error_dropped) problem = "cal_error fell again";
        else if (osc_off < 0) problem = "osc never fell";
        else if (osc_off - osc_on < 2 * WINDOW_CYCLES)
            problem = $sformatf("osc ran %0d cycles, too few for a retry", osc_off - osc_on);
        else if (osc_off - error_on < WINDOW_CYCLES)
            problem = $sformatf("osc fell %0d cycles after cal_error, too few for a retry", osc_off - error_on);
        else if (osc_again) problem = "osc started again in the hold";
        else if (frames) problem = $sformatf("frame high for %0d cycles", frames);
        else if (cal_done !== 1'b0) problem = "cal_done rose";
        finish_check("stalled oscillator", problem);
    endtask

    // Check that a code out of the table's reach fails the bracket
    // Every t in this table is 230 ns or more, and every window counts well below the target.
    // The search ends at code 0, which only the bracket check after the seventh window rejects.
    task automatic check_unbracketed_code;
        string problem = "";
        int osc_on = -1, error_on = -1, frames = 0;

        load_table(230.0, 230.0 + TYPICAL_LAST_NS - TYPICAL_FIRST_NS);
        restart(1'b0, '0);
        for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            @(negedge clk);
            if (dut.osc === 1'b1 && osc_on < 0) osc_on = cycle;
            if (cal_error === 1'b1 && error_on < 0) error_on = cycle;
            if (frame !== 1'b0) frames++;
        end

        if (error_on < 0) problem = "cal_error never rose";
        else if (osc_on < 0 || error_on - osc_on < 7 * WINDOW_CYCLES)
            problem = $sformatf("cal_error rose %0d cycles after osc, before a seventh window", error_on - osc_on);
        else if (frames) problem = $sformatf("frame high for %0d cycles", frames);
        else if (cal_done !== 1'b0 || cal_error !== 1'b1 || dut.osc !== 1'b0)
            problem = $sformatf("ended with cal_done %b cal_error %b osc %b", cal_done, cal_error, dut.osc);
        finish_check("unbracketed code", problem);
    endtask

    // Check that a retry after one stalled search calibrates
    task automatic check_retry;
        string problem = "";
        int cycles = 0;
        bit seen;

        load_table(TYPICAL_FIRST_NS, TYPICAL_LAST_NS);
        restart(1'b0, '0);
        tick_source = STALLED_TICK;
        while (cal_error !== 1'b1 && cycles < SEARCH_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        tick_source = MODEL_TICK;

        if (cal_error !== 1'b1) begin
            problem = "the stalled search raised no cal_error";
        end else begin
            wait_frame(SEARCH_CYCLES, seen);
            if (!seen) problem = $sformatf("no frame within %0d cycles of the retry", SEARCH_CYCLES);
            else describe_kept("typical", problem);
        end
        finish_check("retry after a stalled search", problem);
    endtask

    // Check the code override against a host that clears its inputs
    // The expected code is whatever the host holds at the third clk rise after rst_n rises.
    task automatic check_trim_load(input string host, input int clear);
        string problem = "";
        logic sampled_load;
        logic [5:0] sampled_code, kept;
        real third_rise_at, done_at = -1.0;
        bit seen;

        load_table(TYPICAL_FIRST_NS, TYPICAL_LAST_NS);
        restart(1'b1, HOST_CODE);
        fork
            begin
                case (clear)
                    0: begin
                        repeat (3) @(posedge clk);
                        #10;
                    end
                    1: #(2 * CLK_NS);
                    default: @(posedge cal_done);
                endcase
                trim_load = 1'b0;
                trim_in = '0;
            end
            begin
                @(posedge cal_done);
                done_at = $realtime;
            end
        join_none

        repeat (3) @(posedge clk);
        third_rise_at = $realtime;
        sampled_load = trim_load;
        sampled_code = trim_in;
        wait_frame(SEARCH_CYCLES, seen);
        disable fork;
        $display("trim_load: host %s, at the third clk rise trim_load %b trim_in %0d, frame code %0d",
                 host, sampled_load, sampled_code, trim);

        if (!seen) problem = "no frame started";
        else if (done_at >= 0.0 && done_at < third_rise_at)
            problem = $sformatf("cal_done rose %.0f ns before the third clk rise", third_rise_at - done_at);
        else if (sampled_load === 1'b1 && trim !== sampled_code)
            problem = $sformatf("frame code %0d, trim_in %0d at the third clk rise", trim, sampled_code);
        else if (sampled_load === 1'b1 && osc_rises != 0) problem = "searched although trim_load was held";
        else if (sampled_load === 1'b1 && (cal_done !== 1'b1 || cal_error !== 1'b0))
            problem = $sformatf("cal_done %b cal_error %b", cal_done, cal_error);
        else if (sampled_load !== 1'b1 && osc_rises == 0) problem = "loaded a code although trim_load was low";
        else if (sampled_load !== 1'b1) describe_kept("typical", problem);

        // the code must outlive the host's inputs
        kept = trim;
        if (problem == "") begin
            wait_next_frame(seen);
            if (!seen || trim !== kept) problem = $sformatf("second frame code %0d after %0d", trim, kept);
        end
        finish_check({"trim_load, ", host}, problem);
    endtask

    // Check a one-shot end placed on both window edges
    // A probe run finds when the gate opens after the release. Two runs then force tick edges
    // every EDGE_NS, placed SHIFT_NS before and after that time. EDGE_NS divides the window, so
    // an edge sits on the close as well.
    task automatic check_window_edge;
        string problem = "";
        real open_at, close_at, open_offset, closed_at;
        int counts [2];
        int expected = int'(WINDOW_CYCLES * CLK_NS / EDGE_NS);

        load_table(TYPICAL_FIRST_NS, TYPICAL_LAST_NS);
        restart(1'b0, '0);
        wait_gate(1'b1, SEARCH_CYCLES, open_at);
        wait_gate(1'b0, SEARCH_CYCLES, close_at);
        if (open_at < 0.0 || close_at < 0.0) begin
            finish_check("one-shot end at a window edge", "the first window never opened and closed");
            return;
        end
        open_offset = open_at - released_at;

        for (int run = 0; run < 2; run++) begin
            restart(1'b0, '0);
            edge_tick = 1'b0;
            tick_source = BENCH_TICK;
            fork
                begin
                    #(open_offset + (run ? SHIFT_NS : -SHIFT_NS) - 10 * EDGE_NS);
                    forever begin
                        edge_tick = ~edge_tick;
                        #(EDGE_NS);
                    end
                end
            join_none
            wait_gate(1'b1, SEARCH_CYCLES, open_at);
            wait_gate(1'b0, SEARCH_CYCLES, closed_at);

            // read the count once two tick edges have passed the closed gate
            repeat (2) @(posedge clk);
            counts[run] = dut.controller.count;
            disable fork;
            tick_source = MODEL_TICK;
            if (distance(open_at - released_at, open_offset) > SHIFT_NS / 2)
                problem = $sformatf("the gate opened %.3f ns after the release, %.3f ns in the probe",
                                    open_at - released_at, open_offset);
        end
        $display("window edge: %0d counts with the edge just before, %0d just after, %0d edges in the window",
                 counts[0], counts[1], expected);

        if (problem == "" && (counts[0] > expected || counts[1] > expected))
            problem = $sformatf("counted %0d and %0d, more than the %0d edges in the window", counts[0],
                                counts[1], expected);
        if (problem == "" && (counts[0] < expected - 1 || counts[1] < expected - 1))
            problem = $sformatf("counted %0d and %0d of %0d edges", counts[0], counts[1], expected);
        if (problem == "" && distance(counts[0], counts[1]) > 1)
            problem = $sformatf("counts %0d and %0d differ by more than one", counts[0], counts[1]);
        finish_check("one-shot end at a window edge", problem);
    endtask

    // Check that the code changes only in reset cycles
    // No port asks for a new code after calibration, so the bench writes the controller's
    // pending code twice: in the middle of the second frame, which the third frame must use, and
    // in the last reset cycle before the fourth, which only the fifth may use.
    task automatic check_code_in_reset_cycles;
        string problem = "";
        logic [5:0] reset_trim, first_request, second_request;
        int frames = 0, in_frame = 0, in_reset = 0, cycles = 0;

        load_table(FAST_FIRST_NS, FAST_LAST_NS);
        restart(1'b0, '0);
        reset_trim = trim;
        while (frames < 5 && cycles < SEARCH_CYCLES + 5 * (RESET_CYCLES + FRAME_CYCLES)) begin
            @(negedge clk);
            cycles++;

            // compare every conversion cycle with the reset cycles before it
            if (frame === 1'b1) begin
                if (in_frame == 0) begin
                    frames++;
                    if (frames == 3 && trim !== first_request && problem == "")
                        problem = $sformatf("third frame code %0d, %0d requested", trim, first_request);
                    if (frames == 5 && trim !== second_request && problem == "")
                        problem = $sformatf("fifth frame code %0d, %0d requested", trim, second_request);
                end
                in_frame++;
                in_reset = 0;
                if (trim !== reset_trim && problem == "")
                    problem = $sformatf("code %0d in conversion cycle %0d of frame %0d, %0d in the reset cycles",
                                        trim, in_frame, frames, reset_trim);
            end else begin
                in_frame = 0;
                in_reset++;
                reset_trim = trim;
            end

            // ask for new codes
            if (frames == 2 && in_frame == FRAME_CYCLES / 2) begin
                first_request = trim ^ 6'b010101;
                dut.controller.pending = first_request;
            end
            if (frames == 3 && in_reset == RESET_CYCLES) begin
                second_request = trim ^ 6'b001010;
                dut.controller.pending = second_request;
            end
        end
        if (frames < 5 && problem == "") problem = $sformatf("%0d frames seen", frames);
        finish_check("code changes only in reset cycles", problem);
    endtask

    // Check the frame's reset and conversion cycles
    task automatic check_frame_length;
        string problem = "";
        int frame_runs [3], clear_runs [2];
        int frame_run = 0, clear_run = 0, frames = 0, clears = 0, cycles = 0;
        bit started = 1'b0;

        restart(1'b1, 6'd20);
        while (frames < 3 && cycles < SEARCH_CYCLES) begin
            @(negedge clk);
            cycles++;
            if (frame === 1'b1) started = 1'b1;
            if (started) begin
                if (frame === dut.controller.clr && problem == "")
                    problem = $sformatf("frame and clr both %b in cycle %0d", frame, cycles);

                // count the runs of conversion and reset cycles
                if (frame === 1'b1) begin
                    if (clear_run && clears < 2) clear_runs[clears++] = clear_run;
                    clear_run = 0;
                    frame_run++;
                end else begin
                    if (frame_run) frame_runs[frames++] = frame_run;
                    frame_run = 0;
                    clear_run++;
                end
            end
        end
        $display("frame: %0d, %0d and %0d conversion cycles, %0d and %0d reset cycles between", frame_runs[0],
                 frame_runs[1], frame_runs[2], clear_runs[0], clear_runs[1]);

        if (problem == "" && (frames < 3 || clears < 2))
            problem = $sformatf("%0d whole frames seen", frames);
        for (int index = 0; index < frames && problem == ""; index++)
            if (frame_runs[index] != FRAME_CYCLES)
                problem = $sformatf("frame %0d has %0d conversion cycles", index + 1, frame_runs[index]);
        for (int index = 0; index < clears && problem == ""; index++)
            if (clear_runs[index] != RESET_CYCLES)
                problem = $sformatf("%0d reset cycles after frame %0d", clear_runs[index], index + 1);
        finish_check("frame of reset and conversion cycles", problem);
    endtask

    // Stop a bench that hangs
    initial begin
        repeat (BENCH_CYCLES) @(posedge clk);
        $display("FAIL: bench: no end within %0d clk cycles", BENCH_CYCLES);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    // Run every check
    initial begin
        #10;
        check_calibration("typical", TYPICAL_FIRST_NS, TYPICAL_LAST_NS);
        check_calibration("slow", SLOW_FIRST_NS, SLOW_LAST_NS);
        check_calibration("fast", FAST_FIRST_NS, FAST_LAST_NS);
        check_calibration("typical plus 2 ns", TYPICAL_FIRST_NS + 2.0, TYPICAL_LAST_NS + 2.0);
        check_stalled_oscillator();
        check_unbracketed_code();
        check_retry();
        check_trim_load("clearing after the sampling edge", 0);
        check_trim_load("clearing two clk cycles after rst_n rises", 1);
        check_trim_load("holding until cal_done", 2);
        check_window_edge();
        check_code_in_reset_cycles();
        check_frame_length();
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

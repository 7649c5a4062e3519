// ==============================================================================
// ts_cal_tb.sv  -  search over all 64 targets
// ==============================================================================

`timescale 1ns/1ps

module ts_cal_tb;

    localparam real PERIOD_NS     = 100_000.0;
    localparam int  SEARCH_CLOCKS = 19;
    localparam int  LIMIT_CLOCKS  = 40;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       start   = 1'b0;
    logic       load    = 1'b0;
    logic [5:0] trim_in = '0;
    real        vref_mv = 0.0;
    logic       cmp;
    logic [5:0] trim;
    logic       cal_en;
    logic       done;

    int failures = 0;

    `include "ts_cal_harness.svh"

    function automatic real out_mv(input real code);
        return ts_cal_law::out_mv(code);
    endfunction

    function automatic real distance_mv(input int code, input real target_mv);
        real difference_mv = out_mv(real'(code)) - target_mv;
        return (difference_mv < 0.0) ? -difference_mv : difference_mv;
    endfunction

    function automatic int best_code(input real target_mv);
        int best = 0;
        for (int code = 1; code < 64; code++)
            if (distance_mv(code, target_mv) < distance_mv(best, target_mv))
                best = code;
        return best;
    endfunction

    // --------------------------------------------------------------------------
    // Stimulus helpers
    // --------------------------------------------------------------------------

    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // Counts rising edges after the one that takes start until done is seen.
    task automatic run_search(output int clocks);
        pulse_start();
        clocks = 0;
        while (!done && clocks < LIMIT_CLOCKS) begin
            if (!cal_en) begin
                $display("cal_en low during search at clock %0d", clocks);
                failures++;
            end
            @(posedge clk);
            #1;
            clocks++;
        end
    endtask

    task automatic check_search(input int target, input real target_mv, input int expected);
        int  clocks;
        int  best;
        int  distance;
        logic [5:0] result;

        vref_mv = target_mv;
        best    = best_code(target_mv);
        run_search(clocks);
        result  = trim;

        if (!done) begin
            $display("target %0d: done never rose", target);
            failures++;
        end else if (clocks != SEARCH_CLOCKS) begin
            $display("target %0d: search took %0d clocks", target, clocks);
            failures++;
        end
        if (cal_en) begin
            $display("target %0d: cal_en high after done", target);
            failures++;
        end

        distance = int'(result) - best;
        if (distance > 1 || distance < -1) begin
            $display("target %0d: code %0d, best %0d", target, result, best);
            failures++;
        end
        if (expected >= 0 && int'(result) != expected) begin
            $display("target %0d: code %0d, expected %0d", target, result, expected);
            failures++;
        end

        repeat (3) @(posedge clk);
        #1;
        if (trim !== result || !done) begin
            $display("target %0d: trim or done did not hold", target);
            failures++;
        end
    endtask

    // --------------------------------------------------------------------------
    // Targets
    // --------------------------------------------------------------------------

    real fractions [4] = '{0.8, 0.3, 0.55, 0.15};

    initial begin
        real lsb_mv;
        real fraction;
        real target_mv;
        int  expected;
        int  clocks;

        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4.0) rst_n = 1'b1;

        for (int code = 0; code < 64; code++) begin
            lsb_mv    = out_mv(real'(code) + 1.0) - out_mv(real'(code));
            fraction  = fractions[code % 4];
            target_mv = out_mv(real'(code)) + fraction * lsb_mv;
            if (code == 63) begin
                expected = 63;
            end else if (fraction == 0.8) begin
                expected = code + 1;
            end else begin
                expected = -1;
            end
            check_search(code, target_mv, expected);
        end

        // Restart
        vref_mv = out_mv(17.0) + 0.8 * (out_mv(18.0) - out_mv(17.0));
        pulse_start();
        repeat (7) @(posedge clk);
        run_search(clocks);
        if (!done || clocks != SEARCH_CLOCKS || trim != 6'd18) begin
            $display("restart: code %0d after %0d clocks", trim, clocks);
            failures++;
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

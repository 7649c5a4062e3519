// ==============================================================================
// ts_cal_harness.svh  -  ts_cal, its comparator model and the 10 kHz clock
// ==============================================================================
//
// Included inside a testbench module that declares PERIOD_NS and the signals
// clk, rst_n, start, load, trim_in, vref_mv, cmp, trim, cal_en and done.

    ts_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .load    (load),
        .trim_in (trim_in),
        .cmp     (cmp),
        .trim    (trim),
        .cal_en  (cal_en),
        .done    (done)
    );

    ts_cal_model model (
        .clk     (clk),
        .trim    (trim),
        .cal_en  (cal_en),
        .vref_mv (vref_mv),
        .cmp     (cmp)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

// ==============================================================================
// ts_cal.sv  -  successive-approximation search for the trim code
// ==============================================================================

`timescale 1ns/1ps

module ts_cal #(
    parameter logic [5:0] CENTRE_CODE = 6'd40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [5:0] trim_in,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal_en,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE,
        BIAS,
        TEST
    } state_t;

    state_t     state;
    logic [5:0] test_bit;
    logic [1:0] phase;
    logic       cmp_meta;
    logic       cmp_sync;

    // --------------------------------------------------------------------------
    // cmp synchroniser
    // --------------------------------------------------------------------------

    // Both flops sample on the falling edge, so the analog side gets one and a
    // half clocks after a trim step before the first sample and a search still
    // takes three clocks a bit.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // --------------------------------------------------------------------------
    // Search
    // --------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            trim     <= CENTRE_CODE;
            test_bit <= '0;
            phase    <= '0;
            cal_en   <= 1'b0;
            done     <= 1'b0;
        end else if (load) begin
            state    <= IDLE;
            trim     <= trim_in;
            test_bit <= '0;
            phase    <= '0;
            cal_en   <= 1'b0;
            done     <= 1'b0;
        end else if (start) begin
            state    <= BIAS;
            test_bit <= '0;
            phase    <= '0;
            cal_en   <= 1'b1;
            done     <= 1'b0;
        end else begin
            case (state)
                BIAS: begin
                    state    <= TEST;
                    trim     <= 6'b100000;
                    test_bit <= 6'b100000;
                    phase    <= '0;
                end

                TEST: begin
                    if (phase != 2'd2) begin
                        phase <= phase + 2'd1;
                    end else begin
                        phase    <= '0;
                        test_bit <= test_bit >> 1;
                        trim     <= (trim & ~(test_bit & {6{cmp_sync}})) | (test_bit >> 1);
                        if (test_bit[0]) begin
                            state  <= IDLE;
                            cal_en <= 1'b0;
                            done   <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule

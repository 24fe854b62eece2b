// ============================================================================
// calib.sv            Baseline calibration search of the channel
// ============================================================================

`timescale 1ns / 1ps

module calib (
    input  logic       clk,
    input  logic       pd,
    input  logic [4:0] wait_clocks,
    input  logic [1:0] gain,
    input  logic       q,
    output logic [6:0] bias,
    output logic [7:0] dac,
    output logic       half,
    output logic [1:0] amp_gain,
    output logic       done,
    output logic       err
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam logic [5:0] INDEX_MAX     = 6'd59;
    localparam logic [7:0] CODE_UPPER    = 8'd192;
    localparam logic [7:0] CODE_LOWER    = 8'd0;
    localparam logic [2:0] STARTUP_COUNT = 3'd4;
    localparam logic [1:0] GAIN_CALIB    = 2'b10;

    typedef enum logic [2:0] {
        STARTUP = 3'd0,
        BIAS    = 3'd1,
        CONFIRM = 3'd2,
        SAR     = 3'd3,
        FINISH  = 3'd4
    } state_t;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // pd clears the logic at once, and its release is retimed by two flops
    // because pd falls with no relation to clk.
    logic [1:0] reset_sync;
    logic       run;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) reset_sync <= 2'b00;
        else    reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run = reset_sync[1];

    // ------------------------------------------------------------------------
    // Search registers
    // ------------------------------------------------------------------------
    state_t     state;
    logic [5:0] index;
    logic [5:0] index_bit;
    logic [7:0] code;
    logic [7:0] code_bit;
    logic [6:0] settle;
    logic       failed;

    logic [5:0] index_trial;
    logic [4:0] wait_used;
    logic [6:0] settle_bias;
    logic [6:0] settle_first;
    logic       below;

    assign index_trial  = index | index_bit;
    assign wait_used    = (wait_clocks == 5'd0) ? 5'd1 : wait_clocks;
    assign settle_bias  = {2'b00, wait_used};
    assign settle_first = {1'b0, wait_used, 1'b0} + 7'd1;
    assign below        = ~q;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------
    // The search registers stop once the search has finished, which keeps the
    // idle logic quiet while the outputs are read. The enable changes only
    // while clk is low, so the gated clock cannot glitch, and pd restarts the
    // registers through their asynchronous reset.
    logic clock_enable;
    logic clk_search;

    always_latch begin
        if (!clk) clock_enable = (state != FINISH);
    end

    assign clk_search = clk & clock_enable;

    always_ff @(posedge clk_search or posedge pd) begin
        if (pd) begin
            state     <= STARTUP;
            index     <= 6'd0;
            index_bit <= 6'd32;
            code      <= 8'd0;
            code_bit  <= 8'd128;
            settle    <= {4'd0, STARTUP_COUNT};
            failed    <= 1'b0;
        end else if (run) begin
            case (state)

                // bias lines and common-mode loops settle
                STARTUP: begin
                    if (settle != 7'd0) begin
                        settle <= settle - 7'd1;
                    end else begin
                        state  <= BIAS;
                        settle <= settle_bias;
                    end
                end

                // largest index whose sensor voltage reads below VAM(192)
                BIAS: begin
                    if (settle != 7'd0) begin
                        settle <= settle - 7'd1;
                    end else begin
                        if (below && index_trial <= INDEX_MAX) index <= index_trial;
                        index_bit <= index_bit >> 1;
                        settle    <= settle_bias;
                        if (index_bit == 6'd1) state <= CONFIRM;
                    end
                end

                // the sensor voltage must lie above VAM(0)
                CONFIRM: begin
                    if (settle != 7'd0) begin
                        settle <= settle - 7'd1;
                    end else if (below) begin
                        failed <= 1'b1;
                        index  <= 6'd0;
                        state  <= FINISH;
                    end else begin
                        state  <= SAR;
                        settle <= settle_first;
                    end
                end

                // successive approximation from the MSB with half low
                SAR: begin
                    if (settle != 7'd0) begin
                        settle <= settle - 7'd1;
                    end else begin
                        if (!below) code <= code | code_bit;
                        code_bit <= code_bit >> 1;
                        settle   <= 7'd1;
                        if (code_bit == 8'd1) begin
                            state <= FINISH;
                            if (!below && (code | code_bit) == 8'hff) begin
                                failed <= 1'b1;
                                index  <= 6'd0;
                                code   <= 8'd0;
                            end
                        end
                    end
                end

                FINISH: state <= FINISH;

                default: begin
                    state     <= STARTUP;
                    index     <= 6'd0;
                    index_bit <= 6'd32;
                    code      <= 8'd0;
                    code_bit  <= 8'd128;
                    settle    <= {4'd0, STARTUP_COUNT};
                    failed    <= 1'b0;
                end

            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    logic [5:0] index_out;
    logic [1:0] coarse;
    logic [5:0] fine;

    always_comb begin
        if (state == BIAS && index_trial <= INDEX_MAX) index_out = index_trial;
        else                                          index_out = index;

        if (index_out >= 6'd28) begin
            coarse = 2'b10;
            fine   = index_out - 6'd28;
        end else if (index_out >= 6'd14) begin
            coarse = 2'b01;
            fine   = index_out - 6'd14;
        end else begin
            coarse = 2'b00;
            fine   = index_out;
        end
    end

    always_comb begin
        case (state)
            BIAS:    dac = CODE_UPPER;
            CONFIRM: dac = CODE_LOWER;
            SAR:     dac = code | code_bit;
            default: dac = code;
        endcase
    end

    assign bias     = {coarse, fine[4:0]};
    assign done     = (state == FINISH);
    assign err      = (state == FINISH) && failed;
    assign half     = (state == FINISH) && !failed;
    assign amp_gain = done ? gain : GAIN_CALIB;

endmodule

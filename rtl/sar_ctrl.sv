// SAR conversion controller

`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  logic       test_mode,
    input  logic [9:0] test_code,
    input  logic       cmp,
    output logic       sample,
    output logic       strobe,
    output logic [9:0] dac,
    output logic       pd_out,
    output logic [9:0] code,
    output logic       done,
    output logic       cmp_raw
);

    localparam logic [9:0] MID_CODE = 10'b10_0000_0000;
    localparam logic [3:0] LAST_SAMPLE_CYCLE = 4'd5;
    localparam logic [3:0] FORCE_CYCLE = 4'd6;
    localparam logic [3:0] LAST_CYCLE = 4'd15;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       busy;
    logic [3:0] cycle;
    logic       forced;
    logic       deciding;
    logic       clear_n;
    logic       strobe_fall;
    logic       strobe_rise;
    logic [9:0] forced_code;

    // Clear the controller on reset or power-down
    assign pd_out = pd;
    assign clear_n = rst_n & ~pd;

    // Synchronise the release
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];
    assign deciding = busy & ~sample;

    // Map the forced code to the DAC. Code 0 would need D = 1024, so it takes 1023.
    assign forced_code = (test_code == 10'd0) ? 10'd1023 : 10'(11'd1024 - {1'b0, test_code});

    // Sequence, search and result
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy <= 1'b0;
            cycle <= 4'd0;
            forced <= 1'b0;
            sample <= 1'b0;
            dac <= MID_CODE;
            code <= 10'd0;
            done <= 1'b0;
            cmp_raw <= 1'b0;
        end else begin
            done <= 1'b0;

            // Close the switch only for the sampling cycles. A bootstrapped gate
            // cannot be held high for long, so the switch stays open when idle.
            if (!busy) begin
                if (start) begin
                    busy <= 1'b1;
                    cycle <= 4'd0;
                    forced <= test_mode;
                    sample <= 1'b1;
                end
            end else if (cycle == LAST_CYCLE) begin
                sample <= start;
                dac <= MID_CODE;
                done <= 1'b1;
                if (forced) begin
                    code <= test_code;
                    cmp_raw <= cmp;
                end else begin
                    code <= ~{dac[9:1], cmp};
                    cmp_raw <= 1'b0;
                end
                busy <= start;
                cycle <= 4'd0;
                forced <= test_mode;
            end else begin
                cycle <= cycle + 4'd1;

                // Open the switch with the DAC left at the sampling code
                if (cycle == LAST_SAMPLE_CYCLE)
                    sample <= 1'b0;

                // Keep or drop the bit under trial, then try the next one
                if (forced) begin
                    if (cycle == FORCE_CYCLE)
                        dac <= forced_code;
                end else begin
                    for (int bit_index = 1; bit_index < 10; bit_index++) begin
                        if (cycle == 4'(15 - bit_index)) begin
                            dac[bit_index] <= cmp;
                            dac[bit_index - 1] <= 1'b1;
                        end
                    end
                end
            end
        end
    end

    // Strobe in the second half of every decision cycle. The two flops toggle on
    // opposite edges and only one XOR input moves at a time, so the pulse has no glitch.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            strobe_rise <= 1'b0;
        else if (deciding)
            strobe_rise <= ~strobe_rise;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            strobe_fall <= 1'b0;
        else
            strobe_fall <= strobe_rise;
    end

    assign strobe = strobe_rise ^ strobe_fall;

endmodule

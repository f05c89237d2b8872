// Controller reset test around the converter model

`timescale 1ns/1ps

module tb_reset;

    localparam real PERIOD = 62.5;
    localparam int MIN_LOOKS = 200;

    logic       clk = 1'bx;
    logic       rst_n = 1'b1;
    logic       start = 1'bx;
    logic       pd = 1'b0;
    logic       test_mode = 1'bx;
    logic [9:0] test_code = 10'bx;
    real        tap = 0.9;
    wire  [9:0] code;
    wire        done;
    wire        cmp_raw;
    bit         clock_on = 1'b0;

    adc_model model (
        .clk(clk), .rst_n(rst_n), .start(start), .pd(pd), .test_mode(test_mode), .test_code(test_code),
        .tap(tap), .code(code), .done(done), .cmp_raw(cmp_raw)
    );

    // Controller outputs inside the model
    wire       sample = model.controller.sample;
    wire       strobe = model.controller.strobe;
    wire [9:0] dac = model.controller.dac;
    wire       pd_out = model.controller.pd_out;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    // Count unknown output bits, once per look
    task automatic look(input string when);
        logic [25:0] outputs;
        int unknown = 0;
        outputs = {sample, strobe, dac, pd_out, code, done, cmp_raw};
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown++;
        if (unknown == 0) begin
            passed++;
        end else begin
            failed++;
            unknown_outputs += unknown;
            if (failed <= 20)
                $display("FAIL at %0.3f ns, %s: %0d unknown outputs (sample %b strobe %b dac %b pd_out %b code %b done %b cmp_raw %b)",
                         $realtime, when, unknown, sample, strobe, dac, pd_out, code, done, cmp_raw);
        end
    endtask

    task automatic look_for(input int cycles, input string when);
        repeat (2 * cycles) begin
            #(PERIOD / 4.0) look(when);
            #(PERIOD / 4.0);
        end
    endtask

    always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

    // Hold the comparator output unknown. The model's comparator drives a known level
    // from time 0, so the unknown decision of a real latch is forced onto its net.
    task automatic comparator_unknown;
        force model.cmp = 1'bx;
    endtask

    task automatic comparator_free;
        release model.cmp;
    endtask

    initial begin
        // Assert reset with the clock stopped and every other input unknown
        $display("reset with the clock stopped");
        comparator_unknown();
        #5 rst_n = 1'b0;
        #1 look("reset, clock stopped");
        #20 look("reset, clock stopped");

        // Run the clock through reset
        $display("clock running in reset");
        clk = 1'b0;
        clock_on = 1'b1;
        look_for(12, "reset, clock running");

        // Release into idle with the comparator still unknown
        $display("release into idle");
        start = 1'b0;
        test_mode = 1'b0;
        test_code = 10'd0;
        rst_n = 1'b1;
        look_for(20, "idle after release");

        // Reset in the middle of a conversion
        $display("reset during a conversion");
        comparator_free();
        start = 1'b1;
        look_for(11, "converting");
        rst_n = 1'b0;
        comparator_unknown();
        #1 look("reset in a conversion");
        look_for(4, "reset in a conversion");
        rst_n = 1'b1;
        comparator_free();
        tap = 1.6;
        look_for(40, "converting after reset");

        // Power-down in the middle of a test-mode conversion
        $display("power-down during a test-mode conversion");
        test_mode = 1'b1;
        test_code = 10'd77;
        tap = 0.19;
        look_for(25, "test mode");
        pd = 1'b1;
        comparator_unknown();
        test_code = 10'bx;
        #1 look("power-down in a conversion");
        look_for(8, "power-down");
        pd = 1'b0;
        test_code = 10'd77;
        comparator_free();
        look_for(40, "converting after power-down");

        // Check that the looks ran
        if (passed + failed < MIN_LOOKS) begin
            failed++;
            $display("FAIL: %0d looks, expected at least %0d", passed + failed - 1, MIN_LOOKS);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

// Controller testbench around the converter model

`timescale 1ns/1ps

module tb_sar_ctrl;

    localparam real PERIOD = 62.5;
    localparam real VREF = 2.5;
    localparam real VCM = 1.25;
    localparam real LSB = VREF / 1024.0;
    localparam real EDGE_WINDOW = 1.0;
    localparam int MID_CODE = 512;
    localparam int RANDOM_TAPS = 300;
    localparam int CYCLE_LIMIT = 64000;

    // kT/C noise on the 6.45 pF array is about 25 uV rms (0.01 LSB). A tap closer than
    // MARGIN to a code edge is judged on the value that the model sampled.
    localparam real MARGIN = 0.1 * LSB;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pd = 1'b0;
    logic       test_mode = 1'b0;
    logic [9:0] test_code = 10'd0;
    real        tap = VCM;
    wire  [9:0] code;
    wire        done;
    wire        cmp_raw;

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

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 30)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Clock with falling edges at multiples of the period
    always #(PERIOD / 2.0) clk = ~clk;

    function automatic real phase_of(input realtime now);
        return now - PERIOD * $floor(now / PERIOD);
    endfunction

    // Ideal top plate held for a tap, as the driver inverts it
    function automatic real ideal_held(input real level);
        return 2.0 * VCM - level;
    endfunction

    // Tell whether a held value lies within the noise margin of a code edge
    function automatic bit near_edge(input real held);
        real position = held / LSB;
        return $abs(position - $floor(position + 0.5)) < MARGIN / LSB;
    endfunction

    // Reference search on the held top plate: a bit stays when the top plate,
    // moved by the trial, is above vcm, that is when held > D vref / 1024
    function automatic int reference_result(input real held);
        int result = 0;
        for (int bit_index = 9; bit_index >= 0; bit_index--)
            if (held > $itor(result | (1 << bit_index)) * LSB)
                result |= 1 << bit_index;
        return result;
    endfunction

    function automatic int reference_code(input real held);
        return 1023 - reference_result(held);
    endfunction

    function automatic int reference_trial(input real held, input int step);
        int result = 0;
        for (int bit_index = 9; bit_index > 9 - step; bit_index--)
            if (held > $itor(result | (1 << bit_index)) * LSB)
                result |= 1 << bit_index;
        return result | (1 << (9 - step));
    endfunction

    function automatic int forced_dac(input int forced_code);
        return (forced_code == 0) ? 1023 : 1024 - forced_code;
    endfunction

    // Tap that puts the held top plate at a given level
    function automatic real tap_for_held(input real held);
        return 2.0 * VCM - held;
    endfunction

    // Bit decisions seen among the random taps
    int kept[10];
    int dropped[10];
    bit counting_bits = 1'b0;

    // Conversion record, opened where the switch opens
    bit        record_open = 1'b0;
    real       record_tap;
    bit        record_test;
    int        record_code;
    int        record_strobes;
    int        record_trials[10];
    int        conversions = 0;
    int        edge_conversions = 0;
    int        sample_falls = 0;
    int        sample_rises = 0;
    int        done_pulses = 0;
    bit        aborting = 1'b0;
    realtime   t_sample_fall = -1.0e9;
    realtime   t_sample_rise = -1.0e9;
    realtime   t_dac_change = -1.0e9;
    realtime   t_done_rise = -1.0e9;
    realtime   t_last_done = -1.0e9;
    bit        back_to_back = 1'b0;

    // Take a fall as an opening only after a rise, because the power-up reset takes sample
    // from unknown to low
    always @(negedge sample) begin
        if (sample === 1'b0 && t_sample_rise > t_sample_fall) begin
            if (!aborting)
                check($realtime - t_sample_rise == 6.0 * PERIOD,
                      $sformatf("switch closed for %0.3f ns, not six cycles", $realtime - t_sample_rise));
            t_sample_fall = $realtime;
            sample_falls++;
            check($realtime - t_dac_change >= 20.0,
                  $sformatf("DAC moved %0.3f ns before sample fell", $realtime - t_dac_change));
            check(phase_of($realtime) >= PERIOD / 2.0 && phase_of($realtime) < PERIOD / 2.0 + EDGE_WINDOW,
                  "sample fell away from a rising clock edge");
            record_open = 1'b1;
            record_tap = tap;
            record_test = test_mode;
            record_code = test_code;
            record_strobes = 0;
        end
    end

    // Close the switch only on a rising clock edge that takes start, for exactly six cycles
    always @(posedge sample) begin
        t_sample_rise = $realtime;
        check(phase_of($realtime) >= PERIOD / 2.0 && phase_of($realtime) < PERIOD / 2.0 + EDGE_WINDOW,
              "sample rose away from a rising clock edge");
        check(start === 1'b1, "sample rose without start");
        sample_rises++;
    end

    always @(dac) begin
        t_dac_change = $realtime;
        check($realtime - t_sample_fall >= 20.0,
              $sformatf("DAC moved %0.3f ns after sample fell", $realtime - t_sample_fall));
        if ($realtime > 10.0 && !aborting)
            check(record_open || sample === 1'b1, $sformatf("DAC moved to %0d with the switch open and idle", dac));
    end

    // Sampling code and strobe placement. Look 2 ns after each clock edge, because
    // sample and dac move in the same time step and their event order is not defined.
    always @(clk) begin
        #2;
        if (sample === 1'b1)
            check(dac === 10'(MID_CODE), $sformatf("DAC at %0d while sampling", dac));
    end

    bit strobe_high = 1'b0;

    always @(posedge strobe) begin
        strobe_high = (strobe === 1'b1);
        check(sample === 1'b0, "strobe while sampling");
        check(phase_of($realtime) < EDGE_WINDOW, "strobe rose away from a falling clock edge");
        if (record_open && record_strobes < 10)
            record_trials[record_strobes] = dac;
        record_strobes++;
    end

    always @(negedge strobe) begin
        if (!aborting && strobe_high)
            check(phase_of($realtime) >= PERIOD / 2.0 && phase_of($realtime) < PERIOD / 2.0 + EDGE_WINDOW,
                  "strobe fell away from a rising clock edge");
        strobe_high = 1'b0;
    end

    // Done pulse, result and trials
    always @(posedge done) begin
        real ideal;
        real held;
        int result;
        t_done_rise = $realtime;
        done_pulses++;
        #0.5;
        check(record_open, "done without a conversion");
        if (start === 1'b1)
            check(t_sample_rise == t_done_rise, "done and sample rise on different edges with start held");
        else
            check(sample === 1'b0, "switch closed after the last conversion");
        check(t_done_rise - t_sample_fall == 10.0 * PERIOD, "switch not open for exactly 10 cycles");
        if (back_to_back && t_last_done > 0.0)
            check(t_done_rise - t_last_done == 16.0 * PERIOD, "back-to-back conversions not 1 us apart");
        t_last_done = t_done_rise;
        if (record_open) begin
            conversions++;

            // Judge on the ideal held value, or on the sampled one next to a code edge
            ideal = ideal_held(record_tap);
            held = model.held;
            check($abs(held - ideal) < MARGIN,
                  $sformatf("model held %0.6f V for tap %0.6f V, ideal %0.6f V", held, record_tap, ideal));
            if (near_edge(ideal))
                edge_conversions++;
            else
                held = ideal;

            check(record_strobes == 10, $sformatf("%0d strobes in one conversion", record_strobes));
            if (record_test) begin
                check(code === 10'(record_code), $sformatf("test mode code %0d, forced %0d", code, record_code));
                check(cmp_raw === (held > $itor(forced_dac(record_code)) * LSB),
                      $sformatf("cmp_raw %b for forced code %0d at tap %0.6f V", cmp_raw, record_code, record_tap));
                check(record_trials[0] == MID_CODE, "test mode first trial is not the sampling code");
                for (int step = 1; step < 10; step++)
                    check(record_trials[step] == forced_dac(record_code),
                          $sformatf("test mode DAC %0d in step %0d, expected %0d",
                                    record_trials[step], step, forced_dac(record_code)));
            end else begin
                check(code === 10'(reference_code(held)),
                      $sformatf("code %0d, expected %0d at tap %0.6f V", code, reference_code(held), record_tap));
                check(cmp_raw === 1'b0, "cmp_raw set in normal mode");
                for (int step = 0; step < 10; step++)
                    check(record_trials[step] == reference_trial(held, step),
                          $sformatf("trial %0d is %0d, expected %0d at tap %0.6f V", step, record_trials[step],
                                    reference_trial(held, step), record_tap));
                if (counting_bits) begin
                    result = reference_result(held);
                    for (int bit_index = 0; bit_index < 10; bit_index++)
                        if (result[bit_index])
                            kept[bit_index]++;
                        else
                            dropped[bit_index]++;
                end
            end
        end
        record_open = 1'b0;
    end

    always @(negedge done)
        if (!aborting && t_done_rise >= 0.0)
            check($realtime - t_done_rise == PERIOD, "done not high for exactly one cycle");

    // Stimulus helpers
    task automatic at_falling_edge;
        @(negedge clk);
        #1;
    endtask

    task automatic convert_once(input real level);
        tap = level;
        at_falling_edge();
        start = 1'b1;
        at_falling_edge();
        start = 1'b0;
        @(posedge done);
        repeat (3) at_falling_edge();
    endtask

    task automatic convert_expecting(input real level, input int expected);
        convert_once(level);
        check(code === 10'(expected), $sformatf("tap %0.6f V gave code %0d, expected %0d", level, code, expected));
    endtask

    // Drop start during the running conversion, so that it is the last one
    task automatic finish_run;
        @(negedge sample);
        #1 start = 1'b0;
        @(posedge done);
    endtask

    task automatic check_cleared(input string state);
        check(sample === 1'b0, {state, ": switch not open"});
        check(dac === 10'(MID_CODE), {state, ": DAC not at the sampling code"});
        check(strobe === 1'b0, {state, ": strobe not low"});
        check(done === 1'b0, {state, ": done not low"});
        check(code === 10'd0, {state, ": code not cleared"});
        check(cmp_raw === 1'b0, {state, ": cmp_raw not cleared"});
        check(pd_out === pd, {state, ": pd_out does not follow pd"});
    endtask

    task automatic check_quiet(input int cycles, input string state);
        int falls_before = sample_falls;
        int rises_before = sample_rises;
        int dones_before = done_pulses;
        repeat (cycles) begin
            at_falling_edge();
            check(sample === 1'b0 && dac === 10'(MID_CODE) && strobe === 1'b0,
                  {state, ": not parked open at the sampling code"});
        end
        check(sample_falls == falls_before && sample_rises == rises_before, {state, ": a conversion ran"});
        check(done_pulses == dones_before, {state, ": done pulsed"});
    endtask

    real levels[$];
    int expected_conversions = 0;
    int first_codes[] = '{0, 1, 2, 3, 254, 255, 256, 257, 258, 510, 511, 512, 513,
                          766, 767, 768, 769, 770, 1020, 1021, 1022, 1023};
    int forced_codes[] = '{0, 1, 2, 51, 128, 255, 256, 511, 512, 768, 973, 1022, 1023};
    int seed = 7;
    int draw;
    realtime t_start_edge;

    initial begin
        // Check that the ideal converter is loaded
        $display("parameters");
        wait (adc_params::ready);
        check(adc_params::vref == VREF && adc_params::vcm == VCM, "vref or vcm differs from the bench's");
        check(adc_params::offset == 0.0 && adc_params::memory == 0.0, "comparator offset or memory is not zero");
        check(adc_params::comparator_noise == 0.0 && adc_params::driver_noise == 0.0, "comparator or driver noise is not zero");
        check(adc_params::cap_parasitic == 0.0 && adc_params::cap_dummy == adc_params::cap[0],
              "the array has a parasitic or a dummy unlike one unit");
        for (int i = 1; i < 10; i++)
            check(adc_params::cap[i] == 2.0 * adc_params::cap[i - 1], $sformatf("cap_%0d is not twice cap_%0d", i, i - 1));

        // Reset from power-up
        $display("reset from power-up");
        #0.5 rst_n = 1'b0;
        #1;
        check_cleared("reset");
        repeat (4) at_falling_edge();
        check_cleared("reset held");
        rst_n = 1'b1;
        check_quiet(8, "idle after reset");

        // Start latency
        $display("start latency");
        tap = 1.5;
        at_falling_edge();
        start = 1'b1;
        @(posedge clk);
        t_start_edge = $realtime;
        #1 start = 1'b0;
        @(negedge sample);
        check($realtime - t_start_edge == 6.0 * PERIOD, "switch did not open 6 cycles after start");
        @(posedge done);
        expected_conversions++;
        check_quiet(20, "idle after one conversion");

        // Single conversions near the ends and the major carries
        $display("single conversions at %0d codes", first_codes.size());
        foreach (first_codes[i]) begin
            convert_expecting((first_codes[i] + 0.5) * LSB, first_codes[i]);
            expected_conversions++;
        end

        // Ends of the reference, the input range and beyond
        $display("ends of the range and beyond");
        convert_expecting(0.0, 0);
        convert_expecting(VREF, 1023);
        convert_expecting(0.5 * LSB, 0);
        convert_expecting(VREF - 0.5 * LSB, 1023);
        convert_expecting(0.125, 51);
        convert_expecting(2.375, 972);
        convert_expecting(-0.1, 0);
        convert_expecting(VREF + 0.1, 1023);
        convert_expecting(-0.5, 0);
        convert_expecting(VREF + 0.5, 1023);
        expected_conversions += 10;

        // Exact code edges, judged on the sampled value
        $display("exact code edges");
        convert_once(VCM);
        convert_once(LSB * 100.0);
        convert_once(LSB * 1023.0);
        convert_once(LSB);
        expected_conversions += 4;

        // Every code back to back, then seeded random taps
        $display("back-to-back sweep of every code and %0d random taps", RANDOM_TAPS);
        for (int target = 0; target < 1024; target++)
            levels.push_back((target + 0.5) * LSB);
        for (int i = 0; i < RANDOM_TAPS; i++) begin
            draw = $random(seed);
            levels.push_back($itor(draw & 32'hFFFFF) / $itor(32'h100000) * VREF);
        end
        tap = levels.pop_front();
        back_to_back = 1'b1;
        t_last_done = -1.0e9;
        at_falling_edge();
        start = 1'b1;
        while (levels.size() > 0) begin
            @(posedge done);
            #1 tap = levels.pop_front();
            expected_conversions++;
            counting_bits = (levels.size() < RANDOM_TAPS);
        end
        finish_run();
        #1 counting_bits = 1'b0;
        expected_conversions++;
        back_to_back = 1'b0;
        check_quiet(20, "idle after back-to-back run");
        for (int bit_index = 0; bit_index < 10; bit_index++)
            check(kept[bit_index] > 0 && dropped[bit_index] > 0,
                  $sformatf("random taps kept bit %0d %0d times and dropped it %0d times",
                            bit_index, kept[bit_index], dropped[bit_index]));

        // Test mode, both sides of each forced edge
        $display("test mode at %0d forced codes", forced_codes.size());
        test_mode = 1'b1;
        foreach (forced_codes[i]) begin
            test_code = forced_codes[i];
            convert_once(tap_for_held((forced_dac(forced_codes[i]) + 0.3) * LSB));
            convert_once(tap_for_held((forced_dac(forced_codes[i]) - 0.3) * LSB));
            expected_conversions += 2;
        end

        // Test mode back to back, the code changed during sampling
        $display("test mode back to back");
        back_to_back = 1'b1;
        t_last_done = -1.0e9;
        test_code = 10'd300;
        tap = tap_for_held((forced_dac(300) + 0.2) * LSB);
        at_falling_edge();
        start = 1'b1;
        for (int i = 0; i < 8; i++) begin
            @(posedge done);
            expected_conversions++;
            #1;
            test_code = 10'(300 + 37 * i);
            tap = tap_for_held((forced_dac(300 + 37 * i) + ((i % 2 == 0) ? -0.2 : 0.2)) * LSB);
        end
        finish_run();
        expected_conversions++;
        back_to_back = 1'b0;
        repeat (3) at_falling_edge();
        check(cmp_raw === 1'b1 || cmp_raw === 1'b0, "cmp_raw unknown after test mode");

        // Back to normal mode, cmp_raw cleared
        $display("normal mode after test mode");
        test_mode = 1'b0;
        test_code = 10'd0;
        convert_once(1.7);
        expected_conversions++;
        check(cmp_raw === 1'b0, "cmp_raw not cleared by a normal conversion");

        // Reset in the middle of a conversion, while the strobe is high
        $display("reset in the middle of a conversion");
        tap = 0.8;
        at_falling_edge();
        start = 1'b1;
        @(negedge sample);
        repeat (3) @(posedge strobe);
        #5;
        aborting = 1'b1;
        rst_n = 1'b0;
        #1;
        record_open = 1'b0;
        check_cleared("reset in a conversion");
        aborting = 1'b0;
        check_quiet(5, "reset held with start high");
        at_falling_edge();
        rst_n = 1'b1;
        repeat (2) begin
            @(posedge done);
            expected_conversions++;
        end
        finish_run();
        expected_conversions++;
        repeat (20) at_falling_edge();

        // Power-down in the middle of a conversion in test mode
        $display("power-down in the middle of a conversion");
        test_mode = 1'b1;
        test_code = 10'd700;
        tap = tap_for_held((forced_dac(700) + 0.4) * LSB);
        at_falling_edge();
        start = 1'b1;
        @(negedge sample);
        repeat (8) at_falling_edge();
        #7;
        aborting = 1'b1;
        pd = 1'b1;
        #1;
        record_open = 1'b0;
        check_cleared("power-down in a conversion");
        aborting = 1'b0;
        check_quiet(40, "power-down with start high");
        check(pd_out === 1'b1, "pd_out low during power-down");
        at_falling_edge();
        pd = 1'b0;
        #1 check(pd_out === 1'b0, "pd_out high after power-down");
        @(posedge done);
        expected_conversions++;
        finish_run();
        expected_conversions++;
        test_mode = 1'b0;
        repeat (3) at_falling_edge();

        // Convert again after power-down
        $display("normal conversions after power-down");
        convert_expecting(2.2, 901);
        convert_expecting(0.3, 122);
        expected_conversions += 2;

        // Summary
        check(conversions == expected_conversions,
              $sformatf("%0d conversions checked, %0d expected", conversions, expected_conversions));
        check(sample_falls >= conversions, "fewer switch openings than conversions");
        $display("%0d conversions checked, %0d of them next to a code edge, %0d switch openings",
                 conversions, edge_conversions, sample_falls);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Stop a hung run without a count, so that the run is not taken as complete
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $display("error: the testbench did not finish within %0d clock cycles", CYCLE_LIMIT);
        $fatal(1, "sar_ctrl testbench timed out");
    end

endmodule

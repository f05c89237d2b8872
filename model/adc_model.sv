// Converter model

`timescale 1ns/1ps

module adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  logic       test_mode,
    input  logic [9:0] test_code,
    input  real        tap,
    output wire  [9:0] code,
    output wire        done,
    output wire        cmp_raw
);

    import adc_params::*;

    wire sample;
    wire strobe;
    wire cmp;
    wire pd_out;
    wire [9:0] dac;
    real held;
    real top;
    string path;

    // Read the parameters and the seed
    initial begin
        if (!$value$plusargs("params=%s", path)) $fatal(1, "adc_model: +params=FILE is missing");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "adc_model: +seed=N is missing");
        noiseless = $test$plusargs("noiseless");
        load(path);
    end

    sampler sampler (.sample(sample), .tap(tap), .held(held));

    cdac cdac (.held(held), .dac(dac), .top(top));

    comparator comparator (.top(top), .strobe(strobe), .cmp(cmp));

    sar_ctrl controller (
        .clk(clk), .rst_n(rst_n), .start(start), .pd(pd), .test_mode(test_mode), .test_code(test_code),
        .cmp(cmp), .sample(sample), .strobe(strobe), .dac(dac), .pd_out(pd_out),
        .code(code), .done(done), .cmp_raw(cmp_raw)
    );

endmodule

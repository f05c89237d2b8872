// Capacitor DAC

`timescale 1ns/1ps

module cdac (
    input  real        held,
    input  logic [9:0] dac,
    output real        top
);

    import adc_params::*;

    localparam logic [9:0] SAMPLING_CODE = 10'd512;

    real shift [0:1023];

    initial top = 0.0;

    // Tabulate the top-plate shift of every trial code once the parameters are read.
    // Summing the bits at every DAC move added about 40% to the run time in Icarus.
    initial begin
        wait (ready);
        for (int code = 0; code < 1024; code++) begin
            shift[code] = 0.0;
            for (int i = 0; i < 10; i++)
                shift[code] += cap[i] * (real'(SAMPLING_CODE[i]) - real'(code[i]));
            shift[code] = vref * shift[code] / cap_sum;
        end
    end

    // Move the held top plate by every bottom plate that left its sampling level
    always @(held or dac) top = held + shift[dac];

endmodule

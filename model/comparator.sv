// Comparator

`timescale 1ns/1ps

module comparator (
    input  real  top,
    input  logic strobe,
    output logic cmp
);

    import adc_params::*;
    import model_noise::*;

    localparam real DELAY = 10.0;

    logic [63:0] state;
    logic decision;
    real noise;
    real threshold;

    initial begin
        cmp = 1'b0;
        decision = 1'b0;
    end

    // Seed the stream once the parameters are read
    initial begin
        wait (ready);
        state = seeded_state(seed, 2);
    end

    // Decide on the rising strobe, with the last decision shifting the threshold
    always @(posedge strobe) begin
        if (!ready) $fatal(1, "comparator: strobed before the parameters were read");
        gaussian(state, noise);
        threshold = offset + (decision ? memory : -memory) + (noiseless ? 0.0 : comparator_noise * noise);
        decision = (top - vcm) > threshold;
        cmp <= #(DELAY) decision;
    end

endmodule

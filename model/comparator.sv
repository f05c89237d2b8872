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
    localparam real REST = 100.0;

    logic [63:0] state;
    logic decision;
    real noise;
    real threshold;
    real last_strobe;

    initial begin
        cmp = 1'b0;
        decision = 1'b0;
        last_strobe = -1.0e9;
    end

    // Seed the stream once the parameters are read
    initial begin
        wait (ready);
        state = seeded_state(seed, 2);
    end

    // Decide on the rising strobe, with the last decision shifting the threshold. After a
    // rest longer than a bit cycle (the sampling phase) the memory has gone, and the threshold
    // is the mean of those after a 1 and after a 0.
    always @(posedge strobe) begin
        if (!ready) $fatal(1, "comparator: strobed before the parameters were read");
        gaussian(state, noise);
        threshold = offset + (noiseless ? 0.0 : comparator_noise * noise);
        if ($realtime - last_strobe < REST) threshold += decision ? memory : -memory;
        decision = (top - vcm) > threshold;
        last_strobe = $realtime;
        cmp <= #(DELAY) decision;
    end

endmodule

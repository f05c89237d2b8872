// Sampler

`timescale 1ns/1ps

module sampler (
    input  logic sample,
    input  real  tap,
    output real  held
);

    import adc_params::*;
    import model_noise::*;

    logic [63:0] state;
    real thermal;
    real driven;

    initial held = 0.0;

    // Seed the stream once the parameters are read
    initial begin
        wait (ready);
        state = seeded_state(seed, 1);
    end

    // Interpolate the hold table, extending its end segments
    function automatic real transfer(real level);
        int k;
        k = 0;
        while (k < 7 && level > hold_tap[k + 1]) k++;
        return hold_top[k] + (hold_top[k + 1] - hold_top[k]) * (level - hold_tap[k]) / (hold_tap[k + 1] - hold_tap[k]);
    endfunction

    // Hold at the falling edge, with kT/C and driver noise
    always @(negedge sample) begin
        if (!ready) $fatal(1, "sampler: sample fell before the parameters were read");
        gaussian(state, thermal);
        gaussian(state, driven);
        held = transfer(tap) + (noiseless ? 0.0 : thermal * $sqrt(BOLTZMANN * temperature / cap_sum) + driven * driver_noise);
    end

endmodule

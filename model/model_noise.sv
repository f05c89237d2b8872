// Seeded gaussian noise

`timescale 1ns/1ps

package model_noise;

    localparam real TWO_PI = 6.283185307179586;
    localparam real UNIT = 9007199254740992.0;

    // Spread a seed and a stream number into a nonzero state (splitmix64)
    function automatic logic [63:0] seeded_state(input longint seed, input int stream);
        logic [63:0] mixed;
        mixed = seed + 64'h9E3779B97F4A7C15 * (stream + 1);
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        mixed = mixed ^ (mixed >> 31);
        return (mixed == 64'd0) ? 64'd1 : mixed;
    endfunction

    function automatic logic [63:0] next(input logic [63:0] state);
        state = state ^ (state << 13);
        state = state ^ (state >> 7);
        state = state ^ (state << 17);
        return state;
    endfunction

    // Draw one standard normal value (xorshift64 and Box-Muller)
    task automatic gaussian(inout logic [63:0] state, output real value);
        real first;
        real second;
        state = next(state);
        first = (state[63:11] + 1.0) / UNIT;
        state = next(state);
        second = state[63:11] / UNIT;
        value = $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
    endtask

endpackage

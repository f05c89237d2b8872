// Capacitor DAC

`timescale 1ns/1ps

module cdac (
    input  real        held,
    input  logic [9:0] dac,
    output real        top
);

    import adc_params::*;

    localparam logic [9:0] SAMPLING_CODE = 10'd512;

    localparam real GRID_LOW = -1.0;
    localparam real GRID_STEP = 2e-3;
    localparam int GRID_POINTS = 2301;

    real charge [0:1023];
    real array_cap;
    real level_charge [0:8];
    real grid_charge [0:GRID_POINTS-1];
    real last_held;
    real held_charge;
    real held_load;
    real wanted;
    int found;
    bit tabulated;

    initial begin
        top = 0.0;
        last_held = -1.0e9;
    end

    // Tabulate the charge that every trial code moves onto the top plate, and the parasitic's
    // charge at each of its levels, once the parameters are read. Summing the bits at every
    // DAC move added about 40% to the run time in Icarus.
    initial begin
        wait (ready);
        array_cap = cap_dummy;
        for (int i = 0; i < 10; i++) array_cap += cap[i];
        for (int code = 0; code < 1024; code++) begin
            charge[code] = 0.0;
            for (int i = 0; i < 10; i++)
                charge[code] += cap[i] * (real'(SAMPLING_CODE[i]) - real'(code[i]));
            charge[code] = vref * charge[code];
        end
        level_charge[0] = 0.0;
        for (int k = 1; k < 9; k++)
            level_charge[k] = level_charge[k - 1]
                + 0.5 * (parasitic_cap[k - 1] + parasitic_cap[k]) * (parasitic_top[k] - parasitic_top[k - 1]);
        for (int j = 0; j < GRID_POINTS; j++) grid_charge[j] = plate_charge(GRID_LOW + j * GRID_STEP);
        tabulated = 1'b1;
    end

    // Parasitic capacitance of the top plate at a level, linear between the table's levels
    // and flat beyond its ends
    function automatic real parasitic(real level);
        int k;
        if (level <= parasitic_top[0]) return parasitic_cap[0];
        if (level >= parasitic_top[8]) return parasitic_cap[8];
        k = 0;
        while (k < 7 && level > parasitic_top[k + 1]) k++;
        return parasitic_cap[k] + (parasitic_cap[k + 1] - parasitic_cap[k]) * (level - parasitic_top[k])
            / (parasitic_top[k + 1] - parasitic_top[k]);
    endfunction

    // Charge that the top plate holds at a level: the array's and the parasitic's
    function automatic real plate_charge(real level);
        int k;
        real span;
        if (level <= parasitic_top[0])
            return array_cap * level + parasitic_cap[0] * (level - parasitic_top[0]);
        if (level >= parasitic_top[8])
            return array_cap * level + level_charge[8] + parasitic_cap[8] * (level - parasitic_top[8]);
        k = 0;
        while (k < 7 && level > parasitic_top[k + 1]) k++;
        span = level - parasitic_top[k];
        return array_cap * level + level_charge[k] + parasitic_cap[k] * span
            + 0.5 * (parasitic(level) - parasitic_cap[k]) * span;
    endfunction

    function automatic real charge_at(real level);
        int j;
        real share;
        j = $rtoi($floor((level - GRID_LOW) / GRID_STEP));
        if (j < 0) j = 0;
        if (j > GRID_POINTS - 2) j = GRID_POINTS - 2;
        share = (level - GRID_LOW) / GRID_STEP - j;
        return grid_charge[j] + share * (grid_charge[j + 1] - grid_charge[j]);
    endfunction

    // Keep the top plate's charge as the bottom plates move: find the level whose charge differs
    // from the held one by the charge that the trial code moves. The charge is tabulated every
    // 2 mV and interpolated, which is within 0.01 uV for the real plate, whose load moves by
    // under 1% over the range.
    always @(held or dac) begin
        if (!tabulated) begin
            top = held;
        end else begin
            if (held != last_held) begin
                held_charge = charge_at(held);
                held_load = array_cap + parasitic(held);
                last_held = held;
            end
            // Start from the level that the load at the held level gives, and step to the grid
            // cell that holds the charge. Outside the grid the charge is linear in the level,
            // so the end cells extend exactly.
            wanted = held_charge + charge[dac];
            found = $rtoi((held + charge[dac] / held_load - GRID_LOW) / GRID_STEP);
            if (found < 0) found = 0;
            if (found > GRID_POINTS - 2) found = GRID_POINTS - 2;
            while (found > 0 && grid_charge[found] > wanted) found--;
            while (found < GRID_POINTS - 2 && grid_charge[found + 1] < wanted) found++;
            top = GRID_LOW + GRID_STEP * (found + (wanted - grid_charge[found]) / (grid_charge[found + 1] - grid_charge[found]));
        end
    end

endmodule

# Telemetry SAR ADC datasheet

The converter turns a monitor tap of 0.125 to 2.375 V (5% to 95% of the 2.5 V reference)
into a 10-bit code at 1 MS/s. The tap is buffered by an inverting driver with 10 kOhm input
resistance, including the tap's own source resistance, so a divider of 10 kOhm Thevenin
resistance connects straight to vin. Offset and gain are untrimmed.

## Ports

One ground, vss, serves both domains.

| Port | Direction | Domain | Use |
|---|---|---|---|
| avdd | supply | analog | 2.7 to 3.6 V |
| dvdd | supply | logic | 1.08 to 1.32 V |
| vss | ground | both | 0 V |
| vref | input | analog | 2.5 V reference, decoupled with 100 nF at the pin |
| vin | input | analog | driver input, from a divider of 10 kOhm Thevenin resistance; tap range 0.125 to 2.375 V |
| clk | input | dvdd | 16 MHz |
| rst_n | input | dvdd | asynchronous reset, active low, released on the second rising clock edge |
| start | input | dvdd | sampled on the rising clock edge; while it is held high, conversions repeat at 1 MS/s |
| pd | input | dvdd | power-down: bias currents off, driver output high-impedance, controller held in reset |
| test_mode | input | dvdd | forces test_code onto the DAC in the next conversion |
| test_code[9:0] | input | dvdd | forced code in test mode |
| code[9:0] | output | dvdd | result of the last conversion, valid from the rising edge of done |
| done | output | dvdd | high for one clock cycle at the end of each conversion |
| cmp_raw | output | dvdd | comparator decision of the last cycle in test mode, 0 in normal mode |

## Conversion

A conversion takes 16 cycles of the clock. The DAC top plate tracks the driver output for
the first six cycles (375 ns). The switch then opens, and in each of the next ten cycles one
bit is tried on the rising edge and decided by the comparator on the falling edge. At the end
of the sixteenth cycle the code is loaded and done is high for one cycle, while the next
sampling phase starts. The code is 1023 minus the DAC search result, which undoes the
driver's inversion, so it rises with the tap.

Reset and power-down leave the switch closed with the DAC at mid-scale. After rst_n rises,
the controller is released on the second rising clock edge and takes start on the next one.

## Power-down and wake-up

While pd is high the bias, the driver and the comparator draw no current, and the
controller is held in reset. After pd falls, the bias restarts and the driver output settles
within 1 LSB in 0.24 to 0.36 us over the five corners (figure wake_us of the startup bench),
and in at most 0.33 us at the twelve crossings of doc/crossings.md. Hold start low for at
least 1 us after pd falls, so that no conversion samples before the driver has settled. With
start held high through power-down, the first sampling phase would end about 0.56 us after pd
falls, which leaves little margin.

A reset or a power-down in the middle of a conversion abandons it without a done pulse. The
first conversion after rst_n rises, or after pd falls with start held low for 1 us, gives the
same code as an undisturbed conversion of the same tap (range bench, tt and ss_cold).

## Inputs outside the range

A tap below 0.125 V or above 2.375 V clamps to the end of the scale and never wraps. At tt and
ss_cold a tap of 0 V gives code 0 and a tap of 2.5 V gives code 1023, and the next conversion of
an in-range tap is unchanged (range bench). Only tt and ss_cold are run, because each run costs a whole converter run.

## Test mode

With test_mode high when a conversion starts, the DAC takes D = 1024 - test_code (test_code 0
gives 1023) from the rising edge of cycle 7 and holds it to the end of the conversion. code
shows test_code, and cmp_raw the comparator's decision in the last cycle. cmp_raw is high when
the tap lies below the edge between codes test_code - 1 and test_code, so a tester that sweeps
the tap finds each code edge directly. Keep the tap within 1.1 V of the forced edge, because
the held top plate otherwise leaves the supply rails and the open switch conducts.

{{PERFORMANCE}}

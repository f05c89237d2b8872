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
within 1 LSB in 0.14 to 0.19 us over the four corners (figure wake_us of the startup bench).
Hold start low for at least 1 us after pd falls, so that no conversion samples before the
driver has settled. With start held high through power-down, the first sampling phase would
end about 0.56 us after pd falls, which leaves little margin at corners not yet simulated.

## Test mode

With test_mode high when a conversion starts, the DAC takes D = 1024 - test_code (test_code 0
gives 1023) from the rising edge of cycle 7 and holds it to the end of the conversion. code
shows test_code, and cmp_raw the comparator's decision in the last cycle. cmp_raw is high when
the tap lies below the edge between codes test_code - 1 and test_code, so a tester that sweeps
the tap finds each code edge directly. Keep the tap within 1.1 V of the forced edge, because
the held top plate otherwise leaves the supply rails and the open switch conducts.

## Performance

The figures below come from `signoff run signoff/adc.toml` on 2026-12-25, on schematic
netlists with estimated wire loads. The four corners are tt (3.3 V, 27 C), ss_hot (2.7 V,
125 C), ss_cold (2.7 V, -40 C) and ff_cold (3.6 V, -40 C).

| Figure | tt | Range over the corners | Limit |
|---|---|---|---|
| Codes of the eight taps 125 to 2375 mV | 39 174 309 444 579 714 848 983 | rise at every corner | rising |
| Distance from the line through the end codes | 0.71 LSB | 0.57 to 1.71 LSB | 2 LSB |
| Offset, untrimmed, at a tap of 0 V | -12.9 LSB | -12.9 to -11.9 LSB | none |
| Gain error, untrimmed | +2.43% | +2.32 to +2.43% | none |
| Supply current at 1 MS/s | 0.604 mA | tt only | 1.0 mA |
| Test mode code-edge error | 0.61 LSB | tt only | 1 LSB (stretch) |
| Wake-up after pd, driver within 1 LSB | 0.15 us | 0.14 to 0.19 us | none |

Of the 0.604 mA supply current, avdd takes 0.551 mA, vref 0.036 mA and dvdd 0.016 mA,
almost all of the last in the controller.

Offset and gain come from the same eight conversions. Offset is the code that the line
through the end codes gives at a tap of 0 V, less the ideal -0.5. Gain error is the slope of
that line against the ideal 1024 codes per 2.5 V. The gain is high mainly because the
top-plate parasitic attenuates the DAC steps against the sampled charge, and the offset
follows from that gain acting about mid-scale. You can turn a code into a tap voltage with
tap = (code - offset + 0.5) x 2.5 V / (1024 x (1 + gain error)).

No layout has been extracted yet.

## Curves

The transfer at tt below shows the ten conversions of the convert bench, and their distance
from the line through the end codes of the eight-tap ladder. The second plot shows the avdd
current and the driver output through the supply ramp and a 5 us power-down pulse at tt. Both
come from `signoff sim signoff/adc.toml BENCH --corner tt` on 2026-12-25, on the schematic,
and doc/plots.py draws them from those runs' records.

![Transfer at tt](transfer_tt.png)

![Start-up and wake-up at tt](startup_tt.png)

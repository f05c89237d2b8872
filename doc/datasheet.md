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

## Test mode

With test_mode high when a conversion starts, the DAC takes D = 1024 - test_code (test_code 0
gives 1023) from the rising edge of cycle 7 and holds it to the end of the conversion. code
shows test_code, and cmp_raw the comparator's decision in the last cycle. cmp_raw is high when
the tap lies below the edge between codes test_code - 1 and test_code, so a tester that sweeps
the tap finds each code edge directly. Keep the tap within 1.1 V of the forced edge, because
the held top plate otherwise leaves the supply rails and the open switch conducts.

## Performance

The figures below come from `signoff run signoff/adc.toml` and `signoff run
signoff/driver.toml` in CI on a clean clone on 2026-12-25. The driver is simulated as its extracted layout
(capacitance only), and the other blocks as schematics with estimated wire loads. The five
corners are tt (3.3 V, 27 C), ss_hot (2.7 V, 125 C), ss_cold (2.7 V, -40 C), ff_cold (3.6 V,
-40 C) and ff_hot (2.7 V, 125 C).

| Figure | tt | Range over the corners | Limit |
|---|---|---|---|
| Codes of the eight taps 125 to 2375 mV | 36 172 308 444 580 715 851 986 | rise at every corner | rising |
| Distance from the line through the end codes | 1.14 LSB | 0.57 to 1.14 LSB | 2 LSB |
| The same, two mismatch samples at tt | 1.00 and 1.29 LSB | tt only | 2 LSB |
| Offset, untrimmed, at a tap of 0 V | -16.3 LSB | -17.3 to -16.3 LSB | none |
| Gain error, untrimmed | +3.08% | +3.08 to +3.19% | none |
| DAC's own DNL from its bit capacitances, 30 mismatch samples | 0.04 to 0.36 LSB | tt only | 0.5 LSB |
| Supply current at 1 MS/s | 0.571 mA | tt only | 1.0 mA |
| Test mode code-edge error | 0.67 LSB | tt only | 1 LSB (stretch) |
| Wake-up after pd, driver within 1 LSB | 0.26 us | 0.24 to 0.36 us | none |

Of the 0.571 mA supply current, avdd takes 0.519 mA, vref 0.036 mA and dvdd 0.016 mA, almost
all of the last in the controller.

In the two mismatch samples of the convert bench the offset was -17.4 and -15.2 LSB and the
gain error +3.30 and +2.87%, so expect a spread of a few LSB and a few tenths of a percent
from part to part. Offset and gain come from the same eight conversions. Offset is the code
that the line through the end codes gives at a tap of 0 V, less the ideal -0.5. Gain error is
the slope of that line against the ideal 1024 codes per 2.5 V. The gain is high mainly because
the top-plate parasitic attenuates the DAC steps against the sampled charge, and the offset
follows from that gain acting about mid-scale. You can turn a code into a tap voltage with
tap = (code - offset + 0.5) x 2.5 V / (1024 x (1 + gain error)).

## Driver

The driver alone, on its extracted layout with the DAC as its load:

| Figure | tt | Range over the corners | Limit |
|---|---|---|---|
| Open-loop gain, out 0.1 to 2.4 V, avdd 2.7 V | 79.6 dB | 68.4 to 83.8 dB | 66 dB |
| Phase margin, out 0.125, 1.25 and 2.375 V | 62.6 deg | 60.1 to 64.0 deg | 55 deg |
| Loop crossing | 14.3 MHz | 11.0 to 18.0 MHz | none |
| Settling of a 2 V step to 1 LSB at the top plate | 85.6 ns | 71.6 to 105.6 ns | 250 ns |
| Slew rate | 63 V/us | 41.7 to 93.9 V/us | none |
| Closed-loop gain error against -1 | -0.005% | -0.011 to -0.005% | none |

The driver is drawn in 124.8 by 189.8 um (layout/driver.tcl): the NMOS devices and the
resistors at the bottom inside a substrate ring, the input pair with its degeneration
resistors in a common centroid in its own well in the middle, between the two Miller
capacitors, and the PMOS devices at the top inside an n-well ring. The kit's DRC deck finds no
error, LVS matches 50 devices and 7 ports, and the extracted wiring is 1495 fF. Every part of
an N+ area lies within 11.8 um of a substrate tie, against 20 um (layout/rules.py).

![Driver layout](driver_layout.png)

## Curves

The transfer at tt below shows the ten conversions of the convert bench, and their distance
from the line through the end codes of the eight-tap ladder. The second plot shows the avdd
current and the driver output through the supply ramp and a 5 us power-down pulse at tt. Both
come from the tt runs of a `signoff run signoff/adc.toml` on 2026-12-25 before CI, with the
driver extracted and the same codes as in CI, and doc/plots.py draws them from those runs'
records.

![Transfer at tt](transfer_tt.png)

![Start-up and wake-up at tt](startup_tt.png)

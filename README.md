# Telemetry SAR ADC on IHP SG13G2

This is a 10-bit, 1 MS/s successive-approximation ADC for the IHP SG13G2 process. It is the
telemetry converter of a processor's power manager, and reads rail monitors and thermal
sensors through resistive taps with 10 kOhm source resistance. An inverting class-AB driver
buffers the tap, a binary-weighted MIM capacitor DAC samples the driver output on its top
plate, and a preamplified StrongARM comparator resolves it bit by bit. A SystemVerilog
controller on sg13g2_stdcell runs one conversion in 16 cycles of the 16 MHz clock. The analog
blocks run from avdd (2.7 to 3.6 V) on sg13_hv devices, and the logic from dvdd (1.2 V).

```
 tap --10k--+                                        vref
            | vin                                     |
          [driver]--out--[tgate]--top--+--[cdac 512..1 + dummy]--bot[9:0]--[dacdrv x11]--+
 vref--[refdiv]--vcm-------------------|-------------------------------------------+     |
                                       +--inp [comparator]--[dnshift]--cmp--+      |     |
                        vcm -------------- inm     ^ strobe                  |      |     |
 [bias] --> driver, comparator                     |                         v      |     |
   ^ pd              [lvlshift x13] <-- sample, strobe, dac[9:0], pd --- [sar_ctrl] |     |
                                                                            |  ^    |     |
                     clk rst_n start pd test_mode test_code[9:0] ---------->+  |    |     |
                     code[9:0] done cmp_raw <-------------------------------+  |    |     |
```

The driver is a Miller-compensated two-stage amplifier with a class-AB push-pull output
whose quiescent current is held by a translinear loop, after the compact rail-to-rail
amplifier in "A Compact Power-Efficient 3V CMOS Rail-to-Rail Input/Output Operational
Amplifier for VLSI Cell Libraries" (Hogervorst, Tero, Eschauzier and Huijsing, ISSCC 1994,
paper FA 14.1). Its PMOS input pair sits at vcm = 1.25 V. The tap's own 10 kOhm and 10 kOhm
of on-chip rppd form the input resistor, and 20 kOhm of rppd the feedback resistor, so
out = 2.5 V - tap. The controller undoes the inversion, so the code
rises with the tap.

The datasheet is [doc/datasheet.md](doc/datasheet.md). The review of the plan and its status
are in [doc/design_review.rst](doc/design_review.rst), and the design failures met so far in
[doc/failures.md](doc/failures.md).

## Results

Every figure below comes from ngspice on the schematic netlists with estimated wire loads
(no layout is extracted yet), in `signoff run signoff/adc.toml` on 2026-12-25, except the
supply current and the test-mode edges, which come from `signoff sim signoff/adc.toml BENCH
--corner tt` on the same day. The corners are tt (3.3 V, 27 C), ss_hot (2.7 V, 125 C),
ss_cold (2.7 V, -40 C) and ff_cold (3.6 V, -40 C).

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Eight DC taps convert and rise (function) | 1 | 1 | 1 at every corner | met |
| Distance from the end-code line, eight taps (conversion) | 2 LSB | 0.71 LSB | 1.71 LSB, ff_cold | met |
| Taps beside codes 256 and 768, from the same line (project row) | 2 LSB | 0.02 LSB | 1.79 LSB, ff_cold | met |
| Driver settling, 2 V step into the DAC | 250 ns | 65.5 ns | 86.5 ns, ss_cold | met on the schematic, layout pending |
| Driver phase margin, three output levels | 55 deg | 67.0 deg | 64.9 deg, ff_cold | met on the schematic, layout pending |
| Driver open-loop gain, out 0.1 to 2.4 V at 2.7 V | 66 dB | 79.5 dB | 62.6 dB, ss_hot | missed at ss_hot, pending |
| Comparator resolves 1.2 mV, avdd 2.7 and 3.6 V | 30 ns | 1.87 ns | 2.92 ns, ss_hot, 2.7 V | met |
| Comparator recovers from 0.6 V of the other sign (project row) | 30 ns | 1.88 ns | 2.95 ns, ss_hot, 2.7 V | met |
| Supply current at 1 MS/s | 1.0 mA | 0.604 mA | typical only | met |
| Bias start-up after the ramp and after pd | 10 us | 0.12 us | 0.17 us, ss_cold | met |
| Test-mode code edges against the end-point line (stretch) | 1 LSB | 0.61 LSB | typical only | met |
| Model SNDR, model DNL, model against transistors | | | | model not built, pending |
| Logic bench, reset test, slack and routing of the controller | | | | command benches not built, pending |

The loop crosses at 12.0 to 20.1 MHz over the corners (15.9 MHz at tt), and the driver slews
at 52 to 88 V/us. The untrimmed offset is -12.9 LSB and the gain error +2.4% at tt; the
datasheet gives their spread and the way to correct codes with them. The items that are still
open, with their reasons, are listed in signoff/pending, which CI prints.

## Using it

You need the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk), ngspice 45 or later,
xschem, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy, and `signoff`, the
project's sign-off command. `make` stops with a message when one of them is missing.

```
make          # build the netlists and the controller, then convert eight DC taps at tt and print the codes
make test     # what CI runs: the project's own tests, then signoff run signoff/adc.toml
```

`make` prints the eight codes of the convert bench at the typical corner, which must rise
with the tap. `make test` ends with the verdict of `signoff run`. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, which CI
prints, and the design is not yet signed off.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, with the generators of the DAC array, driver and comparator beside their output |
| spice/ | the analog top level and the d_cosim wrapper of the controller, hand-written |
| rtl/ | the controller |
| flow/ | synthesis script and netlist converter for the controller |
| bench/ | ngspice decks and their measurement scripts |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tests of the measurement scripts, logic benches, test cases and planted faults |
| doc/ | datasheet, design review and design failures |

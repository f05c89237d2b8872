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
Amplifier for VLSI Cell Libraries" (Hogervorst, Tero, Eschauzier and Huijsing, ISSCC 1994, paper FA 14.1). Its PMOS input
pair sits at vcm = 1.25 V, and 10 kOhm input and 20 kOhm feedback resistors of rppd (with the
tap's own 10 kOhm) make out = 2.5 V - tap. The controller undoes the inversion, so the code
rises with the tap.

The datasheet is [doc/datasheet.md](doc/datasheet.md). The review of the plan and its status
are in [doc/design_review.rst](doc/design_review.rst), and the design failures met so far in
[doc/failures.md](doc/failures.md).

## Results

RESULTS_TABLE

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

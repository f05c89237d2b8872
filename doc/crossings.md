# Crossings

The locked corners leave out the crossings that the specification's ranges allow. The cases
below were run once by `make crossings`, which runs `signoff sim` on bench/crossings.toml with
the locked rows of the converter. The driver is its extracted layout and every other block its
schematic netlist, run on 2026-12-25.
This file is written by bench/crossings_doc.py from those runs.

Rows that name their own supply (the driver's gain at 2.7 V, the comparator at 2.7 and
3.6 V) run at that supply in every case, so their figures repeat between the two supply
ends of a case. The status column is signoff's own wording.

## Cases

| Case | Process | avdd (V) | Temperature (C) | Resistors, capacitors | dvdd (V) |
|---|---|---|---|---|---|
| sf_cold_2v7 | sf | 2.7 | -40 | typical | 1.08 |
| sf_cold_3v6 | sf | 3.6 | -40 | typical | 1.08 |
| sf_hot_2v7 | sf | 2.7 | 125 | typical | 1.08 |
| sf_hot_3v6 | sf | 3.6 | 125 | typical | 1.08 |
| fs_cold_2v7 | fs | 2.7 | -40 | typical | 1.08 |
| fs_cold_3v6 | fs | 3.6 | -40 | typical | 1.08 |
| fs_hot_2v7 | fs | 2.7 | 125 | typical | 1.08 |
| fs_hot_3v6 | fs | 3.6 | 125 | typical | 1.08 |
| ff_wcs_hot | ff | 2.7 | 125 | wcs | 1.08 |
| ff_wcs_cold | ff | 3.6 | -40 | wcs | 1.08 |
| ss_bcs_hot | ss | 2.7 | 125 | bcs | 1.08 |
| ss_bcs_cold | ss | 2.7 | -40 | bcs | 1.08 |
| ss_cold_3v6 | ss | 3.6 | -40 | wcs | 1.08 |

## Blocks on their shortest benches

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Driver settles within 1 LSB of a 2 V step into the DAC load (extracted) | at most 250 | 104.64 | ns | ff_wcs_hot | 77.5 | 104.64 | met on the schematic |
| Driver phase margin with the DAC load (extracted) | at least 55 | 60.81 | deg | ss_bcs_cold | 60.81 | 63.16 | met on the schematic |
| Driver open-loop gain, output 0.1 to 2.4 V, at 2.7 V (schematic) | at least 66 | 71.32 | dB | ff_wcs_hot vdd=2.7 | 71.32 | 83.51 | met on the schematic |
| Comparator resolves 1.2 mV from the logic's strobe edge, through its level shifter (schematic) | at most 30 | 2.807 | ns | ss_bcs_hot vdd=2.7 | 1.421 | 2.807 | met on the schematic |
| Bias reaches its current after a supply ramp and after power-down | at most 10 | 0.2887 | us | fs_cold_2v7 | 0.1779 | 0.2887 | met on the schematic |

| Case | gain.gain_db | loop.pm_deg | loop.ugf_mhz | settle.settle_ns | settle.slew_v_per_us | holdstep.hold_bend_lsb | comparator.resolve_ns | comparator.recover_ns | startup.start_us | startup.wake_us |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_wcs_cold |  | 63.16 | 13.306 | 92.96 | 43.85 | 0.476 |  |  | 0.2661 | 0.3008 |
| ff_wcs_cold (vdd=2.7) | 83.51 |  |  |  |  |  | 1.575 | 1.585 |  |  |
| ff_wcs_cold (vdd=3.6) |  |  |  |  |  |  | 1.421 | 1.428 |  |  |
| ff_wcs_hot |  | 62.41 | 11.071 | 104.64 | 58.91 | 0.359 |  |  | 0.2165 | 0.246 |
| ff_wcs_hot (vdd=2.7) | 71.32 |  |  |  |  |  | 2.124 | 2.147 |  |  |
| ff_wcs_hot (vdd=3.6) |  |  |  |  |  |  | 1.833 | 1.848 |  |  |
| fs_cold_2v7 |  | 61.98 | 14.45 | 94.17 | 50.5 | 0.359 |  |  | 0.2887 | 0.3301 |
| fs_cold_2v7 (vdd=2.7) | 82.73 |  |  |  |  |  | 1.893 | 1.902 |  |  |
| fs_cold_2v7 (vdd=3.6) |  |  |  |  |  |  | 1.71 | 1.716 |  |  |
| fs_cold_3v6 |  | 62.29 | 15.021 | 84.08 | 54.62 | 0.439 |  |  | 0.2552 | 0.2933 |
| fs_cold_3v6 (vdd=2.7) | 82.73 |  |  |  |  |  | 1.893 | 1.902 |  |  |
| fs_cold_3v6 (vdd=3.6) |  |  |  |  |  |  | 1.71 | 1.716 |  |  |
| fs_hot_2v7 |  | 62.76 | 12.509 | 92.23 | 75.14 | 0.347 |  |  | 0.2123 | 0.2363 |
| fs_hot_2v7 (vdd=2.7) | 71.61 |  |  |  |  |  | 2.433 | 2.453 |  |  |
| fs_hot_2v7 (vdd=3.6) |  |  |  |  |  |  | 2.097 | 2.111 |  |  |
| fs_hot_3v6 |  | 62.86 | 12.772 | 84.72 | 80.13 | 0.454 |  |  | 0.1822 | 0.2554 |
| fs_hot_3v6 (vdd=2.7) | 71.61 |  |  |  |  |  | 2.433 | 2.453 |  |  |
| fs_hot_3v6 (vdd=3.6) |  |  |  |  |  |  | 2.097 | 2.111 |  |  |
| sf_cold_2v7 |  | 60.92 | 14.933 | 92.3 | 51.81 | 0.364 |  |  | 0.2767 | 0.3127 |
| sf_cold_2v7 (vdd=2.7) | 83.18 |  |  |  |  |  | 1.878 | 1.887 |  |  |
| sf_cold_2v7 (vdd=3.6) |  |  |  |  |  |  | 1.81 | 1.816 |  |  |
| sf_cold_3v6 |  | 61.89 | 15.506 | 82.95 | 56.68 | 0.487 |  |  | 0.2461 | 0.2831 |
| sf_cold_3v6 (vdd=2.7) | 83.18 |  |  |  |  |  | 1.878 | 1.887 |  |  |
| sf_cold_3v6 (vdd=3.6) |  |  |  |  |  |  | 1.81 | 1.816 |  |  |
| sf_hot_2v7 |  | 61.86 | 12.9 | 89.3 | 77.06 | 0.384 |  |  | 0.2035 | 0.2266 |
| sf_hot_2v7 (vdd=2.7) | 72.09 |  |  |  |  |  | 2.429 | 2.45 |  |  |
| sf_hot_2v7 (vdd=3.6) |  |  |  |  |  |  | 2.178 | 2.191 |  |  |
| sf_hot_3v6 |  | 62.34 | 13.16 | 82.57 | 82.33 | 0.48 |  |  | 0.1779 | 0.2491 |
| sf_hot_3v6 (vdd=2.7) | 72.09 |  |  |  |  |  | 2.429 | 2.45 |  |  |
| sf_hot_3v6 (vdd=3.6) |  |  |  |  |  |  | 2.178 | 2.191 |  |  |
| ss_bcs_cold |  | 60.81 | 17.102 | 80.61 | 66.13 | 0.414 |  |  | 0.2567 | 0.2905 |
| ss_bcs_cold (vdd=2.7) | 82.25 |  |  |  |  |  | 2.296 | 2.307 |  |  |
| ss_bcs_cold (vdd=3.6) |  |  |  |  |  |  | 2.209 | 2.217 |  |  |
| ss_bcs_hot |  | 62.49 | 14.673 | 77.5 | 100.33 | 0.393 |  |  | 0.1934 | 0.2157 |
| ss_bcs_hot (vdd=2.7) | 71.83 |  |  |  |  |  | 2.807 | 2.829 |  |  |
| ss_bcs_hot (vdd=3.6) |  |  |  |  |  |  | 2.518 | 2.536 |  |  |

## Whole converter

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Eight DC inputs convert, raise done and rise strictly (transistors, typical) | at least 1 | 1 |  | ss_cold_3v6 | 1 | 1 | met on the schematic |
| Eight DC inputs convert, raise done and rise strictly (transistors) | at least 1 | 1 |  | ss_cold_3v6 | 1 | 1 | met on the schematic |
| Eight DC inputs within 2 LSB of the line through the end codes (transistors) | at most 2 | 1.143 | LSB | ss_cold_3v6 | 1.143 | 1.143 | met on the schematic |

| Case | convert.function | convert.inl_lsb | convert.offset_lsb | convert.gain_error_pct |
|---|---|---|---|---|
| sf_cold_3v6 | 1 | 1.143 | -16.278 | 3.082 |
| ss_cold_3v6 | 1 | 1.143 | -16.278 | 3.082 |

## Rows missed

None. Every row was met in every case.

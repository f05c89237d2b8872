# Simulation cost

CI runs the project's tests, then `signoff run` on signoff/adc.toml and signoff/driver.toml
with eight jobs. On a clean clone on 2026-12-25 on this 8-core machine, the whole of
`bash .ci/run` took 26 min 25 s of wall time and 122 min 27 s of CPU time (user and system, from
`/usr/bin/time`), against the aims of 30 minutes and about 100 CPU-minutes. The CPU aim is
missed by about a fifth. The wall time is set by the convert runs, of which two start only when
cores come free, and by the planted fault, which reruns the startup bench at every corner after
the rows are done. The CPU time is mostly the seven convert runs. The planted fault's five
startup runs, the driver's configuration (DRC, LVS, extraction and five loop runs in under a
minute of wall time) and the build and tests make up the rest.

The figures below are the wall time of each run in that CI run, from its deck's creation to its
measurement, with eight runs side by side. Each ngspice run has one thread, so a run's wall time
is close to its CPU time.

| Bench | Runs | Each | All |
|---|---|---|---|
| convert, five corners and two mismatch samples at tt | 7 | 9.5 to 14.2 min | 78.7 min |
| supply, both decks | 1 | 12.3 min | 12.3 min |
| testmode | 1 | 10.4 min | 10.4 min |
| startup | 5 | 0.7 to 1.2 min | 4.4 min |
| comparator, two supplies | 10 | 0.3 min at most | 3.3 min |
| holdstep | 5 | 0.7 min at most | 2.7 min |
| settle, gain and loop | 15 | 0.2 min at most | 1.1 min |
| dac, 30 mismatch samples | 30 | under 2 s | 0.4 min |

A convert run at tt with three other simulations beside it took 10 min 10 s of CPU
(`signoff sim signoff/adc.toml convert --corner tt`, 2026-12-25), against 10.7 min in CI. The first cut measured 6 min 24 s for the same deck beside
one other simulation. A run of the deck's first two conversions took 159 s with the first cut's
driver and 161 s with the present driver's schematic, both beside four other simulations, so
the present driver is not what made the deck dearer.

The drawn driver is simulated with its parallel fingers merged (layout/merge.py). With Magic's
netlist as it comes, one PSP instance a finger (366 against 49), the convert run at tt took
24 min 20 s of CPU.

Every whole-converter deck solves with KLU and limits the time step to 0.5 ns. Loosening
reltol from 1e-4 to 1e-3 took the first two conversions from 124 s to 76 s, but it was not
adopted, because the comparator decides on about 1 mV of the top plate.

The controller as the kit's transistor cells (217 cells) costs far more than the rest of the
converter, because each of its devices is a PSP model. A single supply deck with the
controller's cells and the analog path together took 23 min 45 s of CPU for 2.375 us. The
supply bench therefore runs two decks. The first runs the whole converter with the
controller in Icarus and measures avdd, vref and the analog blocks' share of dvdd. The second
runs the controller's cells alone, loaded by the 13 level shifters on separate supplies,
replays the comparator decisions that the first recorded, and measures the controller's own
dvdd current. The bench checks that both decks raise done at the same instants.

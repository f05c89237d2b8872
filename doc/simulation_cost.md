# Simulation cost

CI runs the project's tests, then `signoff run` on signoff/adc.toml and signoff/driver.toml
with eight jobs. On a clean clone on 2026-12-25 on this 8-core machine, the whole of
`bash .ci/run` took 23 min 42 s of wall time and 116 min 5 s of CPU time (user and system,
from `/usr/bin/time`), against the limits of 30 minutes and 150 CPU-minutes. A machine with two
cores would need about 58 minutes of its 120. The wall time is set by the supply bench, whose
controller deck stopped at a clock edge with trap in that run and was run once more with gear and
KLU. An earlier clean-clone run of the same day, where trap ran through, took 20 min 57 s and
130 CPU-minutes.

The figures below are the wall time of each run in that CI run, from the creation of its run
folder to its measurement, with eight runs side by side. Each ngspice run has one thread, so a
run's wall time is close to its CPU time.

| Bench | Runs | Each | All |
|---|---|---|---|
| convert, five corners and two mismatch samples at tt | 7 | 3.9 to 4.3 min | 28.7 min |
| agree, five corners, each with its own transistor run and characterisation | 5 | 3.9 to 4.3 min | 20.4 min |
| supply, both decks and the controller deck's second run | 1 | 19.9 min | 19.9 min |
| model, five corners with five mismatch samples each | 25 | 0.66 to 0.79 min | 18.0 min |
| range, tt and ss_cold | 2 | 3.5 to 3.6 min | 7.0 min |
| startup | 5 | 0.6 to 1.0 min | 3.9 min |
| testmode | 1 | 3.8 min | 3.8 min |
| comparator, two supplies | 10 | 0.3 min | 2.9 min |
| holdstep | 5 | 0.4 to 0.5 min | 2.1 min |
| flow, OpenROAD on two threads | 1 | 1.5 min | 1.5 min |
| settle, gain and loop, both configurations | 20 | 0.2 min at most | 1.2 min |
| dac, 30 mismatch samples | 30 | under 1 s | 0.3 min |
| logic | 1 | 3 s | 0.1 min |

The planted faults took 103 s on signoff/adc.toml: the startup bench at every corner for the
bias fault, the logic bench for the controller fault, and `make model-check` (the model once at
tt, about 30 s) for the DAC fault. The build, the layout and its extraction, the project's
tests and the driver's configuration make up the rest.

## Converter decks

The convert, agree, testmode, range and supply decks solve with KLU (the supply bench's
controller deck aside), reltol 1e-3 and steps of at most 2 ns. Over the first three conversions
at tt, these settings moved the top plate at every decision instant by at most 8 uV (0.003 LSB)
against reltol 1e-4 with 0.5 ns steps, gave the same codes, and took about half the CPU time. A
convert run at ss_hot then took 4.3 CPU-minutes instead of the 14.2 minutes of the previous CI
run, with the same ten codes. A whole-converter run now stays well within its 10 CPU-minutes.

The drawn driver is simulated with its parallel fingers merged (layout/merge.py). With Magic's
netlist as it comes, one PSP instance a finger (366 against 49), a convert run at tt took
24 min 20 s of CPU at the older settings.

## Model bench

One model run costs about a CPU-minute: the nine-level hold deck about 11 s, the array's AC run
under 1 s, the comparator's two trim searches with its .noise about 33 s, the driver's .noise
about 1 s, and the model's sine and ramp in Icarus about 8 s. The comparator deck runs with
chgtol 1e-16, as the comparator bench does, which doubles its time but stops the
'timestep too small' that one mismatch sample at ff_cold gave with the default.

## Supply bench

The controller as the kit's transistor cells (217 cells) costs far more than the rest of the
converter, because each of its devices is a PSP model. A single supply deck with the
controller's cells and the analog path together took 23 min 45 s of CPU for 2.375 us. The
supply bench therefore runs two decks. The first runs the whole converter with the controller
in Icarus and measures avdd, vref and the analog blocks' share of dvdd. The second runs the
controller's cells alone, loaded by the 13 level shifters on separate supplies, replays the
comparator decisions that the first recorded, and measures the controller's own dvdd current.
The bench checks that both decks raise done at the same instants. The controller deck runs
trap without KLU, and once more with gear and KLU when trap stops at a clock edge, as it did in
this run.

# Simulation cost

A whole-converter transistor run must cost at most 10 CPU-minutes, because CI runs the
convert bench at four corners and the testmode and supply benches once each. The figures below
are the user CPU time of one `signoff sim signoff/adc.toml BENCH --corner tt` on this machine,
with one ngspice thread. The convert and testmode runs each ran beside one other simulation,
and the supply run ran alone (7 min 19 s for both of its decks, split between
them by the times at which their logs were written). They come from schematic netlists.

| Bench | Simulated time | Conversions | CPU time | CPU time a conversion |
|---|---|---|---|---|
| convert | 10.375 us | 10 | 6 min 24 s | 38 s |
| testmode | 10.375 us | 10 | 5 min 42 s | 34 s |
| supply, converter with the controller in Icarus | 2.375 us | 2 | about 1 min 14 s | 37 s |
| supply, controller as transistor cells | 2.3 us | 2 | about 6 min 6 s | |

Every whole-converter deck solves with KLU and limits the time step to 0.5 ns. With the
default solver and a 0.2 ns limit, the first convert run cost 9 min 11 s for eight
conversions (8.2 us), and KLU with 0.5 ns gave the same codes in about half the time.

The controller as the kit's transistor cells (217 cells) costs far more than the rest of the
converter, because each of its devices is a PSP model. A single supply deck with the
controller's cells and the analog path together took 23 min 45 s of CPU for 2.375 us. The
supply bench therefore runs two decks. The first runs the whole converter with the
controller in Icarus and measures avdd, vref and the analog blocks' share of dvdd. The second
runs the controller's cells alone, loaded by the 13 level shifters on separate supplies,
replays the comparator decisions that the first recorded, and measures the controller's own
dvdd current. The bench checks that both decks raise done at the same instants.

The whole `signoff run signoff/adc.toml -j 2` on 2026-12-25 took 21 min 52 s with two jobs
(41 min 48 s of CPU), with the supply bench stopping at its controller deck. A complete supply
bench adds about 7 minutes of CPU. In `make test` with eight jobs on a clean clone, the
specification check took 558 s.

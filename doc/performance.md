# Batch runner performance

The batch runner (`sweep_sizer/runner.py`) evaluates candidate sizes with the specification's bench decks. For each bench, corner and set of conditions it writes one deck whose control block runs the bench once for each candidate, applies each candidate with `alterparam` and `reset`, and runs `ngspice -b` on it in a run folder of its own, one thread each, as many processes at once as the cores that the Python process may use. A model load is paid once a process, and each further candidate pays a `reset` and its own simulation.

## Benchmark

`benchmarks/batch_runner.py` draws candidates from a fixed seed over the variables of the sizer's first study (follower W and L, photodiode width and height, ibias, each on its grid and within the sizes reader's bounds). It evaluates them at the seven corners twice, first batched (all candidates of a deck in one process, split over the cores) and then with one ngspice process per candidate, and checks that every figure of every candidate agrees between the two runs to 6 significant digits. It prints the wall time, the CPU time of the ngspice processes and the candidates per CPU-second of each run, and their ratio. It exits with 1 when a figure differs or a candidate fails.

    build/venv/bin/python benchmarks/batch_runner.py [--candidates 64] [--seed 7] [--benches NAME...]

By default it runs the binding rows' benches (transfer, settle at trim 0 and 1, supply). Those take 14 to 35 s of CPU a candidate and corner, so the default run costs about 10 CPU-hours a mode, and it was not run for this page. The two runs below each use one bench.

## Results

Both runs were made at commit 615a443 on the build machine (8 cores), with 64 candidates from seed 7 at the seven corners.

| bench | run | wall s | CPU s | candidates per CPU-second |
|---|---|---|---|---|
| pd_node (op and one ac point) | batched | 37 | 216 | 0.2956 |
| pd_node | one process each | 81 | 620 | 0.1032 |
| supply (back-to-back readout cycles, 11 us transient) | batched | 1038 | 6700 | 0.0096 |
| supply | one process each | 860 | 6793 | 0.0094 |

The ratio is 2.86 for pd_node and 1.01 for supply, against a goal of 50. Every figure agreed to 6 digits in both runs, and no candidate failed. The supply run's batched half shared the machine with unit tests for part of its time, which shows in its wall time more than in its CPU time. In both runs the edge rule below still counted the least width of 0.42 um as an edge, so the two candidates with a 0.42 um follower ran in decks of their own, which gave 3 decks a corner instead of 1. The rule has since left out the least and greatest sizes, where no bin lies beyond.

## What limits the ratio

The goal of 50 assumed a model load of about 4 s against milliseconds a candidate. For the tile neither holds on this machine. These costs were measured with one ngspice process on the pd_node deck at tt, at the same commit:

| step | CPU s |
|---|---|
| load the kit's combined library, the tile and the bench | 0.76 |
| `reset`, which parses the whole deck again, the kit's models and subcircuits included | 0.33 a candidate (20 resets, 7.34 s) |
| pd_node's op and ac point | 0.06 a candidate (20 resets and runs, 8.61 s) |
| the supply bench's transient | about 15 a candidate and corner (the run above) |

Batching therefore saves at most the difference between a load and a reset, about 0.4 s a candidate, and the ratio is bounded by about (0.76 + sim) / (0.33 + sim), 2.3 for a bench that takes no time. The pd_node run comes out higher than this bound, so the bound is only a guide. The supply run saved 0.2 s a candidate out of 15 s. For the binding benches (transfer, settle and supply) the ratio stays near 1, and the sizer's throughput is set by the benches' own simulation time and the number of cores.

## Bin edges

ngspice, in the HSPICE compatible mode that sign-off uses, bins a transistor whose width or length is an expression into the bin below an edge when the size sits within 1 nm above it, and the same transistor given in numbers into the bin above. At ff_cold the supply row came to 4.446 uA with every size an expression and 4.497 uA with numbers, which is the sign-off value. The parameterised cells therefore give a transistor whose width or length sits at a bin edge in numbers, and a candidate whose cells differ from another's in this way, or in the folded devices' finger counts, runs in a deck of its own. The committed sizes have their lengths of 0.5 and 2 um and the 1 um precharge at edges. `tests/test_runner.py` compares the supply row at ff_cold from the parameterised cells with the numeric cells.

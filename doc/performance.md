# Batch runner performance

The batch runner (`sweep_sizer/runner.py`) evaluates candidate sizes with the specification's bench decks. For each bench, corner and set of conditions it writes one deck whose control block runs the bench once for each candidate, applies each candidate with `alterparam` and `reset`, and runs `ngspice -b` on it in a run folder of its own, one thread each, as many processes at once as the cores that the Python process may use. A model load is paid once a process, and each further candidate pays a `reset` and its own simulation.

## Benchmark

`benchmarks/batch_runner.py` draws candidates from a fixed seed over the variables of the sizer's first study (follower W and L, photodiode width and height, ibias, each on its grid and within the sizes reader's bounds). It evaluates them at the seven corners twice, first batched (all candidates of a deck in one process) and then with one ngspice process per candidate, and checks that every figure of every candidate agrees between the two runs to 6 significant digits. It prints the wall time, the CPU time of the ngspice processes and the candidates per CPU-second of each run, and their ratio. It exits with 1 when a figure differs or a candidate fails.

    build/venv/bin/python benchmarks/batch_runner.py [--candidates 64] [--seed 7] [--benches NAME...]

By default it runs the binding rows' benches (transfer, settle at trim 0 and 1, supply). Single runs of these at tt took 38 s for transfer and 18 s for each of the others, so the default run would cost about 11 CPU-hours a mode. It was not run for this page. The two runs below each use one bench.

## Results

Both runs were made at commit 21b3096 on the build machine (8 cores), with 64 candidates from seed 7 at the seven corners.

| bench | run | wall s | CPU s | candidates per CPU-second |
|---|---|---|---|---|
| pd_node (op and one ac point) | batched | 34 | 210 | 0.3048 |
| pd_node | one process each | 79 | 605 | 0.1057 |
| supply (back-to-back readout cycles, 11 us transient) | batched | 1042 | 7080 | 0.0090 |
| supply | one process each | 911 | 7225 | 0.0089 |

The ratio is 2.88 for pd_node and 1.02 for supply, against a goal of 50. Every figure agreed to 6 digits in both runs, and no candidate failed. None of the 64 candidates has a size at a model bin edge, so each corner ran one deck. The batched supply run is slower in wall time than the other because its 7 decks kept only 7 of the 8 cores busy.

## What limits the ratio

The goal of 50 assumed a model load of about 4 s against milliseconds a candidate. For the tile neither holds on this machine. `benchmarks/reset_cost.py` runs the pd_node bench at tt for one candidate alone and for 21 candidates in one process. At commit 21b3096 it printed 1.24 CPU s for the candidate alone and 8.04 CPU s for the 21, which is 0.34 CPU s for each candidate after the first. Most of that is `reset`, which parses the whole deck again, the kit's models and subcircuits included, and evaluates every .param expression of the cells again. Before the runner wrote only the design variables as expressions, the same 21 candidates took 22.65 CPU s with every size an expression but those at bin edges, and 9.16 CPU s with the least sizes in numbers too (runs on the working tree between commits 615a443 and 21b3096), so each expression in the cells adds to every reset.

Batching therefore saves at most the difference between a fresh process and a reset, about 0.9 CPU s a candidate, and bounds the ratio at about 1.24 / 0.34 = 3.6 for a bench that takes no time to simulate. The supply bench simulates for about 16 CPU s a candidate and corner, and the transfer and settle benches as long or longer, so for the binding benches the ratio stays near 1. The sizer's throughput is then set by the benches' own simulation time and the number of cores, not by the model load.

## Bin edges

ngspice, in the HSPICE compatible mode that sign-off uses, bins a transistor whose width or length is an expression into the bin below an edge when the size sits within 1 nm above it, and the same transistor given in numbers into the bin above. At ff_cold the supply row came to 4.446 uA with every size an expression and 4.497 uA with numbers, which is the sign-off value (`python -m sweep_sizer evaluate --corners ff_cold` on the working tree before commit 615a443, against `signoff sim` at schematic level). The parameterised cells therefore give a transistor whose width or length sits at a bin edge in numbers, and a candidate whose cells differ from another's in this way, or in the folded devices' finger counts, runs in a deck of its own. The committed sizes have their lengths of 0.5 and 2 um and the 1 um precharge at edges. `tests/test_runner.py` compares the supply row at ff_cold from the parameterised cells with the numeric cells.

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

## Short-form benches

A candidate's cost is set by the benches' own simulation time, so each bench was given the cheapest setting that keeps its figures within a stated tolerance of a tight reference. The reference is the earlier form of each bench: the transfer bench's dc sweep with a second tile for the reset level (benches/reference/transfer.sp), and the settle and supply benches at reltol 1e-5, abstol 1e-14 and vntol 1e-8 with a 2 ns maximum step and 6 us reads (`sweep_sizer.tolerance.REFERENCE`). The tolerances are those of the tile's bench notes (doc/tile.md, "Benches").

### Why the dc sweep was slow

ngspice, in the HSPICE compatible mode (`ngbehavior=hsa`) that sign-off uses, solves a whole operating point at every point of a dc sweep, starting from the junctions' initial values and reordering the matrix, where its own mode starts each point from the last solution. The mode stays, because sign-off runs every bench in it and the sizer must see sign-off's figures. The transfer bench therefore became a transient. One tile runs its reset read, a bench switch then joins every pd to one source, and the source ramps from ground to 0.2 V above vdd in 4 ms. This removes the second tile as well.

`studies/bench_tolerances.py` counts ngspice's Newton iterations with `rusage all` on the transfer decks at tt, trim 0.5, schematic level, and on a lone 0.84/0.5 follower whose gate is swept over 901 points in both modes (run at commit 17b0dab on the build machine, 8 cores):

| deck | CPU s | points written | iterations | iterations a point | reorder s |
|---|---|---|---|---|---|
| reference (dc sweep, two tiles) | 34.6 | 916 | 16932 | 18.5 | 7.65 |
| transfer bench (ramp, one tile) | 4.0 | 1286 | 4140 | 3.2 | 0.03 |

| lone follower, dc sweep | iterations | iterations a point |
|---|---|---|
| HSPICE compatible mode | 8559 | 9.5 |
| ngspice's own mode | 1866 | 2.1 |

The reference's count includes the reset-level transient of its second tile, which also doubles the matrix at every sweep point. In the same run the ramp's column sat 39 to 49 uV below the dc sweep's at tt for pd from 0.8 V to 10 mV under the reset level, so its slope differs from the dc gain by about 0.001%.

### Tolerance study

The study runs in two stages.

1. Each bench runs at every point of the specification's rows (transfer at trim 0.5, settle at trim 0 and 1, supply at trim 1, seven corners) once as the tight reference and once for each candidate setting, at schematic level and on the tile that signoff extracts from the built layout. Every run starts in one pool of 8 ngspice processes, so the reference and the candidates share one load. A setting holds when every figure at every point and both levels is within its tolerance.
2. The settings that hold are ranked by their Newton iterations over both levels, which repeat exactly from run to run, where CPU seconds scatter by 10 to 30% between runs on this machine. In that order each runs on eight sets of sizes drawn from seed 7 over the variables of the sizer's first study (follower W and L, photodiode width and height, ibias), at schematic level through the batch runner, against the reference on the same sets. The first that holds there too becomes the bench.

    build/venv/bin/python studies/bench_tolerances.py [--benches NAME...] [--levels schematic extracted] [--drawn 8] [--seed 7]

It exits with 1 when a bench as written does not hold, or is not the chosen setting. The tables come from the run at commit 17b0dab on the build machine. In each cell the schematic figure comes first and the extracted one second, and a change names the corner of the greatest change.

transfer: the reference took 113058 iterations and 369 CPU s at schematic level, 130190 and 377 CPU s after extraction.

| setting | iterations | CPU s of reference | sf_gain | swing | reset_level_col0 | holds |
|---|---|---|---|---|---|---|
| ramp 4 ms, 4 us steps | 28954 / 29840 | 0.081 / 0.101 | +0.006% (sf_cold) / -0.002% (sf_cold) | +0.012 mV (ff_hot) / -1.959 mV (ff_cold) | -0.242 mV (ff_hot) / -0.259 mV (ff_hot) | yes |
| ramp 4 ms, 2 us steps | 45471 / 46409 | 0.121 / 0.133 | +0.005% (ss_hot) / +0.005% (ff_hot) | +0.012 mV (ff_hot) / -1.958 mV (ff_cold) | -0.242 mV (ff_hot) / -0.259 mV (ff_hot) | yes |
| ramp 4 ms, 8 us steps | 18726 / 19563 | 0.063 / 0.084 | +0.277% (ff_cold) / +0.277% (ff_cold) | -1.865 mV (ff_cold) / -3.834 mV (ff_cold) | -0.242 mV (ff_hot) / -0.259 mV (ff_hot) | no |
| ramp 1 ms, 1 us steps | 29135 / 29968 | 0.082 / 0.104 | +0.018% (ff_cold) / +0.017% (ss_cold) | +0.050 mV (ff_hot) / -1.923 mV (ff_cold) | -0.242 mV (ff_hot) / -0.259 mV (ff_hot) | yes |
| ramp 0.25 ms, 0.25 us steps | 28975 / 29798 | 0.080 / 0.096 | +0.059% (ff_cold) / +0.049% (ss_cold) | +0.203 mV (ff_hot) / -1.780 mV (ff_cold) | -0.242 mV (ff_hot) / -0.259 mV (ff_hot) | yes |
| ramp 4 ms, 4 us steps, reltol 1e-4 | 23260 / 23635 | 0.076 / 0.078 | +0.006% (fs_hot) / +0.303% (ff_cold) | -1.957 mV (ff_cold) / -3.831 mV (ff_cold) | -0.707 mV (ff_cold) / -0.763 mV (sf_cold) | no |
| ramp 4 ms, 4 us steps, reltol 1e-3 | 19742 / 19808 | 0.058 / 0.075 | +0.266% (tt) / +1.151% (sf_cold) | -3.831 mV (tt) / -11.382 mV (sf_cold) | -1.447 mV (ff_cold) / -1.478 mV (ff_cold) | no |
| ramp 4 ms, 8 us steps, reltol 1e-4 | 15082 / 15406 | 0.054 / 0.068 | +0.243% (ff_hot) / +0.285% (ff_cold) | -1.961 mV (ff_cold) / -3.835 mV (ff_cold) | -0.707 mV (ff_cold) / -0.763 mV (sf_cold) | no |

settle: the reference took 226541 iterations and 218 CPU s at schematic level, 229431 and 251 CPU s after extraction.

| setting | iterations | CPU s of reference | settle_time | holds |
|---|---|---|---|---|
| reltol 1e-5, 10 ns, 6 us reads | 61613 / 63242 | 0.289 / 0.270 | -0.126% (ff_cold) / -0.112% (ss_cold) | yes |
| reltol 1e-3, 2 ns, 6 us reads | 208697 / 209106 | 0.854 / 0.864 | +0.071% (fs_hot) / +0.033% (ss_hot) | yes |
| reltol 1e-5, 2 ns, 3 us reads | 142520 / 145431 | 0.614 / 0.575 | +0.028% (ff_hot) / -0.030% (ss_hot) | yes |
| reltol 1e-3, 10 ns, 6 us reads | 48090 / 48102 | 0.263 / 0.216 | -0.302% (ff_cold) / -0.276% (ff_cold) | yes |
| reltol 1e-3, 10 ns, 3 us reads | 31144 / 31300 | 0.192 / 0.164 | -0.303% (ff_cold) / -0.280% (ff_cold) | yes |
| reltol 1e-4, 10 ns, 3 us reads | 35298 / 36601 | 0.204 / 0.185 | -0.200% (ss_cold) / -0.184% (ff_cold) | yes |
| reltol 1e-3, 5 ns, 3 us reads | 54699 / 54766 | 0.319 / 0.266 | +0.083% (fs_hot) / -0.075% (ff_cold) | yes |
| reltol 1e-3, 10 ns, 2 us reads | 25481 / 25699 | 0.178 / 0.152 | -0.975% (ff_hot) / -1.697% (ff_hot) | no |
| reltol 1e-3, 10 ns, 3 us reads, 2 ns print | 31088 / 31244 | 0.202 / 0.158 | -0.303% (ff_cold) / -0.280% (ff_cold) | yes |
| reltol 1e-3, 10 ns, 3 us reads, loose abstol and vntol | 30202 / 30322 | 0.227 / 0.158 | -0.284% (ff_cold) / -0.262% (ff_cold) | yes |

supply: the reference took 125762 iterations and 126 CPU s at schematic level, 129766 and 125 CPU s after extraction.

| setting | iterations | CPU s of reference | column_current | holds |
|---|---|---|---|---|
| reltol 1e-5, 10 ns | 55180 / 58974 | 0.399 / 0.446 | -0.003% (ff_cold) / -0.002% (sf_cold) | yes |
| reltol 1e-3, 2 ns | 94832 / 95947 | 0.716 / 0.820 | -0.034% (ff_cold) / -0.034% (ff_cold) | yes |
| reltol 1e-3, 10 ns | 29224 / 29611 | 0.262 / 0.269 | -0.031% (ff_cold) / -0.034% (ff_cold) | yes |
| reltol 1e-3, 20 ns | 21481 / 21664 | 0.189 / 0.210 | -0.031% (ff_cold) / -0.034% (ff_cold) | yes |
| reltol 1e-3, 50 ns | 17417 / 17396 | 0.172 / 0.187 | -0.031% (ff_cold) / -0.032% (ff_cold) | yes |
| reltol 1e-3, 100 ns | 15552 / 16090 | 0.185 / 0.164 | +0.028% (fs_hot) / -0.035% (ff_cold) | yes |
| reltol 1e-4, 50 ns | 25515 / 27233 | 0.262 / 0.261 | -0.018% (ff_cold) / -0.021% (ff_cold) | yes |
| reltol 1e-3, 50 ns, 5 ns print | 17361 / 17340 | 0.190 / 0.180 | -0.031% (ff_cold) / -0.032% (ff_cold) | yes |
| reltol 1e-3, 50 ns, loose abstol and vntol | 16824 / 16728 | 0.202 / 0.166 | +0.030% (fs_hot) / +0.019% (ff_hot) | yes |

On the drawn sizes the reference measured every point. The 0.25 ms ramp, first by iterations (21 fewer than the 4 ms ramp over both levels), moved the swing of one set by +2.059 mV at sf_cold, so the 4 ms ramp, second, became the bench. Its greatest changes over the drawn sets were -0.256% of sf_gain and -1.963 mV of swing. The first settle and supply settings held on the drawn sets, with -0.542% of settle_time and -0.082% of column_current at worst.

| bench | chosen setting |
|---|---|
| transfer | ramp in 4 ms with a 4 us maximum step, reltol 1e-5 |
| settle | reltol 1e-3, abstol 1e-12, vntol 1e-6, a 10 ns maximum step and 3 us reads |
| supply | reltol 1e-3 with a 100 ns maximum step |

The transfer's reltol stays at 1e-5, because at 1e-4 the reset level moves by 0.7 to 0.8 mV and the swing by one or two whole sweep steps. The 8 us ramp steps and the 2 us settle reads hold at schematic level and fail after extraction. The swing's tolerance admits one whole sweep step (1.9 to 1.96 mV of column voltage) and little more, so a setting stays within it only while its curve lies within a few tens of microvolts of the dc sweep. In the same run the three benches as written took 92 CPU s against the reference's 714 CPU s at schematic level (0.129), and 100 against 754 CPU s after extraction (0.133).

### Benchmark

`benchmarks/batch_runner.py --short-benches` runs the four binding bench runs (transfer at trim 0.5, settle at trim 0 and 1, supply at trim 1) at the seven corners for a fixed set of drawn sizes, first with the tight reference decks and then with the benches, in one run, each run batched through the batch runner. It prints the CPU seconds of ngspice a set of sizes in each run and their ratio, and each figure's greatest change from its reference. It exits with 1 when a figure leaves its tolerance, a run fails, or the ratio is over 0.25.

    build/venv/bin/python benchmarks/batch_runner.py --short-benches [--candidates 8] [--seed 8]

The run below, at commit 17b0dab on the build machine (8 cores), drew eight sets from seed 8, which the tolerance study never ran. No run failed.

| run | wall s | CPU s | CPU s a set of sizes |
|---|---|---|---|
| reference decks | 600 | 4279 | 534.9 |
| short benches | 84 | 587 | 73.4 |

The ratio is 0.137, under the goal of 0.25.

| figure | greatest change | where | tolerance |
|---|---|---|---|
| sf_gain | -0.250% | fs_hot, set 4 | 0.5% |
| swing | -1.962 mV | ff_cold, set 7 | 2 mV |
| reset level, each column | -0.394 mV | ff_hot, set 6 | 1 mV |
| settle_time | -0.377% | ff_hot, trim 0, set 4 | 1% |
| column_current | -0.064% | ff_cold, set 6 | 0.5% |

### Sign-off

The clean-clone CI run of commit 885278d (8 cores, empty HOME) ran `signoff run signoff/pixel_tile.toml` with the short-form benches and gave SIGNOFF OPEN, the verdict of the run before them, with the same items open (the offset rows and the halved-width fault). Its worst figures against those of `signoff run` at commit c691425 on the build machine, whose benches are the tight reference and whose worst figures equal the datasheet's extracted column:

| row | worst, reference benches | worst, short benches | change | tolerance |
|---|---|---|---|---|
| sf_gain | 0.935168 V/V at ff_hot | 0.935150 V/V at ff_hot | -0.002% | 0.5% |
| swing | 0.899561 V at ss_cold | 0.899572 V at ss_cold | +0.011 mV | 2 mV |
| settling | 794.08 ns at ff_hot, trim 0 | 792.52 ns at ff_hot, trim 0 | -0.196% | 1% |
| supply_current | 4.56755 uA at ff_cold | 4.56597 uA at ff_cold | -0.035% | 0.5% |

The greatest change at any single point of these rows was -1.96 mV of swing at ff_cold, one whole sweep step. The halved-width fault's twin settled in 924.4 ns at ss_hot, trim 0, against 925.9 ns before, so it is still not caught. The spec check took 18 s and the faults check 17 s of wall time in that run, against 88 s and 35 s at commit c691425 on the same machine.

## Offset bench

An offset sample is one operating-point deck, which sweeps the trim codes in dc and then runs the noise of the reads, and one transient of reset reads, each read after its own reset at its codes. The transient is judged on what the offset rows judge, each column's read less the mean of the four. A reltol of 1e-3, which serves the settle bench, moved that figure by up to 0.15 mV from the tight reference at ff_hot, more than the 0.05 mV that the offset bench may move it, because the error of each read lands on a floating pd.

`studies/offset_tolerance.py` reads the same codes of six samples (seeds 1 and 2 at tt, ss_cold and ff_hot on the extracted tile) under a tight reference (reltol 1e-5, vntol 1e-8, abstol 1e-14, a 2 ns maximum step) and under each candidate, and takes the largest difference of any read's column less the mean of four. In an earlier run of the study on a seven-bit trial of the DAC, which was not kept, reltol 1e-6 with a 1 ns step agreed with the reference within 0.005 mV at ff_hot and tt (seed 2), so the reference had converged there. That check was not run again on the committed DAC. The run below is of commit f873a4e on the build machine, four decks at once.

| settings | CPU s of the six transients | to the reference | worst difference (mV) | holds 0.05 mV |
|---|---|---|---|---|
| reference | 107.1 | 1.000 | | |
| reltol 3e-4, trtol 1, 100 ns (the bench) | 34.9 | 0.325 | 0.0205 | yes |
| reltol 1e-3, 10 ns | 28.2 | 0.263 | 0.1533 | no |
| reltol 2e-4, trtol 1, 50 ns | 31.7 | 0.295 | 0.0198 | yes |
| reltol 5e-4, trtol 1, 100 ns | 27.9 | 0.261 | 0.0780 | no |

The bench runs at reltol 3e-4 with the truncation error tolerance (trtol) at 1 instead of 7 and a 100 ns maximum step. It holds with more than twice the margin of the 5e-4 setting, which missed at ff_hot. Its CPU time and that of the 2e-4 setting lie within the 10 to 30% that CPU seconds scatter between runs on this machine. In a two-sample run before this one, with the fixed windows of that time, the 2e-4 setting cost 17.6 CPU s against 13.6 for the bench's.

The offset bench sweeps codes 0 to 2 and the even codes above in dc, 65 points of the 128, and fills in the odd codes from bit 0's own step at code 0, scaled by the slope of the four columns' mean (sweep_sizer/offset.py, odd_levels). A filled-in code lay within 0.021 mV of a swept one at ff_hot (seed 3) and 0.073 mV at ss_cold (seed 5) on the extracted tile of commit 8ed8c7c, against the 1.43 mV allowance of the windows, and the operating-point deck took 4.1 and 4.0 CPU s against 6.9 and 6.5 s for the sweep of every code, run one after the other. A dc sweep starts every point afresh in the HSPICE compatible mode. At the 6-bit DAC's 64 codes and without a starting point, about half the points at ss_cold needed dynamic gmin stepping, 4753 Newton iterations for the sweep of one sample of the extracted tile and 6008 for one of the doubled-LSB copy. A .nodeset of every col at vdd less 0.7 V and every pd at vdd brought both to 1223 and 1257 and left every level within 1.3 uV, and at tt and ff_hot the count stayed the same (1157 to 1335). These counts come from ngspice's usage report on decks of the clean-clone CI run of commit 4f73e35, rerun with and without the .nodeset. ngspice's own mode took about 13 instead of 62 Newton iterations a point in a probe of a 128-code sweep, but it parsed the kit's models more slowly, put the column 74 uV apart without mismatch and drew other mismatch samples from the same seed (columns 10 to 20 mV apart), and sign-off runs in the compatible mode, so the bench keeps that mode.

The tolerance study above ran on the 6-bit DAC and was not run again with the half-unit bit. The half-unit bit, the widened windows and the noise runs make a sample dearer. Side by side in one run, four samples each at ss_cold and ff_hot (seeds 1 to 4) of commit 9957853 (the 6-bit DAC on single noiseless reads) and of commit 4542eb5, four workers each on the 8 cores, took 13.9 and 20.7 CPU s a sample on average, with 7.75 and 10.75 reads a transient.

## Estimate of settling over mismatch

The sizer holds the settling row over mismatch through an estimate (doc/tile.md, "The sizer's estimate"): one run of the column-current bench at ss_hot and at ff_hot, each solving 40 mismatch samples of the bias mirror in one ngspice process, and one settle run at each corner and code at the scaled bias. `benchmarks/batch_runner.py --estimate` draws candidates from a fixed seed over the sizing file's variables, runs the sizer's 28 bench runs at the seven corners for all of them, then the estimate for all of them, in one run, and prints the CPU seconds of ngspice a candidate of each part. It exits with 1 when a run fails or the estimate adds more than a quarter.

    build/venv/bin/python benchmarks/batch_runner.py --estimate [--candidates 8] [--seed 7]

| run | CPU s a candidate |
|---|---|
| the seven corners without the estimate | 96.3 |
| the estimate alone | 20.1 |
| the seven corners with the estimate | 116.3 |

That is 20.9% more, in a run of 8 candidates on the working tree of this change on the build machine (8 cores, with other runs sharing it). The column-current bench runs each candidate in a process of its own. In the batch runner's shared decks the design variables are expressions, which ngspice evaluates again at each of the bench's 40 resets, and a first run of the same benchmark with the column current batched like the other benches gave 38.8 CPU s a candidate for the estimate, 38.5% more. One candidate's column current costs 2 to 5 CPU s a corner on its own, rising with the sink's fingers. The estimate of a candidate near the sized point (sink 15.2/0.5 um) cost 18.7 CPU s in `studies/settling_estimate.py`.

## Search corners

Each row of the search runs at its own search corners, and a candidate that would become the best point runs at all seven before it is taken (Sizes of the pixel tile, "Search corners and the coordinate search"). `benchmarks/corner_sets.py` runs the same study twice side by side, once with the search corners and once with `--all-corners`, each on half of the cores that it is given, and prints the ngspice CPU seconds that each study's trials record (each batch's CPU seconds of its ngspice processes, the twin's and the runs at every corner included, shared evenly over the batch's trials) and the CPU seconds of each whole `size` process from its exit.

    build/venv/bin/python benchmarks/corner_sets.py [--seed 1] [--sampler tpe]

It stores both studies in build/sizing under their own names, so a later `size` of the same seed reads the finished study instead of running it again. Its run on the working tree of commit 5b0e0b9 on the build machine (8 cores, 4 for each study, with a CI run and a second study sharing the machine for most of it), for TPE, seed 1, 72 sampler trials and 60 search points each:

| part of the study | trials | ngspice CPU s a trial, search corners | ngspice CPU s a trial, every corner | times less |
|---|---|---|---|---|
| first batch (every corner in both) | 12 | 138.2 | 138.1 | 1.00 |
| sampler's batches 1 to 5 | 60 | 58.0 | 113.1 | 1.95 |
| coordinate search | 60 | 70.7 | 120.8 | 1.71 |
| whole study | 132 | 71.1 | 118.9 | 1.67 |
| whole `size` process, CPU s | | 9542 | 15872 | 1.66 |

The plan expected about 2.1 times less by the plain rule. The sampler's later batches come to 1.95 times, because each candidate also runs one corner outside each row's set and every candidate that is feasible at its search corners runs the twin at ss_hot, as before. The first batch runs every corner in both studies, and in the search 13 of the 60 points were run at every corner before they were taken (2 in the sampler's later batches), so the whole study comes to 1.67 times. Both studies asked the same point at every one of their 132 places and ended at the same point with the same figures (Sizes of the pixel tile, "Study with the coordinate search").

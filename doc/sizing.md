# Sizes of the pixel tile

The sizes in sizes/pixel_tile.toml are the sized point of the recorded sizer study pixel_tile_sink-tpe-seed1, which searched the follower, the photodiode and the column sink of the isolated-body pixel for the least column current with the settling row over mismatch held through its estimate (see "Study of the sink and the settling row over mismatch" below). It started from the point of the first recorded study, pixel_tile-tpe-seed1, which searched the follower, the photodiode and the bias. The follower sits in an isolated p-well inside a deep n-well with its body tied to col, and the photodiode is grown into the substrate p-well that the narrow follower frees. The other sizes, and the structure that the study kept, come from the hand analysis and the schematic sweep that this page also records. The sweep's point (follower 0.84/0.5 um, photodiode 4.82 x 6.3 um, 0.8 uA) was the committed point before the study, and the first point, with the follower's body on vss, is kept at the end of the page for comparison.

| group | key | value |
|---|---|---|
| photodiode | photodiode_width x photodiode_height | 3.57 x 7.1 um |
| reset PMOS | reset_w / reset_l | 0.42 / 0.5 um |
| row select PMOS | select_w / select_l | 0.84 / 0.15 um |
| follower | follower_w / follower_l | 0.94 / 0.49 um, one finger across the p-well hole |
| reference quarter | reference_w / reference_l | 3.0 / 0.5 um (two fingers) |
| bias line capacitor | decap_w / decap_l | 4.0 / 2.0 um |
| bias sink | bias_w / bias_l | 15.2 / 0.5 um (eight fingers) |
| precharge | precharge_w / precharge_l | 1.0 / 0.15 um |
| trim DAC | trim_bits | 7, bit 0 a half unit |
| trim unit | trim_unit_w / trim_unit_l | 0.42 / 2.6 um, one transistor a unit (trim_unit_instances = 1) |
| trim half unit | trim_unit_w / trim_lsb_l | 0.42 / 5.65 um, bit 0 |
| trim switch | trim_switch_w / trim_switch_l | 0.42 / 0.15 um |
| bias input | ibias | 0.58 uA |
| calibration | target, step_mv, window, reads | a fixed step of 24.9 mV below the code-0 mean, windows of at least 2 codes either side, 64 reads averaged a code |

The trim unit was 3.6 um long at the sized point of the first recorded study. The calibration work shortened it to 2.6 um so that the DAC's span leaves 3.5 sigma of the column offset on both sides of the target at every offset corner (doc/tile.md, "Calibration"). That raised the supply row's worst figure after extraction from 3.919 to 4.251 uA at ff_cold (the clean-clone CI run of commit 4f73e35), and the DAC's unit, bits and the follower's length are to be sized together with the bias in the whole-tile sizing.

## Sizer

`make size` (or `build/venv/bin/python -m sweep_sizer size`) runs the study that sizing/pixel_tile.toml names, then a coordinate search from its best point, and writes the best feasible point to sizes/pixel_tile.toml, with a header that names the generator, the study, its sampler and its seed, and whether the sampler or the search found the point. Each candidate is rendered from the committed sizes file with the design variables replaced, and runs the transfer, settle and supply benches of the specification at schematic level with junction areas, through the batch runner, and the estimate of the settling row over mismatch, each row at its own search corners ("Search corners and the coordinate search" below). A candidate that would become the best point runs at all seven corners, and the estimate at ss_hot and ff_hot, before it is taken.

| variable | least | greatest | grid | why the bounds |
|---|---|---|---|---|
| follower_w | 0.84 um | 0.96 um | 0.01 um | twice the kit's least width, so that the halved twin is a legal device on the 5 nm grid, up to what the p-well hole holds |
| follower_l | 0.4 um | 1.0 um | 0.01 um | the bounds over which the short-form benches were held to their reference (doc/performance.md, "Short-form benches") |
| photodiode_width | 3.0 um | 4.82 um | 0.01 um | as for follower_l, up to the space between the n-wells |
| photodiode_height | 4.0 um | 8.9 um | 0.05 um | as for follower_l, up to the row lines |
| bias_w | 12 um | 48 um | 0.4 um | the column sink, from the first study's width to four times it, every size of which the column generator draws clean (tests/test_layout.py at both ends) |
| bias_l | 0.5 um | 2.0 um | 0.05 um | as for bias_w |

The first recorded study also searched ibias from 0.5 to 1.2 uA. ibias is the reference's current, and the trim DAC's units mirror the reference, so ibias and the reference's size set the DAC's current and the calibration's span (doc/tile.md, "The reference and the trim DAC"). The sizer now holds both at their committed values, and the sink's width and length set the column current. The whole-tile sizing takes them up with the DAC and the offset rows.

The objective is the worst supply_current over the corners, which is the column current. Each binding row must keep a guard band to its limit at its worst corner, given as a fraction of the specification's limit.

| row | band | figure at schematic level must be |
|---|---|---|
| sf_gain | 10% | at least 0.825 V/V |
| swing | 10% | at least 0.77 V |
| settling at trim 0 | 10% | at most 900 ns |
| settling at trim 1 | 20% | at most 800 ns |
| supply_current | 10% | at most 4.5 uA |
| settling_mismatch at trim 0, estimated | 5% | at most 950 ns |
| settling_mismatch at trim 1, estimated | 15% | at most 850 ns |

The settling row over mismatch takes a statistic over 40 samples, which the search holds through its estimate, the settling at the current that three sigma of the column current leaves to the least column (doc/tile.md, "The sizer's estimate"). Its bands cover the estimate's error against the 40-sample bench together with what extraction adds. The offset rows are not searched.

The bands cover what extraction adds. Settling at the greatest code grew by 18 to 22% after extraction at the sweep's point, against 5 to 6% at the least code, so the greatest code is held to 800 ns, which leaves it 25% to grow. The margins that the command prints are fractions of the limit to the banded figure, so a candidate is feasible when every margin is zero or more.

For every feasible candidate the command also runs the halved-follower twin (follower_w halved) on both settling rows at ss_hot, the twin's worst corner at the sweep's point, the row over mismatch through the same estimate, and for the best point it runs the twin at all seven corners (the row over mismatch at its own two). The twin is reported and never steers the search.

### Samplers and stored studies

Three samplers share one batch interface, which takes a list of points and returns each one's objective and margins.

| sampler | how it searches |
|---|---|
| `tpe` (default) | Optuna's multivariate TPE with the margins as constraints and a constant liar, so that a batch of 12 candidates is asked before any of them is told. The first batch is random. |
| `random` | Optuna's random sampler, the baseline |
| `de` | SciPy's differential evolution with `vectorized=True`, one generation of 12 a batch, on the variables' grid indices, from a Latin hypercube of the seed, with no polishing and no early stop. A feasible candidate ranks by its objective, an infeasible one after every feasible one by the sum of its margins' shortfalls, and a failed one last. |

Each sampler is seeded anew for every place in the study (the batch and the position in it) from the study's seed, so a study asks the same points whether it runs through or is resumed. A study is kept in build/sizing/STUDY.db by default, and `--storage` takes another SQLite file or any storage URL that Optuna accepts. Run the same command again after an interruption and the study goes on from its last told batch. Trials that a killed process left running are marked failed, with a reason that says so, and their points are asked again, so no trial is lost or repeated. Differential evolution runs again from its seed and takes the generations that the store already holds from it. A study whose stored sampler, seed, batch, variables, corners or search settings differ from the command's is refused. A candidate whose run or measure fails is stored as failed with the reason, and the best point is the feasible candidate of least column current. When no candidate is feasible, or the study fails, the sizes file is left as it was.

### Search corners and the coordinate search

Each guarded row (each guard, so settling at code 0 and at code 63 apart) runs at its own search corners (sweep_sizer/search.py). The first batch runs every candidate at all seven. After that a row's set is the corners where any trial of an earlier batch was worst for it, and each candidate also runs one corner outside each set, drawn from its batch, its position and the row's place in the sizing file, so that the sets learn from ordinary candidates and a resumed study runs the same corner (DR-40). The objective takes the corners of the supply row's set. The gain moves about 0.4% across corners against its 10% band, so it is searched at ss_cold, where the transfer bench runs for the swing, and met at every corner by the run of each new best point (`search_corners` in the sizing file; DR-39). The set of each batch is stored in the study (`corner_sets_NNN`), and because it is computed from the trials of the earlier batches only, a resumed study uses the sets of an unbroken one.

A candidate that is feasible at its search corners and whose objective there is below the best point of the earlier batches is run at every corner before it is taken: the runs it has not made yet are made, and its score is taken again from all seven. A corner that this run finds worst joins the row's set from the next batch on. The decision depends on the candidate and the earlier batches only, so a batch resumed part way makes the same runs. Each trial records the corners it ran at (`corners`) and whether that was every corner (`confirmed`). The best point, the convergence curves and the feasible count that the progress bar gives take only trials confirmed at every corner; the report counts the trials feasible at their search corners only apart and marks them with `*`. The twin is still run at ss_hot for every candidate feasible at its search corners. TPE's constraints and differential evolution's energies read the margins at the search corners. Because a corner outside the set only adds runs, a candidate's objective at every corner is at least its objective at its search corners, so a candidate that is not below the best there can't be below it at seven.

After the sampler a coordinate search starts from its best point and runs as trials of the same study, in batches that follow the sampler's, through the same batch runner and the same corner sets. A round of bias moves lowers the column sink's width (`bias = "bias_w"`) by 1 to 4 grid steps (`depth`). A round of moves takes every variable one move up and one down, in the sizing file's order, starting at 4 grid steps (`start`). Of a round's points that are feasible at every corner and lower the objective, the least is kept (the earlier position on a tie); after a kept move a round of bias moves follows, and a round of bias moves whose deepest point was kept is followed by another. A round of moves that keeps nothing halves the step, and at one grid step the search ends. A point past a variable's bounds, or one that the study has evaluated before, is not asked. The search is replayed from the stored trials each round, so a study killed between two rounds or inside one resumes to the same end. Each search trial records its round and its move (`phase`, `round`, `move`), and `size` prints each round's moves and what it kept. The sizing file's `[study] trials` counts the sampler's trials and `[search] points` the search's, both by count; the search ends when no move of one grid step improves or when its points are spent, and says which. A stored study whose search settings (bias, start, depth, sets and the fixed corners) differ from the command's is refused, and so is one whose search began before the sampler's trials that the command asks for.

### Recorded study

The study was run by `build/venv/bin/python -m sweep_sizer size --no-write` on a clean clone of commit 7955115 (TPE, seed 1, 96 trials in 8 batches of 12), which took 1042 s on the build machine (8 cores). 57 of the 96 candidates were feasible and none failed. `make size` on a clean clone runs the same study and writes the same sizes file.

| variable | sized point | sweep's point |
|---|---|---|
| follower_w / follower_l | 0.92 / 0.42 um | 0.84 / 0.5 um |
| photodiode | 4.3 x 7.45 um | 4.82 x 6.3 um |
| ibias | 0.58 uA | 0.8 uA |

The best point was trial 90, with these worst figures over the seven corners at schematic level.

| row | worst | at | banded limit | margin, fraction of the limit |
|---|---|---|---|---|
| sf_gain | 0.9327 V/V | ff_hot | at least 0.825 V/V | +14.4% |
| swing | 0.9212 V | ss_cold | at least 0.77 V | +21.6% |
| settling at trim 0 | 897.7 ns | ff_hot | at most 900 ns | +0.2% |
| settling at trim 1 | 747.4 ns | ss_hot | at most 800 ns | +5.3% |
| supply_current | 3.848 uA | ff_cold | at most 4.5 uA | +13.0% |

The band on settling at the least code binds, as a least-current objective should, and the column current falls by 14% from the sweep's point (4.497 uA at ff_cold at schematic level). The halved twin settles in 997.0 ns at ss_hot, trim 0, which is also its worst of the seven corners. Of the 57 feasible candidates, one twin took longer than 1000 ns at schematic level.

The study moved the follower's length below the 0.5 um that the sweep kept. Its gate area (0.386 um2) is 8% smaller than the sweep's point's, so its threshold mismatch is about 4% larger by area scaling. The offset rows, which that mismatch feeds, are not searched yet.

A second run with seed 2 (`size --seed 2 --no-write` on the same clone, 1105 s) also ended feasible, with 29 of 96 candidates feasible. Its best point (follower 0.89/0.69 um, photodiode 4.58 x 7.75 um, 0.72 uA) draws 4.252 uA at ff_cold and settles in 874.0 ns at ff_hot, and its twin settles in 1008.9 ns at ss_hot. It is 10% above seed 1's best, so 96 trials do not bring the search to one answer, and seed 1's point is the best found rather than a proven least.

### Extracted confirmation

The sized point was written to sizes/pixel_tile.toml by the size command (trial 90 of the stored study) and the halved-follower patch was remade for its 0.92 um follower. `make tile` and `signoff run signoff/pixel_tile.toml` at commit da446b5 then measured the extracted tile at the seven corners. DRC, LVS and extraction passed, and the verdict was SIGNOFF OPEN, with only the offset rows open.

| row | sized point, schematic | sized point, extracted | sweep's point, extracted (06f051d) |
|---|---|---|---|
| sf_gain | 0.9327 V/V at ff_hot | 0.9327 V/V at ff_hot | 0.9352 V/V at ff_hot |
| swing | 0.9212 V at ss_cold | 0.9311 V at ss_cold | 0.8996 V at ss_cold |
| settling at trim 0 | 897.7 ns at ff_hot | 946.2 ns at ff_hot | 794.1 ns at ff_hot |
| settling at trim 1 | 747.4 ns at ss_hot | 911.7 ns at ff_hot | 767.8 ns at ff_hot |
| supply_current | 3.848 uA at ff_cold | 3.919 uA at ff_cold | 4.568 uA at ff_cold |
| halved twin, settling | 997.0 ns at ss_hot | 1046.1 ns at ss_hot | 925.9 ns at ss_hot |

The extracted tile meets every row that the sweep's point met, so its sizes replaced the committed ones. Extraction added 5.4% to settling at the least code (ff_hot) and 20.4% at the greatest (747.4 to 899.6 ns at ss_hot), within the room that the bands leave, so the bands stand. The faults check now catches the halved-width fault, by 46.1 ns at ss_hot, trim 0, on 3 of its 14 settling points. The per-corner figures are in doc/datasheet.md.

### Study of the sink and the settling row over mismatch

The settling row over mismatch missed at the first study's point (1049.4 ns at ff_hot, trim 0, after extraction), so the sizer was run again with the sink's width and length as variables in place of ibias, and with the row's estimate and bands. The study was run by `build/venv/bin/python -m sweep_sizer size --storage /tmp/study/pixel_tile_sink-tpe-seed1.db --output /tmp/study/sizes.toml` on the working tree of this change before its commit (TPE, seed 1, 144 trials in 12 batches of 12), which took 2210 s on the build machine (8 cores) while other runs shared it. 26 of the 144 candidates were feasible and none failed. Every feasible candidate kept the sink near the first study's (14.4 to 17.6 um wide, 0.5 to 0.6 um long), because a larger sink slows the bias line's recovery more than its smaller mismatch helps (doc/tile.md, "Bias line kick at the largest sink"). The best point, trial 32, was found in the third batch, and the other 112 trials did not improve on it. In that run the column-current bench shared the batch runner's decks. It has since run one candidate a process, which is cheaper (doc/performance.md, "Estimate of settling over mismatch") and gave the same estimate at the sized point (927.2 ns at ff_hot, trim 0, in `studies/settling_estimate.py`). `make size` was not run again on a clean clone, so that the committed code reproduces the whole study is not shown.

| variable | this study's point | first study's point |
|---|---|---|
| follower_w / follower_l | 0.94 / 0.49 um | 0.92 / 0.42 um |
| photodiode | 3.57 x 7.1 um | 4.3 x 7.45 um |
| bias sink | 15.2 / 0.5 um | 12 / 0.5 um |
| ibias | 0.58 uA (held) | 0.58 uA |

| row | worst at schematic level | at | banded limit | margin, fraction of the limit |
|---|---|---|---|---|
| sf_gain | 0.9344 V/V | ff_hot | at least 0.825 V/V | +14.6% |
| swing | 0.9052 V | ss_cold | at least 0.77 V | +19.3% |
| settling at trim 0 | 816.1 ns | ff_hot | at most 900 ns | +8.4% |
| settling at trim 1 | 668.3 ns | ss_hot | at most 800 ns | +13.2% |
| supply_current | 4.343 uA | ff_cold | at most 4.5 uA | +3.1% |
| settling_mismatch at trim 0, estimated | 927.2 ns | ff_hot | at most 950 ns | +2.3% |
| settling_mismatch at trim 1, estimated | 746.3 ns | ff_hot | at most 850 ns | +10.4% |

The estimate's band binds with the supply's close behind. Holding the row over mismatch costs 13% of column current against the first study's point (4.343 against 3.848 uA at schematic level), which the sink's larger width buys. The halved twin settles in 919.7 ns at ss_hot, trim 0, and its estimate over mismatch is 1028.8 ns, both at ss_hot, which is also the twin's worst of the seven corners.

The point was written to sizes/pixel_tile.toml by the size command. The DAC's current is held, but its span in millivolts moved with the follower and the column current, so the calibration step was set again from the range, as the calibration notes require: `studies/calibration_target.py` on the extracted tile gave a span without mismatch of 47.66 mV at ss_cold (53.51 at tt and 60.03 at ff_hot), and the step became 23.8 mV, half of it. That leaves 3.62 to 4.06 sigma of the column offset on either side at ss_cold over seeds 1 to 80, and no column out of range at any offset corner. The halved-follower and doubled-LSB patches were made again for the new file.

`make tile` and `signoff run signoff/pixel_tile.toml` on the working tree of this change then measured the extracted tile. DRC, LVS and extraction passed, and every binding row was met:

| row | this study's point, schematic | this study's point, extracted | first study's point, extracted (40a535f) |
|---|---|---|---|
| sf_gain | 0.9344 V/V at ff_hot | 0.9344 V/V at ff_hot | 0.9344 V/V at ff_hot |
| swing | 0.9052 V at ss_cold | 0.9151 V at ss_cold | 0.9229 V at ss_cold |
| settling | 816.1 ns at ff_hot | 872.1 ns at ff_hot | 937.3 ns at ff_hot |
| settling_mismatch | 927.2 ns at ff_hot, estimated | 964.8 ns at ff_hot, trim 0 | 1049.4 ns at ff_hot, trim 0 |
| offset_col0 to offset_col3, worst | | 0.916 mV at ff_hot | 1.045 mV at ff_hot |
| supply_current | 4.343 uA at ff_cold | 4.414 uA at ff_cold | 4.251 uA at ff_cold |
| halved twin, settling | 919.7 ns at ss_hot | 976.9 ns at ss_hot | 1037.0 ns at ss_hot |
| halved twin, settling_mismatch | 1028.8 ns at ss_hot, estimated | 1071.0 ns at ss_hot | |

The extracted tile meets every row that the first study's point met, and the settling row over mismatch and the offset rows at ff_hot as well, so its sizes replaced the committed ones. At ff_hot the offset rows now pass, with the smaller step and the follower's larger gate (0.46 against 0.39 um2 at the first study's point). Extraction added 6.9% to settling at trim 0 and 4.1% to the estimate's figure over mismatch, within the bands. The halved-follower fault is caught on the row over mismatch (1071.0 ns) and no longer on the settling row (976.9 ns), as the review foresaw for a design that holds the row over mismatch (DR-35), and signoff/pending lists the settling entry with its figure.

### Study with the coordinate search

The committed sizes come from the recorded study pixel_tile_search-tpe-seed1: TPE, seed 1, 72 sampler trials in 6 batches of 12, then the coordinate search with its budget of 60 points, each row at its own search corners. It was run by `benchmarks/corner_sets.py` on the working tree of commit 5b0e0b9 before its commit, beside the same study at every corner (below), each on 4 of the build machine's 8 cores while a CI run and a second study shared the machine, and its sizes were written by `build/venv/bin/python -m sweep_sizer size`, which read the finished study. The study took 2605 s of wall time on its 4 cores in that run and 9542 CPU s. `make size` was not run again on a clean clone.

The sampler's best point was trial 32, the same point as the previous study's best at its own trial 32 (4.343 uA, follower 0.94/0.49 um, photodiode 3.57 x 7.1 um, sink 15.2/0.5 um). With the same seed TPE asks the same points as long as its constraints read the same violations, which they do when each row's set holds its worst corner; the previous study's store was not kept, so the two were not compared trial by trial. The search's rounds, as `size` printed them:

| round | moves | points | kept | column current (uA) |
|---|---|---|---|---|
| 0 | the sink's width down 1 to 4 grid steps | 4 | bias_w -1 (15.2 to 14.8 um) | 4.324 |
| 1 | every variable 4 grid steps up and down | 10 | follower_w -4 (0.94 to 0.90 um) | 4.321 |
| 2 | the sink's width down | 4 | none | |
| 3 | every variable 4 grid steps | 9 | follower_w -4 (0.90 to 0.86 um) | 4.317 |
| 4 | the sink's width down | 4 | none | |
| 5 | every variable 4 grid steps | 8 | photodiode_height +4 (7.1 to 7.3 um) | 4.317 |
| 6 | the sink's width down | 4 | none | |
| 7 | every variable 4 grid steps | 7 | photodiode_height +4 (7.5 um) | 4.316 |
| 8 | the sink's width down | 4 | none | |
| 9 | every variable 4 grid steps | 6 | photodiode_height +4 (7.7 um) | 4.315 |

The search ended when its 60 points were spent, still at moves of 4 grid steps, so it did not reach the end by its own rule. It lowered the current by 0.64% from the sampler's point: one grid step of the sink, then a smaller follower and a taller photodiode, which lower the current by less than 0.1% each. The sink's width could not go down again after any of these moves, because settling over mismatch at code 0 binds (938.8 ns against its 950 ns band).

Of the 132 trials, 15 were feasible and run at every corner, 22 more were feasible at their search corners only, and none failed. The sets after the first batch were ss_cold for the gain (fixed) and the swing, ss_hot, ff_hot and fs_hot for settling at code 0, ss_hot and ff_hot for settling at code 63 and for both estimates, and ff_cold for the supply current, and no later candidate, explored corner or run at every corner found a worst corner outside them.

| row | sized point at schematic level, worst of seven | at |
|---|---|---|
| sf_gain | 0.9355 V/V | ff_hot |
| swing | 0.8992 V | ss_cold |
| settling at trim 0 | 826.3 ns | ff_hot |
| settling at trim 1 | 673.0 ns | ss_hot |
| supply_current | 4.315 uA | ff_cold |
| settling_mismatch at trim 0, estimated | 938.8 ns | ff_hot |
| settling_mismatch at trim 1, estimated | 749.8 ns | ss_hot |

The halved twin settles in 956.1 ns at ss_hot at code 0 on the settling row and 1069.5 ns through the estimate over mismatch, against 919.7 and 1028.8 ns at the previous point, because the follower is smaller.

#### The same study at every corner

pixel_tile_search-tpe-seed1-all is the same study with `--all-corners`, run beside it by the same benchmark. `studies/corner_sets_compare.py` read both stored studies: at every one of the 132 places both asked the same point, both ended at trial 131 at the same point, and each row's worst figure and corner at that point are the same (the table above). The study at every corner found 37 feasible trials, and these are the 15 that the study with the sets ran at every corner and the 22 that it found feasible at their search corners only, so no trial was feasible at its search corners and not at seven. The CPU seconds of both are in Batch runner performance, "Search corners": 71.1 ngspice CPU s a trial against 118.9, 1.67 times less over the whole study and 1.95 times in the sampler's batches after the first.

#### Extracted confirmation and the bands

`signoff run signoff/pixel_tile.toml` in the CI run of a clean clone of commit 5b0e0b9, which holds these sizes, met every binding row after extraction: sf_gain 0.9355 V/V at ff_hot, swing 0.9110 V at ss_cold, settling 882.4 ns at ff_hot and code 0, settling_mismatch 948.0 ns at ff_hot and code 0, offsets within 0.928 mV (column 3 at ff_hot) and the supply current 4.390 uA at ff_cold, against 4.414 uA at the previous point, so the committed sizes were replaced by the study's.

Each band was checked against the extracted worst of the seven corners over the schematic worst at the row's search corners (DR-41). A band b on a greatest limit leaves a figure 1 / (1 - b) - 1 of room to grow.

| guard | schematic, worst over the search set | extracted, worst of seven | growth | band | room |
|---|---|---|---|---|---|
| settling at trim 0 | 826.3 ns at ff_hot | 882.4 ns at ff_hot | +6.8% | 10% | 11.1% |
| settling at trim 1 | 673.0 ns at ss_hot | 836.9 ns at ff_hot | +24.4% | 20% | 25.0% |
| settling_mismatch at trim 0 | 938.8 ns at ff_hot (estimate) | 948.0 ns at ff_hot | +1.0% | 5% | 5.3% |
| settling_mismatch at trim 1 | 749.8 ns at ss_hot (estimate) | 839.9 ns at ff_hot | +12.0% | 15% | 17.6% |
| supply_current | 4.315 uA at ff_cold | 4.390 uA at ff_cold | +1.7% | 10% | 11.1% |
| swing | 0.8992 V at ss_cold | 0.9110 V at ss_cold | -1.3% (grew) | 10% | |
| sf_gain | 0.9355 V/V at ff_hot (at every corner; searched at ss_cold) | 0.9355 V/V at ff_hot | 0.0% | 10% | |

Every band holds what extraction added, so none is changed. Settling at code 63 has the least room: extraction moved its worst corner from ss_hot to ff_hot and added 24.4% against the 25.0% that the 20% band leaves, and at the previous point it added 24.9% (668.3 ns at ss_hot to 834.5 ns at ff_hot, the datasheet's settling table at 03b1f64). A band of 22% would leave 28.2%; it was not changed in this study, and the next sizing should take it.

### Three seeds and random search

Seeds 1, 2 and 3 were run with the sizing file's budget (72 sampler trials in batches of 12 and 60 search points), each by `build/venv/bin/python -m sweep_sizer size --sampler SAMPLER --seed N --no-write` on the working tree of commit 5b0e0b9 (seed 1 of TPE by the benchmark above), each study on 4 of the build machine's 8 cores beside another study and, for part of the time, a CI run. The random studies use the same budget, 72 sampler trials and the same coordinate search after them. `make seeds` (studies/search_seeds.py) read the six stored studies, printed the table and drew the plot.

| sampler | seed | sampler's best (uA) | after the search (uA) | best trial | follower_w | follower_l | photodiode | bias_w | bias_l |
|---|---|---|---|---|---|---|---|---|---|
| TPE | 1 | 4.343 | 4.315 | 131 | 0.86 | 0.49 | 3.57 x 7.7 | 14.8 | 0.5 |
| TPE | 2 | 4.313 | 4.253 | 122 | 0.89 | 0.40 | 3.69 x 8.9 | 13.2 | 0.5 |
| TPE | 3 | 4.299 | 4.261 | 130 | 0.85 | 0.43 | 4.46 x 8.85 | 13.6 | 0.5 |
| random | 1 | 4.400 | 4.389 | 129 | 0.85 | 0.59 | 4.02 x 7.75 | 15.2 | 0.55 |
| random | 2 | 4.459 | 4.430 | 131 | 0.87 | 0.51 | 3.62 x 6.95 | 14.8 | 0.6 |
| random | 3 | 4.409 | 4.402 | 130 | 0.84 | 0.58 | 3.55 x 7.3 | 16.4 | 0.5 |

Sizes in um, the column current at schematic level at its worst corner (ff_cold in every study). Every study asked all 132 of its points, and its search ended when its 60 points were spent.

![Least column current run at every corner against evaluations, the sampler's 72 and then the search's](search_seeds.png)

The three TPE studies end at 4.253, 4.261 and 4.315 uA, a spread of 1.46% of the least, inside the 2% aim. Their samplers alone left 4.299, 4.313 and 4.343 uA, a spread of 1.01%, so the search lowered every seed (by 0.64 to 1.38%) but widened the spread. The random studies end at 4.389, 4.402 and 4.430 uA (spread 0.94%), 3.1% above TPE on the mean of the three seeds (4.407 against 4.276 uA), and their search lowered them by 0.17 to 0.65%. Their end points keep longer followers (0.51 to 0.59 um) than TPE's (0.40 to 0.49 um).

What separates the end points is the follower's length and the photodiode. Seeds 2 and 3 end with a short follower (0.40 and 0.43 um) and a tall photodiode (8.9 and 8.85 um), and their sink is 13.2 and 13.6 um wide; seed 1 ends with a 0.49 um follower, a 7.7 um photodiode and a 14.8 um sink. In every study of both samplers the row that binds at the end is settling over mismatch at code 0 (0.0 to 1.7% of margin). The search keeps a move only when that move alone lowers the current, and a shorter follower costs a little current until the sink is narrowed after it, which is a move of its own: seed 1's search tried the follower at 0.45 um (4.324 uA) and did not keep it, because the sink was not narrowed in the same point. In every study the first round, the sink's width down, gave most of the gain, and the later kept moves, of a smaller follower or a larger photodiode, lowered the current by less than 0.1% each; each round of the sink's width down after them found nothing, and every search spent its 60 points while still at moves of 4 grid steps. A further step is a move that changes one variable and searches the sink down in the same point, so that a shorter follower is judged at the sink it allows, and a larger budget of points so that the search reaches moves of one grid step.

### Convergence

One run of each sampler at the same budget (96 evaluations in batches of 12, seed 1), each by `size --sampler NAME --seed 1 --no-write` on the clean clone of commit 7955115, gave the curves below. The plot and the counts were drawn and printed by `make convergence` (studies/sizer_convergence.py) from the three stored studies.

![Least feasible column current against evaluations](sizing_convergence.png)

| sampler | evaluations to the first feasible point | feasible candidates | best column current | run time |
|---|---|---|---|---|
| TPE | 9 | 57 | 3.848 uA | 1042 s |
| differential evolution | 3 | 36 | 3.993 uA | 1158 s |
| random search | 9 | 6 | 4.040 uA | 1139 s |

TPE's first batch is random, and with the same seed for each place it is the random study's first batch, so both found their first feasible point at the same evaluation. Past its first batch, TPE held the least current of the three at every count of evaluations except 31 and 32, and it ended 3.6% below differential evolution and 4.7% below random search. Differential evolution's Latin hypercube start found a feasible point at once but needed several generations to improve on it. Each curve is one seed, so the counts show how these runs went, not how the samplers compare in general.

## Isolated-body sweep

This sweep chose the point that the tile carried before the sizer's study, and its figures are for that point.

With the body on col the follower's gain no longer falls with the output voltage, so a narrow follower keeps a wide swing, and its small gate couples little of each column step onto the floating pd (DR-11). The remaining choices are the follower's length, the photodiode and the bias. The follower's width is held near its least value of 0.84 um, which leaves a legal halved twin (DR-1) and is close to the 0.96 um that the hole holds anyway.

The sweep renders each point from the committed sizes file with the pixel keys and ibias replaced, and runs the specification's own benches on the schematic at the corners where each row was worst in earlier runs. The settle bench runs at ff_hot and ss_hot at trim 0, and the halved twin (follower_w halved in the sizes) runs the same two corners. The transfer bench runs at ss_cold at mid code, the supply bench at ff_hot and sf_cold at trim 1, and benches/pd_node.sp at tt. Every netlist carries the drawn junction areas and the column's fingers as separate instances.

The table below was printed by `python3 studies/isolated_body_sweep.py` at commit 722b2a3 (184 bench runs, six at once). The settling column is the worse of ff_hot and ss_hot, which was ff_hot at every point, and the twin is taken at that corner. The supply column is the worse of ff_hot and sf_cold.

| follower W/L (um) | photodiode (um) | ibias (uA) | swing ss_cold (V) | least gain (V/V) | worst corner | settling (ns) | settling x ibias (ns uA) | halved twin (ns) | twin ratio | supply (uA) | C_pd (fF) | uV/e at pd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.84/0.35 | 3 x 3 | 0.7 | 0.950 | 0.932 | ff_hot | 879 | 615 | 887 | 1.009 | 4.05 | 8.4 | 19.10 |
| 0.84/0.35 | 3 x 3 | 0.9 | 0.934 | 0.932 | ff_hot | 721 | 649 | 739 | 1.024 | 4.59 | 8.4 | 19.11 |
| 0.84/0.35 | 3 x 3 | 1.2 | 0.914 | 0.933 | ff_hot | 579 | 695 | 605 | 1.044 | 5.46 | 8.4 | 19.11 |
| 0.84/0.35 | 4.8 x 4.8 | 0.7 | 0.916 | 0.932 | ff_hot | 770 | 539 | 825 | 1.072 | 4.01 | 20.2 | 7.92 |
| 0.84/0.35 | 4.8 x 4.8 | 0.9 | 0.900 | 0.932 | ff_hot | 634 | 571 | 690 | 1.089 | 4.55 | 20.2 | 7.92 |
| 0.84/0.35 | 4.8 x 4.8 | 1.2 | 0.881 | 0.933 | ff_hot | 511 | 614 | 568 | 1.110 | 5.41 | 20.2 | 7.92 |
| 0.84/0.5 | 3 x 3 | 0.7 | 0.939 | 0.938 | ff_hot | 1009 | 706 | 1032 | 1.023 | 4.01 | 8.4 | 19.09 |
| 0.84/0.5 | 3 x 3 | 0.9 | 0.923 | 0.937 | ff_hot | 834 | 750 | 870 | 1.043 | 4.56 | 8.4 | 19.09 |
| 0.84/0.5 | 3 x 3 | 1.2 | 0.901 | 0.938 | ff_hot | 676 | 811 | 721 | 1.068 | 5.42 | 8.4 | 19.09 |
| 0.84/0.5 | 4.8 x 4.8 | 0.7 | 0.906 | 0.938 | ff_hot | 854 | 598 | 942 | 1.103 | 3.98 | 20.2 | 7.91 |
| 0.84/0.5 | 4.8 x 4.8 | 0.9 | 0.890 | 0.937 | ff_hot | 708 | 638 | 797 | 1.125 | 4.52 | 20.2 | 7.92 |
| 0.84/0.5 | 4.8 x 4.8 | 1.2 | 0.867 | 0.938 | ff_hot | 577 | 692 | 665 | 1.153 | 5.38 | 20.2 | 7.91 |
| 0.84/1 | 3 x 3 | 0.7 | 0.930 | 0.937 | ff_hot | 1460 | 1022 | 1451 | 0.994 | 3.99 | 8.5 | 18.95 |
| 0.84/1 | 3 x 3 | 0.9 | 0.909 | 0.936 | ff_hot | 1237 | 1113 | 1258 | 1.017 | 4.51 | 8.5 | 18.95 |
| 0.84/1 | 3 x 3 | 1.2 | 0.883 | 0.936 | ff_hot | 1040 | 1247 | 1080 | 1.039 | 5.36 | 8.5 | 18.95 |
| 0.84/1 | 4.8 x 4.8 | 0.7 | 0.894 | 0.937 | ff_hot | 1131 | 791 | 1241 | 1.097 | 3.96 | 20.3 | 7.89 |
| 0.84/1 | 4.8 x 4.8 | 0.9 | 0.874 | 0.936 | ff_hot | 960 | 864 | 1076 | 1.120 | 4.48 | 20.3 | 7.89 |
| 0.84/1 | 4.8 x 4.8 | 1.2 | 0.847 | 0.936 | ff_hot | 806 | 967 | 924 | 1.146 | 5.32 | 20.3 | 7.89 |
| 0.96/0.5 | 4.8 x 4.8 | 0.9 | 0.898 | 0.938 | ff_hot | 701 | 631 | 777 | 1.108 | 4.53 | 20.3 | 7.90 |
| 0.84/0.5 | 4.8 x 4.8 | 0.8 | 0.898 | 0.937 | ff_hot | 773 | 618 | 861 | 1.115 | 4.24 | 20.2 | 7.91 |
| 0.84/0.5 | 4.82 x 6.3 | 0.7 | 0.900 | 0.938 | ff_hot | 828 | 580 | 926 | 1.119 | 3.97 | 26.4 | 6.07 |
| 0.84/0.5 | 4.82 x 6.3 | 0.8 | 0.892 | 0.937 | ff_hot | 749 | 599 | 847 | 1.131 | 4.23 | 26.4 | 6.07 |
| 0.84/0.5 | 4.82 x 6.3 | 0.9 | 0.884 | 0.937 | ff_hot | 687 | 618 | 784 | 1.142 | 4.51 | 26.4 | 6.07 |

**Length.** A 0.35 um follower settles 10 to 14% faster at the same bias than 0.5 um, but its gate area is 30% smaller, so its threshold mismatch is about 20% larger and the trim DAC would need a wider span. A 1 um follower settles 35 to 48% slower at the same bias, because its larger gate raises k and it runs deeper in moderate inversion. 0.5 um is kept.

**Photodiode.** Growing the photodiode from 3 x 3 um to 4.8 x 4.8 um cuts the settling by about 15% at every bias, because k falls with the larger node, and it raises the halved twin's ratio from between 1.02 and 1.07 to between 1.10 and 1.15. The conversion gain falls from 19.1 to 7.9 uV per electron. A 4.82 x 6.3 um photodiode, the widest that the n-wells allow and 1 um short of the row lines, settles 3% faster again, holds 30% more charge for the same swing and has a fill factor of 30%, at 6.1 uV per electron. The conversion gain is a printed stretch row, and settling and fill factor decide.

**Width.** The widest follower that the hole holds (0.96 um) settles 1% faster than 0.84 um at 0.9 uA, with a smaller twin ratio. 0.84 um is kept.

**Bias.** At 4.82 x 6.3 um the settling at ff_hot and trim 0 is 828, 749 and 687 ns at 0.7, 0.8 and 0.9 uA, and the supply at the sweep's corners is 3.97, 4.23 and 4.51 uA. The bias was chosen as 0.8 uA, which leaves 25% of margin on the settling row at schematic level and 21% after extraction (doc/datasheet.md), while the supply keeps 9% after extraction at its worst corner, ff_cold, which the sweep did not run.

The first point (8/0.5, body on vss, 3 x 3 um, 0.45 uA) settled in 1529 ns at ff_hot on the same bench at schematic level, without junction areas (commit 12930ea).

## Halved twin

Halving the follower's width halves its gate and its transconductance together, so the twin wins back part of the loss through a smaller k (DR-13). At the sweep's point the twin settled in 847 ns against 749 ns (ratio 1.13) at ff_hot in the sweep, and on the extracted tile the faults check of `signoff run` measured 925.9 ns at ss_hot against the design's worst of 794.1 ns at ff_hot, so the halved-width fault was not caught there. The twin's ratio grows with a larger photodiode and a shorter or more strongly inverted follower, and at schematic level no point of the sweep that settles within 900 ns has a twin over 1000 ns. The design was not narrowed to catch the fault.

The sizer's least-current objective lowers the bias until the settling band binds, which is where the twin's settling comes closest to the limit (DR-24). At the sized point the twin settles in 997.0 ns at ss_hot at schematic level and in 1046.1 ns after extraction, so the faults check now catches the halved-width fault (see "Extracted confirmation" above).

## Column and supply

The column current at the supply row's conditions is the bias sink, the trim DAC at full scale, a quarter of the reference branch and the recharge of the 2 pF load at both reads of every row. The plan leaves about 2.9 uA of the 5 uA for the first three together (DR-14). The first point's DAC, mirrored from a 4/1 sink, drew 6.1 uA at full scale with 1.2 uA of bias (tt, schematic), so the column was resized for the budget. The sink is 12/0.5 um in six fingers, which is as wide as a row of the column holds before its drain straps reach the vss trunk, the reference quarter is a quarter of it (3/0.5 um), so the sink still carries ibias, and the trim units are 0.42/3.6 um, close to the 3.63 um that fits two to a row. The DAC's LSB and span are not yet set from the offset rows. At tt and code 32 the LSB is 0.68 mV (tests/test_cross_pixel.py), below the 0.9 to 1.1 mV that DR-2 asks at the worst offset corner, so the calibration issue will size the unit again against this budget.

The table was printed by `python3 studies/supply_parts.py ff_cold ff_hot sf_cold` at commit 722b2a3, at schematic level with trim = 1. The sink and DAC currents come from an operating point with every column held at its mean read level, and count for the share of the row that the row is selected. The recharge is 2 pF times the sum of the read levels over the rows.

| corner | bench (uA) | sink (uA) | DAC at full scale (uA) | reference quarter (uA) | sink, DAC and reference (uA) | recharge (uA) | sum of parts (uA) |
|---|---|---|---|---|---|---|---|
| ff_cold | 4.497 | 0.816 | 1.577 | 0.200 | 2.593 | 1.753 | 4.346 |
| ff_hot | 4.234 | 0.836 | 1.217 | 0.200 | 2.253 | 1.841 | 4.094 |
| sf_cold | 4.218 | 0.783 | 1.588 | 0.200 | 2.571 | 1.506 | 4.076 |

The worst corner is ff_cold, where the sink, the DAC and the reference draw 2.59 uA, under the 2.9 uA of the budget. The DAC at full scale draws 1.2 to 1.6 uA, more than the 0.9 uA that the plan assumed, while the bias is lower than its 1.2 to 1.6 uA. The sum of the parts is about 3% under the bench, because it takes the sink at its settled level and leaves out the recharge of pd. After extraction the supply row read 4.568 uA at ff_cold at the sweep's point, and it reads 3.919 uA at the sized point (doc/datasheet.md).

## Conversion gain

benches/pd_node.sp holds pd of the tile's first column at 1.5 V through a 1 GOhm resistor with the row selected and the DAC at mid code, drives it with a small-signal current and takes the node capacitance from the imaginary part of pd's admittance at 100 kHz. The conversion gain at pd is q over that capacitance, and at the column it is multiplied by the follower's small-signal gain. The hand value adds the diode's junction capacitance from the kit's card with its area and perimeter, the reset PMOS's drain junction by BSIM4's formula from its drawn area and perimeter and the model's parameters, the reset's gate-drain overlap, and the follower's gate, whose gate-source and gate-body parts move with col and count by (1 - gain). The figures were printed by `pytest -s tests/test_cross_isolated.py` at commit 722b2a3 for the sweep's point and the first point, and at commit da446b5 for the sized point (tt, 27 C). The test holds the bench within 5% of the hand value. The first point is rendered from tests/cases/sizes/first_point.toml with its follower's body moved back to vss, and with its 8 um follower as one instance where the first layout drew two fingers of 4 um.

| point | C_pd, bench (fF) | C_pd, hand (fF) | diode (fF) | follower gate (fF) | reset drain (fF) | uV/e at pd | uV/e at col |
|---|---|---|---|---|---|---|---|
| sized point, 4.3 x 7.45 um, 0.92/0.42 | 27.85 | 27.82 | 27.27 | 0.27 | 0.28 | 5.75 | 5.62 |
| sweep's point, 4.82 x 6.3 um, 0.84/0.5 | 26.40 | 26.38 | 25.85 | 0.25 | 0.28 | 6.07 | 5.95 |
| first point, 3 x 3 um, 8/0.5 body on vss | 14.75 | 14.74 | 7.86 | 6.60 | 0.28 | 10.86 | 9.20 |

The first point's wide follower added almost as much to the node as its diode, while the narrow follower with its body on col adds 1%, because its gate-source and gate-body capacitance move with col and the follower's gain is 0.98 at this level. The larger photodiode therefore sets the conversion gain alone. The sized point's photodiode is 5% larger in area than the sweep's (32.0 against 30.4 um2), which lowers the conversion gain from 6.07 to 5.75 uV per electron at pd, 53% of the first point's. The specification's conversion gain row is a printed stretch row measured by a ktc bench, which is not built yet, so the row stays on signoff/pending.

## Column line capacitance

The p-well hole under the follower is the node col, so each pixel adds the hole's junction to the deep n-well (on vdd) to the column line, beside its wiring and the capacitance of its own devices. The figures below were printed for the sweep's point by `python3 studies/column_capacitance.py` at commit a4232f2, after `make tile` and `signoff run signoff/pixel_tile.toml`, whose extracted netlists it reads.

In the extracted pixel the wiring capacitors on col add up to 1.257 fF. A hand value from the layout gives 1.107 fF, 12% less. It takes the hole's 3.657 um2 at Magic's 120 aF/um2 for p-well over deep n-well (0.439 fF) and each of col's wiring layers at the tech file's area and perimeter capacitance to the planes below (0.669 fF for 0.41 um2 of local interconnect, 0.09 um2 of metal1 and 1.58 um2 of metal2). The hand sum leaves out the coupling between col's wires and the neighbouring nets, which Magic counts (0.266 fF to pd alone).

Magic's rule takes the hole's area only, at a fixed capacitance. The kit's junction model for the p-well to deep n-well diode gives 3.38 fF for the same hole at 0.8 V of reverse bias (col at 1.0 V), of which 2.34 fF is the sidewall, 7.7 times Magic's figure. tests/test_cross_isolated.py checks that model's value against a hand calculation from its own parameters (3.379 fF against 3.384 fF). The extracted tile therefore carries about 2.9 fF less on each col than the kit's models imply, which is 0.15% of the 2 pF load.

benches/col_node.sp measures the column-line capacitance of one unselected pixel and of the column circuit by small-signal analysis at tt, with col at 1.0 V. An unselected pixel with pd at 1.8 V (just after reset) has its follower's channel on, so its gate couples col to the floating pd, and it adds more than one whose pd has fallen to 0.9 V. A column of N rows is the column circuit plus N pixels, each counted with the kit's hole junction in place of Magic's.

| pd (V) | pixel, schematic (fF) | pixel, extracted (fF) | hole in Magic's extraction (fF) | hole, kit model (fF) | pixel with the kit's hole (fF) | column circuit, extracted (fF) | 1 row (pF) | 480 rows (pF) | 1000 rows (pF) |
|---|---|---|---|---|---|---|---|---|---|
| 1.8 | 3.25 | 4.81 | 0.44 | 3.38 | 7.76 | 47.0 | 0.055 | 3.771 | 7.804 |
| 0.9 | 1.38 | 2.63 | 0.44 | 3.38 | 5.57 | 47.0 | 0.053 | 2.722 | 5.619 |

The specification judges the settling row with 2 pF on each column, which the tile meets. A column of 480 rows would present 2.7 to 3.8 pF and one of 1000 rows 5.6 to 7.8 pF, depending on the unselected pixels' levels, and the settling tail's time constant grows in proportion to the load. An array of that size needs more bias or a column buffer, which is outside this tile.

## Schematic and extracted figures

The renderer writes every folded column device (reference, bias line capacitor and sink) as one instance a finger, and every transistor with the junction areas and perimeters of its drawn fingers (sweep_sizer/geometry.py). The kit's models are binned on each instance's width, so a 12 um sink written as one device draws a different current from six fingers of 2 um. Before the fingers were split, the schematic settled in 686 ns and the supply reached 4.81 uA at ff_cold for the chosen point, against 749 ns and about 4.5 uA with the fingers split and 794 ns and 4.57 uA after extraction. The sweep table above is from the split netlists.

## The first point

The first sizes had the follower's body on vss. They are kept here because the datasheet and the design review compare with them.

| group | key | value |
|---|---|---|
| photodiode | photodiode_width x photodiode_height | 3.0 x 3.0 um |
| reset PMOS | reset_w / reset_l | 0.42 / 0.5 um |
| row select PMOS | select_w / select_l | 0.84 / 0.15 um |
| follower | follower_w / follower_l | 8.0 / 0.5 um (two fingers of 4 um) |
| reference quarter | reference_w / reference_l | 1.0 / 1.0 um |
| bias line capacitor | decap_w / decap_l | 4.0 / 2.0 um |
| bias sink | bias_w / bias_l | 4.0 / 1.0 um |
| precharge | precharge_w / precharge_l | 1.0 / 0.15 um |
| trim DAC | trim_bits | 7, bit 0 a half unit |
| trim unit | trim_unit_w / trim_unit_l | 0.42 / 2.25 um |
| trim switch | trim_switch_w / trim_switch_l | 0.42 / 0.15 um |
| bias input | ibias | 0.45 uA |


### Follower

The follower's inversion level was chosen before any sizing, on swing, conversion gain, pitch and mismatch. Its width also decides whether the halved-width fault can be seen in settling, and that outcome is reported rather than steered.

**Swing.** The top of the column output is the reset level less the follower's gate-source voltage with body effect. The bottom of the linear span is set by the body effect itself. The follower's gain, gm/(gm + gmb + gds), rises with the source voltage because the body factor falls, so the peak gain sits at the top of the output and the gain drops under 95% of that peak about 0.7 V lower, near 0.2 V of output at ss_cold. A wider follower at the same current runs deeper in weak inversion, needs less gate-source voltage and moves the top up. In the follower window study (earlier sizes, trim units of 0.42/1.68 um, pd swept to vdd), the swing at ss_cold grew from 0.53 to 0.55 V at 0.84 um to 0.68 to 0.69 V at 8 um. No width reached 0.7 V there, which is why the trim units were made longer (below).

**Conversion gain.** The follower's gate loads the photodiode node. In the same study the node capacitance grew from 8.7 fF at 0.84 um to 14.6 fF at 8 um, so the conversion gain fell from 15.4 to 9.3 uV per electron. These figures leave out the junction capacitance of the devices on pd, because the schematic carries no junction areas, so an extracted tile reads lower. Conversion gain is a printed stretch row, while swing is a binding row whose margin at ss_cold is small, so swing decides.

**Pitch.** The first layout drew the 8 um follower as two fingers of 4 um, with its sources on the column line and the shared drain under the row select.

**Mismatch.** With about 4.5 mV um for the threshold, an 8/0.5 follower has a sigma near 2.2 mV against 6.4 mV for 1/0.5, so the trim DAC needs a third of the span.

The follower therefore runs in weak to moderate inversion, at a gm/Id of about 22 per volt at the mid-code current. The cost is the one DR-1 describes. Halving its width added only 6% to settling in the study (557 ns against 590 ns at ss_hot and 0.5 uA), so the halved-width fault is unlikely to fail the settling row. The isolated-body point's twin is reported above.

### Column

**Bias.** Each column holds a quarter of the reference (1/1) on the shared ibias line, and its sink is 4/1, so each sink carries about the ibias current. The long channels keep the sink's output conductance small against the follower's gm. The bias line carries a 4/2 MOS capacitor in every column, four in parallel on the tile.

**Trim DAC.** The DAC has 6 bits of binary-weighted units mirrored from the ibias line, with 2^k units behind the switch of bit k. Because every code adds to the follower current, the mid code sets the conditions at which gain and swing are judged. The units' output conductance adds to the sink's, and at the bottom of the output it pulls the gain under 95% of its peak sooner. Longer units have less of it, so the units were lengthened from 1.68 to 2.25 um, which still fits three fingers in a row of the column. The current itself matters much less, as the unit length study shows (`python3 studies/unit_length.py`, ss_cold, trim code 32, pd swept to vdd).

| unit L (um) | ibias (uA) | column current at code 32 (uA) | swing (V) | least gain (V/V) |
|---|---|---|---|---|
| 1.68 | 0.45 | 2.20 | 0.688 | 0.817 |
| 1.68 | 0.6 | 2.92 | 0.687 | 0.817 |
| 2.25 | 0.45 | 1.97 | 0.704 | 0.817 |
| 2.25 | 0.6 | 2.60 | 0.702 | 0.817 |
| 2.52 | 0.45 | 1.84 | 0.717 | 0.817 |
| 2.52 | 0.6 | 2.45 | 0.714 | 0.817 |

Units of 2.52 um would add another 13 mV, but only two fingers fit in a row, and the column would grow by about a third. The narrow units carry more current than their W/L suggests against the 4/1 sink, which is why the read current at code 63 in the first point's table is close to 6 times ibias. The switches are 0.42/0.15 um and run close to threshold at the read level. A single op at code 63 and tt, run outside the tests, showed the bit-5 switch dropping about 125 mV and each bit-5 unit carrying 2.9% less current than a bit-0 unit, so the weighting is not exactly binary. Other corners were not run. The DAC's LSB and span are settled with the calibration routine and the offset study, against the 0.9 to 1.1 mV LSB at the worst offset corner that DR-2 asks for.

**Current.** ibias is 0.45 uA, set by the supply at the greatest code against the settling at the least. The first point's study run with ibias = 0.6 in the sizes file (`python3 studies/first_point.py`) gave a supply estimate of 5.32 uA at ff_cold and 5.42 uA at sf_cold, over the specification's 5 uA. At 0.45 uA the estimate stays under 4.5 uA at every corner, and the slowest settling, at code 0 and ff_hot, is 706 ns.

### First point at schematic level

The table gives the first point at every corner, from `python3 studies/first_point.py` on the sizes above (5 minutes on 8 cores). The transfer is at trim code 32 on all four columns, with pd forced from 0 up to vdd and, in a second sweep, up to the pixel's own reset level, which is pd 0.2 us after rst_n rises. The swing is the specification's measure at the worst column. Settling is the rising read edge after a 0.1 us precharge, all four columns switching together into 2 pF each, pd at vdd. The read current is the DC current from vdd during a read at code 63, less ibias, over four. The supply estimate adds that current for 2 us of every 2.7 us row, a quarter of ibias and the recharge of 2 pF to the read level twice a row. It is an estimate, not the specification's measure, which comes with the supply bench.

| corner | reset level (V) | swing to vdd (V) | swing to reset level (V) | least gain (V/V) | settling, code 0 (ns) | settling, code 63 (ns) | read current (uA) | supply estimate (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.852 | 0.807 | 0.837 | 0.819 | 529 | 427 | 3.16 | 3.96 |
| ss_cold | 1.752 | 0.704 | 0.727 | 0.818 | 387 | 399 | 3.28 | 3.87 |
| ss_hot | 1.756 | 0.762 | 0.790 | 0.813 | 613 | 462 | 2.85 | 3.65 |
| ff_cold | 1.949 | 0.856 | 0.888 | 0.824 | 465 | 405 | 3.66 | 4.42 |
| ff_hot | 1.953 | 0.925 | 0.960 | 0.819 | 706 | 468 | 3.28 | 4.24 |
| sf_cold | 1.758 | 0.746 | 0.768 | 0.820 | 487 | 405 | 4.02 | 4.47 |
| fs_hot | 1.757 | 0.769 | 0.798 | 0.813 | 598 | 461 | 2.63 | 3.47 |

At schematic level the first point meets the gain, swing and settling limits at every corner, and the supply estimate stays under 5 uA. The swing at ss_cold is the tightest figure, 0.727 V against the specification's 0.7 V, and only 0.704 V if pd stops at vdd. Extraction, the bench's own timing and the four columns' kick on the bias line move these figures, and none of them is signed off.

The specification's benches (doc/datasheet.md) disagree with the study in two places. The settle bench leaves pd floating, so the follower's gate is dragged with the column, and the slowest settling at schematic level is 1529 ns at ff_hot and code 0, against the study's 706 ns with pd held at vdd. The supply bench counts the DAC at full scale for the whole selected time and the recharge at the simulated read levels, and gives 5.46 uA at sf_cold at schematic level, against the study's estimate of 4.47 uA. The swing and gain agree with the study at schematic level (0.727 V and 0.813 V/V at their worst corners). After extraction the swing at ss_cold falls to 0.690 V. The first point therefore missed the swing, settling and supply rows, which led to the isolated-body follower.

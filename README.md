# sweep-sizer

sweep-sizer sizes small vision-sensor blocks on SKY130. It turns a specification table into device sizes by driving batch ngspice, and writes one sizes file from which the schematics and the Magic layouts are built. The first block is a four-column pixel tile (pixel with PMOS reset, n+/p-well photodiode, a follower in an isolated p-well with its body on the column line, and row select; column bias, precharge and a 7-bit offset trim DAC with a half-unit LSB).

This release builds the tile's cells from the sizes file, signs off their layout, and measures the tile's gain, swing, settling and supply on the extracted layout at every corner of the specification with the benches in benches/. Its batch runner evaluates many candidate sizes at every corner with the same benches, one ngspice process serving a whole batch, and `make evaluate` prints the worst figure of each binding row at schematic level. The benches are short forms whose tolerances a recorded study chose against their tight reference, so that a candidate at the seven corners costs about a seventh of the CPU time it did (doc/performance.md). Its sizer searches the follower, the photodiode and the column sink for the least column current under guard bands on the binding rows, the settling row over mismatch through an estimate that costs two runs a corner, with Optuna's TPE or random sampler or SciPy's differential evolution, and stores each study in SQLite so that an interrupted study resumes (doc/sizing.md, "Sizer"). The committed sizes are the best point of its third recorded study, pixel_tile_search-tpe-seed1 with the coordinate search, with the trim DAC's half-unit bit and the calibration's step and reads set after it, and they meet every binding row at every corner and over mismatch after extraction (doc/datasheet.md, "At the present sizes"). The calibration routine trims every column to a fixed step below the four columns' mean at code 0, deciding on averages of 64 reset reads at each code around a code that operating points predict. The offset bench runs it under sign-off over 40 samples at tt, ss_cold and ff_hot, with every read carrying the tile's own reset and column noise (doc/tile.md, "Calibration"). The planted halved-follower fault fails the settling row and the settling row over mismatch. The planted doubled-LSB fault, whose LSB with the half-unit bit is that of the earlier 6-bit DAC, fails the offset row in column 1 at ff_hot. `signoff run` ends with SIGNOFF PASS pixel_tile, because every check that it judges passes, but signoff/pending still lists the characterisation, the crossings study, the density fill, the stretch rows that have no bench and the later cells, which it does not judge, so no release is cut.

## Commands

You need a machine with ngspice, Magic, Netgen, the SKY130 PDK in `$PDK_ROOT`, Python 3.11 or newer with `venv`, GNU make, and the sign-off tool `signoff`. The project depends on `signoff` to judge what it builds: it runs DRC, LVS, extraction and the specification's benches. The last line of `signoff run` gives the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending), so the block is not signed off yet.

| command | what it does |
|---|---|
| `make signoff` | the main job: sets up a Python environment in build/venv, renders the netlists, draws the layouts and runs `signoff run signoff/pixel_tile.toml` |
| `make test` | the tests: unit tests, then the tile build and the whole sign-off run, which prints signoff/pending, then `make evaluate`'s table; it fails when a unit test fails, sign-off fails or a figure can't be measured |

Both commands do all of their own set-up on a fresh machine. CI runs `bash .ci/run`, which installs make and then calls `make test`.

Other targets are `make evaluate` and `make size` (below), `make convergence`, which installs matplotlib and redraws doc/sizing_convergence.png from the stored studies of the three samplers, `make seeds`, which prints the end points of the stored TPE and random studies of seeds 1 to 3 with the coordinate search and redraws doc/search_seeds.png, `make netlists` (build/cells/*.spice), `make layout` (build/gds/*.gds), `make tile` (both), `make unit` (unit tests only) and `make plots`, which installs matplotlib into build/venv and redraws doc/transfer.png, doc/settle.png, doc/offset_histogram.png and doc/dac_transfer.png from the last sign-off run.

The package's command line serves the benches and the datasheet:

| command | what it does |
|---|---|
| `build/venv/bin/python -m sweep_sizer evaluate [--sizes FILE] [--corners NAME...] [--work FOLDER]` | runs the binding rows' benches for a sizes file (sizes/pixel_tile.toml by default) at the specification's seven corners at schematic level, shows its progress, and prints each row's worst figure, its corner and its margin to the limit; it exits with 1 when a figure can't be measured. `make evaluate` runs it after setting up build/venv |
| `build/venv/bin/python -m sweep_sizer size [--sizing FILE] [--sampler tpe\|random\|de] [--seed N] [--trials N] [--batch N] [--points N] [--all-corners] [--storage PATH\|URL] [--output FILE] [--no-write]` | runs or resumes the study that sizing/pixel_tile.toml names and the coordinate search after its sampler (at most `--points` points, the sizing file's [search] budget by default), shows its progress and each round of the search's moves, prints every feasible candidate with its halved twin's settling on both settling rows, marking those run at their search corners only, and the best point run at every corner with each guarded row's worst figure and margin, and writes that point to sizes/pixel_tile.toml. Each row runs at its own search corners; `--all-corners` runs every candidate at every corner instead, in a study of its own (NAME-SAMPLER-seedSEED-all). The study is kept in build/sizing/STUDY.db, and a run that is stopped resumes from it. It exits with 1 and leaves the sizes file as it was when no candidate is feasible or the study fails. `make size` runs it after setting up build/venv |
| `build/venv/bin/python -m sweep_sizer offset [--sizes FILE]` | the offset bench: run by `signoff run` once for each corner and mismatch sample, with `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_DIR`, `$SIGNOFF_SEED`, `$SIGNOFF_CORNER` and `$SIGNOFF_TEMP` set, it runs the noise of the reads, calibrates the four columns on averaged reset reads that carry that noise, and prints offset_col0 to offset_col3 in mV, the chosen codes, the read noise and the CPU seconds, and writes the sample's record (sample.json); it exits with 1 when a sample can't be calibrated or a read or noise figure is missing |
| `build/venv/bin/python -m sweep_sizer measure BENCH FOLDER` | prints the figures of one run of the transfer, settle or supply bench from the files that it wrote, and exits with 1 when they can't be measured |
| `build/venv/bin/python -m sweep_sizer datasheet --schematic CSV... --extracted CSV ROW...` | prints a table of each row at every corner from the values.csv files of sign-off runs |

To see one bench at schematic level while you work, run `signoff sim signoff/pixel_tile.toml BENCH --schematic`.

## Layout of the repository

| path | contents |
|---|---|
| sizes/pixel_tile.toml | every device size of the tile, the only source of sizes |
| sizing/pixel_tile.toml | the sizer's design variables, search corners, guard bands, objective, twin and study settings |
| cells/ | SPICE templates of pixel, column and pixel_tile, and of column_bias, the column's share of the bias mirror written from the same lines as the column (cells/column_bias.part), which only the column-current bench instantiates |
| layout/ | Magic Tcl generators |
| benches/ | the specification's bench decks (transfer, settle, supply), the offset bench's two decks, the column-current bench of the sizer's estimate of settling over mismatch, the trim code set-up, the pd and col node benches of the sizing notes, and in benches/reference/ the tight reference of the transfer bench |
| sweep_sizer/ | the Python package (sizes reader, renderer with the drawn junction geometry and the parameterised cells, the kit's model bins, the specification's rows and corners, bench measures, deck and batch runners, the benches' tolerances against their reference, the evaluate command, the sizing file reader, the search's estimate of the settling row over mismatch, the Optuna and SciPy drivers and the size command, the calibration routine and the offset bench, study helpers and datasheet tables) |
| benchmarks/ | the batch runner's benchmark, batched against one process each, the short benches against their reference, or the sizer's bench runs with the estimate of settling over mismatch against without it (doc/performance.md) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| studies/ | schematic studies behind the sizes, the column capacitance and the supply parts, the benches' tolerance studies, the calibration's range, target and drift studies, a summary of sign-off's offset runs, the offset over redraws of the read noise, the length of the trim DAC's half unit, the cause of the settling's spread over mismatch, the estimate's comparison with its 40-sample bench, the reference's hold on the DAC's current, the bias line's kick at the largest sink and the samplers' convergence plot |
| doc/ | the tile's design notes and datasheet, sizing notes and design review table |
| tools/ | scripts for the layout pictures and the datasheet plots |
| tests/ | unit and layout generator tests, with their cases in tests/cases/ and the planted faults in tests/faults/ |

## Run time

On a clean clone of commit 783cd68 with an empty HOME, `bash .ci/run` took 1726 s on the build machine (8 cores), 29 minutes, over the 20 minutes that a CI run on eight cores should stay under. The unit tests took 148 s. In the sign-off run the spec check took 296 s: the transfer, settle and supply benches at the seven corners, settling_mismatch's 160 settle runs and the offset bench's 120 samples. The faults check took 1242 s. signoff starts the three fault entries at once. In this run the two halved-follower entries ended 36 s and 4.7 minutes after the start, and the doubled-LSB copy, which runs the 120 offset samples of offset_col1 again, ended last, 20.7 minutes after it. The run ended with SIGNOFF PASS pixel_tile. The rest went to apt, the Python environment, the tile build, the other sign-off checks and `make evaluate`.

The build machine's speed differs from one session to the next. A clean clone of commit 4ffd4c1, whose benches, samples and fault entries are those of 783cd68 but for the doubled-LSB entry's column, took 3271 s, and one of 60a5f7f took 3051 s (287 s of unit tests, 488 s for the spec check, 2196 s for the faults check). At commit dccd47c a clean clone took 1331 s (169 s of unit tests, 225 s for the spec check, 894 s for the faults check). The offset bench costs more than it did then. Side by side in one run, an offset sample of commit 9957853 (the 6-bit DAC on single noiseless reads) took 13.9 CPU s and one of commit 4542eb5 took 20.7 CPU s, 1.49 times as much, because the windows hold more codes at the half-unit LSB (10.75 against 7.75 reads a transient) and the deck runs the noise of the reads (doc/performance.md, "Offset bench"). No two-core run was made at this commit. The last one, at commit b4ea237 on an earlier machine, took 2932 s, 1706 s of it in the faults check, where the doubled-LSB copy's samples run one after another on one core. With the offset samples 1.5 times as costly, a two-core run of this commit would most likely take more than the 60 minutes that CI may take on a two-core machine.

The first recorded sizing study, `make size` on the clean clone of commit 10d1ff5, took 1095 s on the same machine (8 cores) and wrote sizes/pixel_tile.toml byte for byte as it was committed then. The second took 2210 s on the working tree of commit 03b1f64 while other runs shared the machine. The third, pixel_tile_search-tpe-seed1 with the coordinate search, which gave the present sizes, took 2605 s on 4 of the 8 cores on the working tree of commit 5b0e0b9 (run by `benchmarks/corner_sets.py` beside the same study at every corner, which took about 4940 s on the other 4, while a CI run and other studies shared the machine). Neither was run again on a clean clone (doc/sizing.md).

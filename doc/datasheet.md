# Pixel tile datasheet

These are the figures of the four-column tile, measured by the transfer, settle, supply and offset benches at the seven corners of the specification (the offset bench at tt, ss_cold and ff_hot). The present sizes in sizes/pixel_tile.toml are the sized point of the third recorded sizer study, pixel_tile_search-tpe-seed1, with its coordinate search (Sizes of the pixel tile, "Study with the coordinate search"): a follower of 0.86/0.49 um, a photodiode of 3.57 x 7.7 um, a column sink of 14.8/0.5 um, 0.58 uA of bias, a 7-bit trim DAC of 0.42/2.6 um units whose bit 0 is one 0.42/5.65 um half unit, and a calibration step of 24.9 mV on averages of 64 reads a code. "At the present sizes" below gives their figures after extraction. The sections after it are of the second study's point (pixel_tile_sink-tpe-seed1: follower 0.94/0.49 um, photodiode 3.57 x 7.1 um, sink 15.2/0.5 um, the same bias and unit, the 6-bit DAC, a step of 23.8 mV and noiseless reads), whose runs were not made again at the present sizes. Each row is judged at the conditions that the specification sets for it. The benches and their choices are described in the tile's design notes (Pixel tile, "Benches"), and the sizes in the sizing notes (Sizes of the pixel tile).

## At the present sizes

After extraction the figures come from `bash .ci/run` on a clean clone of commit 783cd68 with an empty HOME on the build machine (8 cores), which runs `make tile` and `signoff run signoff/pixel_tile.toml`, and the planted copies' from that run's faults check. The clean-clone run of 60a5f7f gave the same figures, but for the doubled-LSB entry, which then ran column 0. The same figures came from the earlier runs named in the tables. No `signoff sim --schematic` run was made at these sizes.

| row | limit | after extraction, worst | before the half-unit bit, after extraction (5b0e0b9) | status |
|---|---|---|---|---|
| sf_gain | at least 0.75 V/V | 0.9355 V/V at ff_hot | 0.9355 V/V at ff_hot | met |
| swing | at least 0.7 V | 0.9110 V at ss_cold | 0.9110 V at ss_cold | met |
| settling | at most 1000 ns | 885.4 ns at ff_hot, trim 0 | 882.4 ns at ff_hot, trim 0 | met |
| settling_mismatch | at most 1000 ns | 982.5 ns at ff_hot, trim 0 | 948.0 ns at ff_hot, trim 0 | met |
| supply_current | at most 5 uA | 4.408 uA at ff_cold | 4.390 uA at ff_cold | met |
| offset_col0 | within 1 mV | 0.552 mV at ff_hot | 0.916 mV at ff_hot, noiseless reads | met |
| offset_col1 | within 1 mV | 0.570 mV at ff_hot | 0.914 mV at ff_hot, noiseless reads | met |
| offset_col2 | within 1 mV | 0.489 mV at ff_hot | 0.919 mV at ff_hot, noiseless reads | met |
| offset_col3 | within 1 mV | 0.707 mV at tt | 0.928 mV at ff_hot, noiseless reads | met |

The settling_mismatch figure is the mean plus three sigma of 40 samples, and each offset figure is the column's \|mean\| + 3 sigma over 40 samples, on reads that carry the tile's own reset and column noise (Pixel tile, "Read noise"), with each sample calibrated at the corner where it is read ("Offset"). Every binding row is met at every corner, the offset rows by 0.293 mV at the least (column 3 at tt) and the row over mismatch by 17.5 ns. That margin needs nearly the whole 0.58 uA in the ibias pin. The row over mismatch slows by about 0.76% for each 1% less bias: on the same 40 samples at ff_hot, trim 0, it reads 993.9, 997.4 and 999.0 ns with 1.5%, 2.0% and 2.2% less bias and 1000.02 ns, a miss, with 2.34% less, so a source short by more than about 2.3% fails it. At ss_hot it still holds with 2.5% less (986.4 ns). A source with 50 Mohm across the pin loses about 1.5% of the bias into it at ff_hot, where the pin sits at 0.443 V, and meets the row by about 6 ns. These figures come from `signoff sim signoff/pixel_tile.toml settle --corner ff_hot --samples 40 --at trim=0 --at ibias=...` (and `--corner ss_hot`) on the extracted tile of the working tree of 7331183, and the pin's voltage from an operating point of that run's ff_hot deck without mismatch. The half-unit bit adds one device to every column, so the kit draws the mismatch of the devices after it from other numbers of the same seed, and the 40 samples of the row over mismatch are another draw than at 5b0e0b9. Over 300 other draws of the read noise on the same samples (`studies/offset_noise.py`), the worst column's median is 0.668 mV at tt, 0.527 mV at ss_cold and 0.568 mV at ff_hot, and its 90% point 0.703, 0.557 and 0.614 mV.

| settling at | after extraction (ns) |
|---|---|
| tt, trim 0 / 1 | 776.4 / 747.2 |
| ss_cold, trim 0 / 1 | 697.7 / 662.4 |
| ss_hot, trim 0 / 1 | 872.5 / 844.1 |
| ff_cold, trim 0 / 1 | 711.4 / 673.2 |
| ff_hot, trim 0 / 1 | 885.4 / 854.1 |
| sf_cold, trim 0 / 1 | 733.1 / 681.7 |
| fs_hot, trim 0 / 1 | 854.6 / 830.0 |

Trim 1 is code 127, which carries 63.5 units where code 63 of the 6-bit DAC carried 63.

| fault | row | caught | figure |
|---|---|---|---|
| halved_follower_width | settling | yes | 1015.0 ns at ss_hot, trim 0, 1 of the 14 settling points over the limit (fddc37a, 60a5f7f, 783cd68) |
| halved_follower_width_mismatch | settling_mismatch | yes | 1116.4 ns at ss_hot, trim 0, 2 of the 8 values outside the limit (fddc37a, 60a5f7f, 783cd68) |
| doubled_trim_lsb | offset_col1 | yes | -1.098 mV at ff_hot (mean less three sigma), 2 of the 6 values outside the limit, both at ff_hot (783cd68) |

The halved copy has a follower of 0.43 um and settles 15.0 ns past the settling row's limit. The search never reads the twin, so that catch is not a margin that the sizing holds. The doubled-LSB copy's LSB is the LSB of the earlier 6-bit DAC. It misses the offset row in column 1 at ff_hot by 0.098 mV, and the entry is held to that column (Pixel tile, "Doubled-LSB fault").

## At the second study's point

The previous sizes are the first study's point (pixel_tile-tpe-seed1, with a follower of 0.92/0.42 um, a photodiode of 4.3 x 7.45 um and a 12/0.5 um sink) with its trim unit shortened from 3.6 to 2.6 um and a step of 26.3 mV. Their figures are kept beside the new ones and marked with the commit of their run.

The runs below made every figure on this page. The figures of the sized point with the 3.6 um unit, of the sweep's point (the isolated-body point of the schematic sweep, Sizes of the pixel tile, "Isolated-body sweep"), marked as the previous point, and of the first point come from the runs that the earlier datasheets named.

| level | command | commit |
|---|---|---|
| after extraction | `bash .ci/run` on a clean clone, held to six cores, which runs `make tile` and `signoff run signoff/pixel_tile.toml` | 03b1f64 |
| schematic | `signoff sim signoff/pixel_tile.toml BENCH --schematic` on the working tree of 03b1f64 before its commit, which held the same sizes, benches and code, once for each of transfer, settle and supply, and for offset once for each of `--corner tt`, `--corner ss_cold` and `--corner ff_hot` | 03b1f64 |
| offset per column | `build/venv/bin/python studies/offset_summary.py` on the spec/offset folders of the extracted run, of its doubled-LSB copy and of the schematic runs | 03b1f64 |
| check of the extracted run | `make tile`, then `signoff run signoff/pixel_tile.toml`, on the same working tree | 03b1f64 |
| first study's point with the 2.6 um unit, after extraction | `bash .ci/run` on a clean clone with an empty HOME on the build machine (8 cores), which runs `make tile` and `signoff run signoff/pixel_tile.toml` | 4f73e35 |
| first study's point, schematic | `signoff sim signoff/pixel_tile.toml BENCH --schematic` on the same clone | 4f73e35 |
| cross-checks, schematic, first study's point | `build/venv/bin/python -m pytest -s -q tests/test_cross_benches.py` and `build/venv/bin/python -m pytest -s -q tests/test_offset.py` on the same clone, not run again at the present sizes | 4f73e35 |
| supply parts, schematic, first study's point | `build/venv/bin/python studies/supply_parts.py ff_cold` on the same clone, not run again at the present sizes | 4f73e35 |
| plots, first study's point | tools/bench_plots.py and tools/offset_plots.py, the two commands of `make plots`, from that clone's extracted run (SPEC_RUNS set to its build/signoff/pixel_tile/spec), not drawn again at the present sizes | 4f73e35 |
| sized point with the 3.6 um unit, after extraction | `make tile`, then `signoff run signoff/pixel_tile.toml`, on a clean clone | da446b5 |
| previous point, after extraction | `bash .ci/run` on a clean clone with an empty HOME, which runs `make tile` and `signoff run signoff/pixel_tile.toml` | 06f051d |
| first point, after extraction | `make tile`, then `signoff run signoff/pixel_tile.toml` | 44859fe |

The runs at 03b1f64 and 4f73e35 use the benches as committed in benches/, which are the short-form benches (Pixel tile, "Benches"), and the offset bench is the command bench `python -m sweep_sizer offset` (Batch runner performance, "Offset bench"). The transfer, settle and supply benches are the same in both. The offset bench at 03b1f64 starts its dc sweep from a .nodeset and sizes its windows with a 1.0 mV allowance, where that of 4f73e35 used 0.6 mV. The previous point's run used the earlier forms of the benches, which are now the tight reference of the short-form benches, and the short-form benches hold every figure to its tolerance of that reference at every corner (Batch runner performance, "Short-form benches"). The extracted tile carries the capacitance that Magic extracts from the layout, with no wire resistance.

The check of the extracted run on the working tree wrote a values.csv and a table.md equal byte for byte to the clean clone's, and its bench measures, offset samples and fault runs gave the same figures, with other CPU seconds. Its verdict was FAIL, because it ran before signoff/pending was brought to these figures. The list still held the settling_mismatch and offset rows, under which nothing failed, and not yet the halved-follower entry.

The corner tables of sf_gain, swing, settling and supply_current were printed by `build/venv/bin/python -m sweep_sizer datasheet` from the values.csv files of the runs at 03b1f64. The command refuses a values.csv that holds a row with samples, because such a row gives two lines for each place (the mean less and plus three sigma). It was therefore given copies of the files without the settling_mismatch and offset lines (`grep -v '^settling_mismatch,\|^offset_col'`). The tables of those rows were written from their lines in the same files.

### Summary

| row | limit | schematic, worst | after extraction, worst | first study's point with the 2.6 um unit, after extraction (4f73e35) | 3.6 um unit, after extraction | previous point, after extraction | first point, after extraction | status |
|---|---|---|---|---|---|---|---|---|
| sf_gain | at least 0.75 V/V | 0.9344 V/V at ff_hot | 0.9344 V/V at ff_hot | 0.9344 V/V at ff_hot | 0.9327 V/V at ff_hot | 0.9352 V/V at ff_hot | 0.8144 V/V at fs_hot | met |
| swing | at least 0.7 V | 0.9052 V at ss_cold | 0.9151 V at ss_cold | 0.9229 V at ss_cold | 0.9311 V at ss_cold | 0.8996 V at ss_cold | 0.6905 V at ss_cold | met |
| settling | at most 1000 ns | 816.1 ns at ff_hot, trim 0 | 872.0 ns at ff_hot, trim 0 | 937.3 ns at ff_hot, trim 0 | 946.2 ns at ff_hot, trim 0 | 794.1 ns at ff_hot, trim 0 | 1478 ns at ff_hot, trim 0 | met |
| settling_mismatch | at most 1000 ns | 909.5 ns at ff_hot, trim 0 | 964.8 ns at ff_hot, trim 0 | 1049.4 ns at ff_hot, trim 0 | not measured | not measured | not measured | met |
| supply_current | at most 5 uA | 4.343 uA at ff_cold | 4.414 uA at ff_cold | 4.251 uA at ff_cold | 3.919 uA at ff_cold | 4.568 uA at ff_cold | 5.544 uA at sf_cold | met |
| offset_col0 | within 1 mV | 0.907 mV at ff_hot | 0.845 mV at ff_hot | 0.862 mV at ff_hot | not measured | not measured | not measured | met |
| offset_col1 | within 1 mV | 0.877 mV at ff_hot | 0.786 mV at tt | 1.053 mV at ff_hot | not measured | not measured | not measured | met |
| offset_col2 | within 1 mV | 0.810 mV at ff_hot | 0.828 mV at ss_cold | 1.045 mV at ff_hot | not measured | not measured | not measured | met |
| offset_col3 | within 1 mV | 0.927 mV at ff_hot | 0.916 mV at ff_hot | 1.008 mV at ff_hot | not measured | not measured | not measured | met |

The settling_mismatch figure is the mean plus three sigma of 40 samples, and each offset figure is the column's \|mean\| + 3 sigma over 40 samples. The status is that of the present sizes after extraction.

After extraction every binding row is met at every corner, the settling row over mismatch by 35.2 ns and the offset rows by 0.084 mV at the least (column 3 at ff_hot). At the first study's point the settling row over mismatch and offset_col1 to offset_col3 missed at ff_hot. Against that point, the tile draws 3.8% more supply current at its worst corner (4.414 against 4.251 uA), which leaves 0.59 uA to the limit, and settles 7.0% faster at its worst corner, which leaves 128.0 ns to the settling row's limit.

The verdict of the extracted run is SIGNOFF OPEN, with the faults check open. The tile is still not signed off, because signoff/pending holds rows: the halved-follower entry on the settling row, which the faults check does not catch (below), the characterisation, the crossings study, the density fill, the stretch rows that have no bench and the later cells.

In the same run the faults check ran the three planted faults, and two were caught.

| fault | row | caught | figure in the extracted run |
|---|---|---|---|
| halved_follower_width | settling | no | 976.9 ns at ss_hot, trim 0, none of the 14 settling points over the limit |
| halved_follower_width_mismatch | settling_mismatch | yes | 1071.0 ns at ss_hot, trim 0, 2 of the 8 values (mean less and plus three sigma at two corners and two codes) outside the limit |
| doubled_trim_lsb | offset_col0 | yes | 1.620 mV at ff_hot, 5 of the 6 values (mean less and plus three sigma at three corners) outside the limit |

The two halved-follower entries plant the same copy with the follower's width halved to 0.47 um. It settles 23.1 ns inside the settling row's limit and fails the row over mismatch. At the first study's point (4f73e35) the settling row caught it at 1037.0 ns at ss_hot, trim 0, and the doubled-LSB copy failed at -1.825 mV at ss_cold.

### Gain and swing

The transfer bench runs a reset read with pd floating, and each column's pd at the read's sample is its reset level. A bench switch then joins pd of all four columns to one source, which ramps from ground to 0.2 V above vdd in 4 ms with the row selected and the trim DACs at mid code (32). Each column's curve is taken on a 2 mV grid of its own pd and cut at its own reset level. The swing is the widest span of column voltage where dVcol/dVpd stays at or above 95% of its peak, and the gain row takes the least gain inside that span. The bench has no mismatch, and the four columns give equal figures to four digits.

| sf_gain at | schematic (V/V) | extracted (V/V) |
|---|---|---|
| tt trim=0.5 | 0.9366 | 0.9366 |
| ss_cold trim=0.5 | 0.9372 | 0.9372 |
| ss_hot trim=0.5 | 0.9368 | 0.9367 |
| ff_cold trim=0.5 | 0.9361 | 0.9361 |
| ff_hot trim=0.5 | 0.9344 | 0.9344 |
| sf_cold trim=0.5 | 0.9367 | 0.9367 |
| fs_hot trim=0.5 | 0.9369 | 0.937 |

The gain differs between the two levels by less than 0.0001 V/V at every corner, because the ramp is slow and the extracted netlist adds only capacitance. With the body tied to col the follower's gain is set by gm against its own gds and the column's load, and it stays at 0.9344 to 0.9372 V/V at every corner.

| swing at | schematic (V) | extracted (V) |
|---|---|---|
| tt trim=0.5 | 1.048 | 1.058 |
| ss_cold trim=0.5 | 0.9052 | 0.9151 |
| ss_hot trim=0.5 | 0.9499 | 0.9598 |
| ff_cold trim=0.5 | 1.145 | 1.159 |
| ff_hot trim=0.5 | 1.193 | 1.205 |
| sf_cold trim=0.5 | 0.9713 | 0.9851 |
| fs_hot trim=0.5 | 0.9386 | 0.9465 |

The swing is 8 to 14 mV wider after extraction. At ss_cold the bottom of the span is the same in both runs (0.0915 V on the column), and the pixel's reset level, which ends the curve, is 9.1 mV higher after extraction (1.7452 V against 1.7361 V), where the top of the span is 9.9 mV higher. The cause of the higher reset level has not been studied. The worst swing is 7.8 mV narrower than at the first study's point.

![Transfer curve at ss_cold after extraction, first study's point (4f73e35)](transfer.png)

The plot is of the first study's point, from the run at 4f73e35, and was not drawn again at the present sizes. It shows the worst column's transfer at ss_cold after extraction, with the span shaded above and the gain below. The vertical line at pd = 0 is the column still falling from its reset-read level after the switch has pulled pd to ground, before the ramp starts. It lies outside the span and sets no figure.

### Settling

The settle bench runs the readout sequence at its shortest timing (Pixel tile, "Readout sequence") with pd floating from the rise of rst_n and 1 us of integration with 5 nA into every pd, and each read is held for 3 us so that its final value can be found. The final value is the line fitted over the last third of the read, which follows the droop of the column as the dark current discharges pd. The settling time runs from each edge of pre to the last exit from the 1 mV band around that line.

| settling at | schematic (ns) | extracted (ns) |
|---|---|---|
| tt cload=2p trim=0 | 710.1 | 760.6 |
| tt cload=2p trim=1 | 586.8 | 729 |
| ss_cold cload=2p trim=0 | 634.9 | 680.3 |
| ss_cold cload=2p trim=1 | 527.7 | 645.5 |
| ss_hot cload=2p trim=0 | 796 | 851 |
| ss_hot cload=2p trim=1 | 668.3 | 822.9 |
| ff_cold cload=2p trim=0 | 655.4 | 701.3 |
| ff_cold cload=2p trim=1 | 526.7 | 657.2 |
| ff_hot cload=2p trim=0 | 816.1 | 872 |
| ff_hot cload=2p trim=1 | 667.7 | 834.5 |
| sf_cold cload=2p trim=0 | 681 | 722.5 |
| sf_cold cload=2p trim=1 | 540.3 | 664.2 |
| fs_hot cload=2p trim=0 | 779.1 | 834.1 |
| fs_hot cload=2p trim=1 | 661.1 | 810.3 |

The reads set every figure. In the extracted run the precharges settle in 10.0 to 20.5 ns, and the signal read is the slower read at every corner, by 0.5 to 8.2 ns at code 0 and by 60 to 83 ns at code 63. The droop line falls by 0.95 to 1.06 mV/us at ff_hot and moves by less than 0.01 mV/us at tt and the cold corners. After extraction the code-0 figures are 6.1 to 7.2% slower than at schematic level and the code-63 figures 22 to 25% slower, so code 0 stays the worst code, with code 63 within 3 to 8% of it. The larger step at code 63 was also seen at the earlier points and has not been studied. Against the first study's point after extraction, the code-0 figures are 6.9 to 7.8% faster and the code-63 figures 5.0 to 5.4% slower, which has not been studied at these sizes. The bias line study found that the largest sink slows the reads far more at code 63 than at code 0 (Pixel tile, "Bias line kick at the largest sink").

![Settling of the worst column at ff_hot, code 0, after extraction, first study's point (4f73e35)](settle.png)

The plot is of the first study's point, from the run at 4f73e35, and was not drawn again at the present sizes. The upper plot shows col and pd of the worst column over the whole sequence. Each precharge pulls pd down with the column through the follower's gate, and each read drags it back up. The lower plot shows the distance of the worst read from its droop line, with the last exit from the 1 mV band marked.

### Supply

The supply bench runs four back-to-back rows at the shortest timing (2.7 us a row) in the dark, with 2 pF on every column and the trim DACs at full scale. The figure is the mean current from vdd and the bias input over the rows after the first, divided by four.

| supply_current at | schematic (uA) | extracted (uA) |
|---|---|---|
| tt cload=2p trim=1 | 3.865 | 3.927 |
| ss_cold cload=2p trim=1 | 3.58 | 3.633 |
| ss_hot cload=2p trim=1 | 3.514 | 3.566 |
| ff_cold cload=2p trim=1 | 4.343 | 4.414 |
| ff_hot cload=2p trim=1 | 4.135 | 4.204 |
| sf_cold cload=2p trim=1 | 4.132 | 4.198 |
| fs_hot cload=2p trim=1 | 3.424 | 3.475 |

Extraction adds 1.5 to 1.7% at every corner. After extraction the figures are 3.8 to 4.6% above those of the first study's point, because the wider sink draws more current. The bias input still draws 0.145 uA a column at every corner, the reference quarter's share.

The supply-parts run split the figure at the worst corner, ff_cold, at schematic level at the first study's point (4f73e35), and was not run again at the present sizes. There the bias sink (0.594 uA), the DAC at full scale (1.522 uA) and the reference quarter (0.145 uA) drew 2.26 uA together, under the 2.9 uA that the budget leaves for them (Sizes of the pixel tile, "Column and supply"), and the recharge of the loads drew 1.78 uA.

### Offset

Each offset sample draws the tile's mismatch with its own seed (1 to 40) and runs the calibration routine's reset-read form on it (Pixel tile, "Calibration"). The command bench prints each column's dark output at its chosen code less the mean of the four columns, and the row judges the mean plus and less three sigma of the 40 values of one column at each corner. The tables give the farther of the two from zero, \|mean\| + 3 sigma.

Each sample is calibrated at the corner where it is read. Codes calibrated at 27 C and 1.8 V and held fail the row at 85 C, and at -20 C with a 1.71 V supply (1.352 mV and 1.073 mV for the worst column of 20 samples at tt on noiseless reads, at the present sizes), so run the calibration again as Pixel tile, "Temperature", says.

| corner | level | column 0 (mV) | column 1 (mV) | column 2 (mV) | column 3 (mV) | worst (mV) | CPU s a sample |
|---|---|---|---|---|---|---|---|
| tt | schematic (03b1f64) | 0.738 | 0.872 | 0.738 | 0.852 | 0.872 | 7.3 |
| tt | extracted (03b1f64) | 0.831 | 0.786 | 0.718 | 0.729 | 0.831 | 7.6 |
| tt | extracted, first study's point (4f73e35) | 0.821 | 0.806 | 0.816 | 0.811 | 0.821 | 8.1 |
| ss_cold | schematic (03b1f64) | 0.598 | 0.665 | 0.740 | 0.672 | 0.740 | 7.8 |
| ss_cold | extracted (03b1f64) | 0.631 | 0.713 | 0.828 | 0.754 | 0.828 | 8.3 |
| ss_cold | extracted, first study's point (4f73e35) | 0.752 | 0.709 | 0.743 | 0.579 | 0.752 | 12.0 |
| ff_hot | schematic (03b1f64) | 0.907 | 0.877 | 0.810 | 0.927 | 0.927 | 6.6 |
| ff_hot | extracted (03b1f64) | 0.845 | 0.770 | 0.772 | 0.916 | 0.916 | 7.7 |
| ff_hot | extracted, first study's point (4f73e35) | 0.862 | 1.053 | 1.045 | 1.008 | 1.053 | 8.2 |

After extraction every column meets the row at every offset corner. At the first study's point columns 1 to 3 missed it at ff_hot, where the DAC's LSB is largest. At the present sizes they pass with the smaller step and the follower's larger gate, which lowers the column offset's sigma (Pixel tile, "Range at the second study's sizes"). A 40-sample figure carries about 11% of standard error (Pixel tile, "Target"), and column 3's 0.916 mV at ff_hot lies within that error of the limit. All 120 extracted samples calibrated, with every chosen code inside its window (codes 9 to 49) and no column out of range.

At schematic level all 120 samples calibrated too. In sample 12 column 3 was out of range at every corner, because the target lay beyond its code 0, and its offset (-0.71 to -0.79 mV) stayed inside the row. After extraction the same seed gave column 3 codes of 24 to 32, so a seed does not draw the same mismatch at the two levels. The two levels differ by up to 0.12 mV in a column (column 3 at tt), in both directions.

![Offset histograms after extraction, first study's point (4f73e35)](offset_histogram.png)

The histograms are of the first study's point, from the run at 4f73e35, and were not drawn again at the present sizes. They pool the four columns' 40 samples at each corner of that extracted run, with the limits dashed, and each title gives that corner's worst column.

![DAC transfer at the operating point after extraction, first study's point (4f73e35)](dac_transfer.png)

The DAC transfer is of the same run. It shows each column's operating point at every code, less its level at code 0, for sample 1 at the three corners, where the span grows from about 51 to 55 mV at ss_cold to 64 to 68 mV at ff_hot and the steps shrink towards code 63. At the present sizes the span without mismatch is 47.66 mV at ss_cold and 60.03 mV at ff_hot (Pixel tile, "Range at the second study's sizes").

The doubled-LSB copy of the faults check (Pixel tile, "Doubled-LSB fault") ran the same 120 samples. Its columns, printed by the same study from that run's logs, beside the design's:

| corner | design, columns 0 to 3 (mV) | doubled copy, columns 0 to 3 (mV) | ratio of the worst columns | copy's CPU s a sample |
|---|---|---|---|---|
| tt | 0.831 0.786 0.718 0.729 | 1.372 1.355 1.416 1.417 | 1.705 | 15.8 |
| ss_cold | 0.631 0.713 0.828 0.754 | 1.017 1.439 1.412 1.103 | 1.738 | 14.3 |
| ff_hot | 0.845 0.770 0.772 0.916 | 1.620 1.367 1.951 1.497 | 2.130 | 14.1 |

Every column of the copy misses the row at every corner, the least by 0.017 mV (column 0 at ss_cold). To print these tables for another run, give `studies/offset_summary.py` its spec/offset folder, with the fault's copy after it.

### Settling over mismatch

The row settling_mismatch runs the settle bench on 40 mismatch samples at ss_hot and ff_hot, at trim 0 and 1, and judges the mean plus three sigma of the slowest column's settling. The mean and sigma below are formed from the two lines that values.csv holds for each place (the mean is halfway between them, and sigma a sixth of their distance).

| settling_mismatch at | sizes | schematic, mean + 3 sigma (ns) | extracted, mean (ns) | extracted, sigma (ns) | extracted, mean + 3 sigma (ns) |
|---|---|---|---|---|---|
| ss_hot cload=2p trim=0 | present (03b1f64) | 886.3 | 869.8 | 23.7 | 941.0 |
| ss_hot cload=2p trim=1 | present (03b1f64) | 677.7 | 822.4 | 2.8 | 830.9 |
| ff_hot cload=2p trim=0 | present (03b1f64) | 909.5 | 891.4 | 24.5 | 964.8 |
| ff_hot cload=2p trim=1 | present (03b1f64) | 674.1 | 834.2 | 1.1 | 837.4 |
| ss_hot cload=2p trim=0 | first study's point (4f73e35) | 973.0 | 945.1 | 26.8 | 1025.4 |
| ss_hot cload=2p trim=1 | first study's point (4f73e35) | 647.6 | 783.8 | 3.2 | 793.3 |
| ff_hot cload=2p trim=0 | first study's point (4f73e35) | 995.7 | 966.9 | 27.5 | 1049.4 |
| ff_hot cload=2p trim=1 | first study's point (4f73e35) | 641.1 | 793.4 | 1.7 | 798.6 |

After extraction the check reports "964.797 ns (at most 1000) at ff_hot cload=2p trim=0, 3sigma of 40 samples; 8 values from 798.59 to 964.8", so the row is met by 35.2 ns, with the least margin at code 0 at ff_hot. At code 0 sigma is about 24 ns, against 27 ns at the first study's point, and 1.1 to 2.8 ns at code 63. At ff_hot the mean of each sample's slowest column lies 19.4 ns above the figure without mismatch (872.0 ns) at code 0, against 29.5 ns at the first study's point, and 0.4 ns below it at code 63. At schematic level the row is met by 90.5 ns. The sizer held the row through its estimate, 927.2 ns at ff_hot and trim 0 at schematic level, and the extracted figure lies 4.1% above it, within the 5% band that the search keeps on it (Sizes of the pixel tile, "Study of the sink and the settling row over mismatch").

### Cross-checks

These checks are of the first study's point, run at commit 4f73e35, and were not run again at the present sizes. One point of each figure was compared with a hand calculation or a second simulation at tt on the schematic, in tests/test_cross_benches.py and tests/test_offset.py (each run with `pytest -s`). All 4 and all 14 tests passed. The offset checks calibrate sample 1 at tt, which chose codes 15, 29, 22 and 23 and left offsets of 0.412, -0.272, -0.297 and 0.156 mV.

| figure | bench | second value | how |
|---|---|---|---|
| sf_gain | 0.9353 V/V at pd = 0.746 V | 0.9356 V/V | gm / (gm + gds + the column's load conductance) from an operating point at the same pd, where gmbs carries no signal current because the body is on col |
| settling, code 0 | 775 ns (signal read) | 788 ns | slew of 176 ns integrated on a swept column with pd dragged by k = 0.0695, plus a tail of 166.8 ns x ln(the remaining step / 1 mV), with tau = C_load / (gm (1 - k) + gds + load) and k from the follower's gate-source and gate-body capacitance on pd |
| settling, pd forced | 716 ns on the same read | must be the smaller | the settle bench with every pd held by a source at its floating level at the end of each read |
| supply_current, code 63 | 3.708 uA | 3.591 uA | 2 pF x 1.118 V twice a row, plus the sink and DAC current of 1.933 uA for the 92.6% of the row that the row is selected, plus 0.145 uA of reference |
| trim LSB, code 0 to 1, column 0 | 1.565 mV | 1.593 mV | one unit's current (20.82 nA) over the follower's gm (13.07 uS, the mean at codes 0 and 1), from operating points |
| reset read above the operating point, code 0 | 26.77 to 27.35 mV on col | 27.52 to 28.12 mV on pd | pd's lift above vdd at the reset read, which col follows by 0.970 to 0.973 |
| offset before trim, code 0 | -6.857, +5.916, -1.362 and +2.304 mV on the reset reads | -7.187, +5.847, -1.114 and +2.455 mV | the operating-point form, whose codes 15, 28, 22 and 23 predict the reset reads' 15, 29, 22 and 23 |
| chosen codes | 15, 29, 22 and 23 from the windows | 15, 29, 22 and 23 | every code read after its own reset in four transients of 16 codes, nearest to the target in each column |

The forced-pd twin settles 8% faster than the bench, where the first point's settled 2.1 times faster in the cross-checks at commit 12930ea. The follower's gate is small against the 29 fF photodiode, so k is 0.07 here against 0.53 at the first point. The operating-point form's pre-trim offsets lie within 0.33 mV of the reset reads', and its code for column 1 is one below the code that the reset reads chose.

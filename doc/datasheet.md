# Pixel tile datasheet

These are the figures of the four-column tile at the sizes in sizes/pixel_tile.toml, measured by the transfer, settle, supply and offset benches at the seven corners of the specification (the offset bench at tt, ss_cold and ff_hot). The sizes are the sized point of the recorded sizer study pixel_tile-tpe-seed1 (doc/sizing.md, "Sizer"), with a follower of 0.92/0.42 um, a photodiode of 4.3 x 7.45 um and 0.58 uA of bias. After the study the trim DAC's unit was shortened from 0.42/3.6 um to 0.42/2.6 um to widen the DAC's span for the calibration (doc/tile.md, "Calibration"). Each row is judged at the conditions that the specification sets for it. The benches and their choices are described in the tile's design notes (doc/tile.md, "Benches"), and the sizes in doc/sizing.md.

The runs below made every figure on this page. The figures of the sized point with the 3.6 um unit, of the previous point (the isolated-body point of the schematic sweep, doc/sizing.md, "Isolated-body sweep") and of the first point come from the runs that the earlier datasheets named.

| level | command | commit |
|---|---|---|
| after extraction | `bash .ci/run` on a clean clone with an empty HOME on the build machine (8 cores), which runs `make tile` and `signoff run signoff/pixel_tile.toml` | 4f73e35 |
| schematic | `signoff sim signoff/pixel_tile.toml BENCH --schematic` on the same clone, once for each of transfer, settle and supply, and for offset once for each of `--corner tt`, `--corner ss_cold` and `--corner ff_hot` | 4f73e35 |
| cross-checks, schematic | `build/venv/bin/python -m pytest -s -q tests/test_cross_benches.py` and `build/venv/bin/python -m pytest -s -q tests/test_offset.py` on the same clone | 4f73e35 |
| supply parts, schematic | `build/venv/bin/python studies/supply_parts.py ff_cold` on the same clone | 4f73e35 |
| offset per column | `build/venv/bin/python studies/offset_summary.py` on the spec/offset folders of the extracted run, of its doubled-LSB copy and of the schematic runs | 4f73e35 |
| sized point with the 3.6 um unit, after extraction | `make tile`, then `signoff run signoff/pixel_tile.toml`, on a clean clone | da446b5 |
| previous point, after extraction | `bash .ci/run` on a clean clone with an empty HOME, which runs `make tile` and `signoff run signoff/pixel_tile.toml` | 06f051d |
| first point, after extraction | `make tile`, then `signoff run signoff/pixel_tile.toml` | 44859fe |

The runs at 4f73e35 use the benches as committed in benches/, which are the short-form benches (doc/tile.md, "Benches"), and the offset bench is the command bench `python -m sweep_sizer offset` (doc/performance.md, "Offset bench"). The previous point's run used the earlier forms of the benches, which are now the tight reference of the short-form benches, and the short-form benches hold every figure to its tolerance of that reference at every corner (doc/performance.md, "Short-form benches"). The extracted tile carries the capacitance that Magic extracts from the layout, with no wire resistance.

The corner tables of sf_gain, swing, settling and supply_current were printed by `python -m sweep_sizer datasheet` from the values.csv files of the runs at 4f73e35. The command refuses a values.csv that holds a row with samples, because such a row gives two lines for each place (the mean less and plus three sigma). It was therefore given copies of the files without the settling_mismatch and offset lines. The tables of those rows were written from their lines in the same files. The four plots were drawn by tools/bench_plots.py and tools/offset_plots.py, the two commands of `make plots`, from the extracted run's waveforms and offset logs (SPEC_RUNS set to that run's build/signoff/pixel_tile/spec).

## Summary

| row | limit | schematic, worst | after extraction, worst | 3.6 um unit, after extraction | previous point, after extraction | first point, after extraction | status |
|---|---|---|---|---|---|---|---|
| sf_gain | at least 0.75 V/V | 0.9344 V/V at ff_hot | 0.9344 V/V at ff_hot | 0.9327 V/V at ff_hot | 0.9352 V/V at ff_hot | 0.8144 V/V at fs_hot | met |
| swing | at least 0.7 V | 0.9131 V at ss_cold | 0.9229 V at ss_cold | 0.9311 V at ss_cold | 0.8996 V at ss_cold | 0.6905 V at ss_cold | met |
| settling | at most 1000 ns | 890.4 ns at ff_hot, trim 0 | 937.3 ns at ff_hot, trim 0 | 946.2 ns at ff_hot, trim 0 | 794.1 ns at ff_hot, trim 0 | 1478 ns at ff_hot, trim 0 | met |
| settling_mismatch | at most 1000 ns | 995.7 ns at ff_hot, trim 0 | 1049.4 ns at ff_hot, trim 0 | not measured | not measured | not measured | not met |
| supply_current | at most 5 uA | 4.179 uA at ff_cold | 4.251 uA at ff_cold | 3.919 uA at ff_cold | 4.568 uA at ff_cold | 5.544 uA at sf_cold | met |
| offset_col0 | within 1 mV | 0.873 mV at tt | 0.862 mV at ff_hot | not measured | not measured | not measured | met |
| offset_col1 | within 1 mV | 0.855 mV at ss_cold | 1.053 mV at ff_hot | not measured | not measured | not measured | not met |
| offset_col2 | within 1 mV | 0.809 mV at tt | 1.045 mV at ff_hot | not measured | not measured | not measured | not met |
| offset_col3 | within 1 mV | 0.906 mV at ss_cold | 1.008 mV at ff_hot | not measured | not measured | not measured | not met |

The settling_mismatch figure is the mean plus three sigma of 40 samples, and each offset figure is the column's \|mean\| + 3 sigma over 40 samples. The schematic offset figures are the worst of tt and ss_cold only, because the schematic run at ff_hot measured no offset row (see "Offset" below).

After extraction the rows sf_gain, swing, settling, supply_current and offset_col0 are met at every corner. The rows settling_mismatch and offset_col1 to offset_col3 are not met at ff_hot. They stay on signoff/pending, and the verdict of the extracted run is SIGNOFF OPEN. Against the sized point with the 3.6 um unit, the tile draws 8.5% more supply current at its worst corner (4.251 against 3.919 uA), which leaves 0.75 uA to the limit, and settles 0.9% faster at its worst corner, which leaves 62.7 ns to the settling row's limit.

In the same run the faults check caught both planted faults.

| fault | caught by | figure in the extracted run |
|---|---|---|
| halved_follower_width | settling | 1037.0 ns at ss_hot, trim 0, 2 of the 14 settling points over the limit |
| doubled_trim_lsb | offset_col0 | -1.825 mV at ss_cold, all 6 values (mean less and plus three sigma at three corners) outside the limit |

## Gain and swing

The transfer bench runs a reset read with pd floating, and each column's pd at the read's sample is its reset level. A bench switch then joins pd of all four columns to one source, which ramps from ground to 0.2 V above vdd in 4 ms with the row selected and the trim DACs at mid code (32). Each column's curve is taken on a 2 mV grid of its own pd and cut at its own reset level. The swing is the widest span of column voltage where dVcol/dVpd stays at or above 95% of its peak, and the gain row takes the least gain inside that span. The bench has no mismatch, and the four columns give equal figures to four digits.

| sf_gain at | schematic (V/V) | extracted (V/V) |
|---|---|---|
| tt trim=0.5 | 0.9353 | 0.9353 |
| ss_cold trim=0.5 | 0.9351 | 0.9351 |
| ss_hot trim=0.5 | 0.9357 | 0.9357 |
| ff_cold trim=0.5 | 0.9346 | 0.9347 |
| ff_hot trim=0.5 | 0.9344 | 0.9344 |
| sf_cold trim=0.5 | 0.9364 | 0.9365 |
| fs_hot trim=0.5 | 0.9345 | 0.9345 |

The gain differs between the two levels by less than 0.0001 V/V at every corner, because the ramp is slow and the extracted netlist adds only capacitance. With the body tied to col the follower's gain is set by gm against its own gds and the column's load, and it stays at 0.9344 to 0.9365 V/V at every corner.

| swing at | schematic (V) | extracted (V) |
|---|---|---|
| tt trim=0.5 | 1.056 | 1.068 |
| ss_cold trim=0.5 | 0.9131 | 0.9229 |
| ss_hot trim=0.5 | 0.9618 | 0.9716 |
| ff_cold trim=0.5 | 1.15 | 1.164 |
| ff_hot trim=0.5 | 1.203 | 1.217 |
| sf_cold trim=0.5 | 0.9772 | 0.9929 |
| fs_hot trim=0.5 | 0.9505 | 0.9584 |

The swing is 8 to 16 mV wider after extraction. At ss_cold the bottom of the span is the same in both runs (0.0904 V on the column), and the pixel's reset level, which ends the curve, is 10.7 mV higher after extraction (1.7419 V against 1.7312 V), which lifts the top of the span by 9.8 mV. The cause of the higher reset level has not been studied.

![Transfer curve at ss_cold after extraction](transfer.png)

The plot shows the worst column's transfer at ss_cold after extraction, with the span shaded above and the gain below. The vertical line at pd = 0 is the column still falling from its reset-read level after the switch has pulled pd to ground, before the ramp starts. It lies outside the span and sets no figure.

## Settling

The settle bench runs the readout sequence at its shortest timing (doc/tile.md, "Readout sequence") with pd floating from the rise of rst_n and 1 us of integration with 5 nA into every pd, and each read is held for 3 us so that its final value can be found. The final value is the line fitted over the last third of the read, which follows the droop of the column as the dark current discharges pd. The settling time runs from each edge of pre to the last exit from the 1 mV band around that line.

| settling at | schematic (ns) | extracted (ns) |
|---|---|---|
| tt cload=2p trim=0 | 775 | 817.4 |
| tt cload=2p trim=1 | 559.1 | 691.8 |
| ss_cold cload=2p trim=0 | 693.8 | 731.9 |
| ss_cold cload=2p trim=1 | 502.6 | 613.3 |
| ss_hot cload=2p trim=0 | 870.9 | 916.2 |
| ss_hot cload=2p trim=1 | 638.5 | 781.7 |
| ff_cold cload=2p trim=0 | 716 | 755 |
| ff_cold cload=2p trim=1 | 500.2 | 623.5 |
| ff_hot cload=2p trim=0 | 890.4 | 937.3 |
| ff_hot cload=2p trim=1 | 635.6 | 793.5 |
| sf_cold cload=2p trim=0 | 747.5 | 783.3 |
| sf_cold cload=2p trim=1 | 509 | 630.7 |
| fs_hot cload=2p trim=0 | 852.9 | 898.2 |
| fs_hot cload=2p trim=1 | 633.6 | 771.6 |

The reads set every figure. In the extracted run the precharges settle in 9.7 to 20.5 ns, and the signal read is the slower read at every corner, by 7.1 to 9.7 ns at code 0 and by 52 to 79 ns at code 63. The droop line falls by 0.92 to 1.00 mV/us at ff_hot and moves by less than 0.01 mV/us at tt and the cold corners. After extraction the code-0 figures are 4.8 to 5.5% slower than at schematic level and the code-63 figures 22 to 25% slower, so code 0 stays the worst code. The larger step at code 63 was also seen at the earlier points and has not been studied. The 2.6 um unit draws more current at code 63 than the 3.6 um unit did (doc/tile.md, "Calibration"), and the extracted code-63 figures are 13 to 14% below those of the sized point with the 3.6 um unit.

![Settling of the worst column at ff_hot, code 0, after extraction](settle.png)

The upper plot shows col and pd of the worst column over the whole sequence. Each precharge pulls pd down with the column through the follower's gate, and each read drags it back up. The lower plot shows the distance of the worst read from its droop line, with the last exit from the 1 mV band marked.

## Supply

The supply bench runs four back-to-back rows at the shortest timing (2.7 us a row) in the dark, with 2 pF on every column and the trim DACs at full scale. The figure is the mean current from vdd and the bias input over the rows after the first, divided by four.

| supply_current at | schematic (uA) | extracted (uA) |
|---|---|---|
| tt cload=2p trim=1 | 3.708 | 3.771 |
| ss_cold cload=2p trim=1 | 3.425 | 3.478 |
| ss_hot cload=2p trim=1 | 3.364 | 3.416 |
| ff_cold cload=2p trim=1 | 4.179 | 4.251 |
| ff_hot cload=2p trim=1 | 3.978 | 4.048 |
| sf_cold cload=2p trim=1 | 3.978 | 4.045 |
| fs_hot cload=2p trim=1 | 3.272 | 3.323 |

Extraction adds 1.5 to 1.8% at every corner. The supply-parts run splits the figure at the worst corner, ff_cold, at schematic level. There the bias sink (0.594 uA), the DAC at full scale (1.522 uA) and the reference quarter (0.145 uA) draw 2.26 uA together, under the 2.9 uA that the budget leaves for them (doc/sizing.md, "Column and supply"), and the recharge of the loads draws 1.78 uA.

## Offset

Each offset sample draws the tile's mismatch with its own seed (1 to 40) and runs the calibration routine's reset-read form on it (doc/tile.md, "Calibration"). The command bench prints each column's dark output at its chosen code less the mean of the four columns, and the row judges the mean plus and less three sigma of the 40 values of one column at each corner. The tables give the farther of the two from zero, \|mean\| + 3 sigma.

| corner | level | column 0 (mV) | column 1 (mV) | column 2 (mV) | column 3 (mV) | worst (mV) | CPU s a sample |
|---|---|---|---|---|---|---|---|
| tt | schematic (4f73e35) | 0.873 | 0.743 | 0.809 | 0.788 | 0.873 | 7.4 |
| tt | extracted (4f73e35) | 0.821 | 0.806 | 0.816 | 0.811 | 0.821 | 8.1 |
| tt | extracted (27d311b) | 0.821 | 0.825 | 0.813 | 0.840 | 0.840 | 8.3 |
| ss_cold | schematic (4f73e35) | 0.641 | 0.855 | 0.645 | 0.906 | 0.906 | 10.1 |
| ss_cold | extracted (4f73e35) | 0.752 | 0.709 | 0.743 | 0.579 | 0.752 | 12.0 |
| ss_cold | extracted (27d311b) | 0.757 | 0.708 | 0.737 | 0.575 | 0.757 | 8.2 |
| ff_hot | schematic (27d311b) | 1.026 | 0.910 | 1.022 | 0.976 | 1.026 | 7.5 |
| ff_hot | extracted (4f73e35) | 0.862 | 1.053 | 1.045 | 1.008 | 1.053 | 8.2 |
| ff_hot | extracted (27d311b) | 0.863 | 1.045 | 1.045 | 1.007 | 1.045 | 7.7 |

The lines marked 27d311b come from the clean-clone CI run of that commit, held to six cores, whose offset bench sizes its windows with the 1.0 mV allowance and starts its dc sweep from a .nodeset. Its figures move by up to 0.03 mV from those of commit 4f73e35, whose narrower windows read fewer codes in another order, and its samples at ss_cold cost 8.2 CPU s instead of 12.0. Which columns' chosen codes changed was not looked into.

After extraction every column meets the row at tt and ss_cold, and columns 1 to 3 miss it at ff_hot, where the DAC's LSB is largest. A 40-sample figure carries about 11% of standard error (doc/tile.md, "Target"), and column 3's 1.008 mV lies within that error of the limit. All 120 extracted samples calibrated, with every chosen code inside its window (codes 5 to 59) and no column out of range. The two levels differ by up to 0.33 mV in a column (column 3 at ss_cold), in both directions.

At schematic level the ff_hot run of commit 4f73e35 measured no offset row, because the calibration of sample 22 failed. Its column 3 read nearest the target at code 33, on the edge of its window 29 to 33, which the routine refuses (doc/tile.md, "Running it"). The allowance that sizes the windows was then widened from 0.6 to 1.0 mV, and `signoff sim signoff/pixel_tile.toml offset --schematic --corner ff_hot` on the clean clone of commit 27d311b calibrated all 40 samples, which gives the schematic ff_hot line of the table.

![Offset histograms after extraction](offset_histogram.png)

The histograms pool the four columns' 40 samples at each corner of the extracted run, with the limits dashed, and each title gives that corner's worst column.

![DAC transfer at the operating point after extraction](dac_transfer.png)

The DAC transfer shows each column's operating point at every code, less its level at code 0, for sample 1 at the three corners, where the span grows from about 51 to 55 mV at ss_cold to 64 to 68 mV at ff_hot and the steps shrink towards code 63.

The doubled-LSB copy of the faults check (doc/tile.md, "Doubled-LSB fault") ran the same 120 samples. Its columns, printed by the same study from that run's logs, beside the design's:

| corner | design, columns 0 to 3 (mV) | doubled copy, columns 0 to 3 (mV) | ratio of the worst columns | copy's CPU s a sample |
|---|---|---|---|---|
| tt | 0.821 0.806 0.816 0.811 | 1.398 1.836 1.472 1.647 | 2.235 | 19.0 |
| ss_cold | 0.752 0.709 0.743 0.579 | 1.825 1.593 1.438 1.457 | 2.426 | 27.4 |
| ff_hot | 0.862 1.053 1.045 1.008 | 1.662 1.953 1.616 1.930 | 1.855 | 14.0 |

Every column of the copy misses the row at every corner. To print these tables for another run, give `studies/offset_summary.py` its spec/offset folder, with the fault's copy after it.

## Settling over mismatch

The row settling_mismatch runs the settle bench on 40 mismatch samples at ss_hot and ff_hot, at trim 0 and 1, and judges the mean plus three sigma of the slowest column's settling. The mean and sigma below are formed from the two lines that values.csv holds for each place (the mean is halfway between them, and sigma a sixth of their distance).

| settling_mismatch at | schematic, mean + 3 sigma (ns) | extracted, mean (ns) | extracted, sigma (ns) | extracted, mean + 3 sigma (ns) |
|---|---|---|---|---|
| ss_hot cload=2p trim=0 | 973.0 | 945.1 | 26.8 | 1025.4 |
| ss_hot cload=2p trim=1 | 647.6 | 783.8 | 3.2 | 793.3 |
| ff_hot cload=2p trim=0 | 995.7 | 966.9 | 27.5 | 1049.4 |
| ff_hot cload=2p trim=1 | 641.1 | 793.4 | 1.7 | 798.6 |

After extraction the check reports "1049.426 ns (at most 1000) at ff_hot cload=2p trim=0, 3sigma of 40 samples; 8 values from 774.3 to 1049.4, 2 outside", so the row is not met, at code 0 at both corners. At code 0 sigma is about 27 ns, against 1.7 to 3.2 ns at code 63, and at ff_hot the mean of each sample's slowest column lies 29.5 ns above the figure without mismatch (937.3 ns). At schematic level the row is met by 4.3 ns. The row stays on signoff/pending until the sizer can estimate the rows with samples, with the column sink as a design variable.

## Cross-checks

One point of each figure was compared with a hand calculation or a second simulation at tt on the schematic, in tests/test_cross_benches.py and tests/test_offset.py (each run with `pytest -s` at commit 4f73e35). All 4 and all 14 tests passed. The offset checks calibrate sample 1 at tt, which chose codes 15, 29, 22 and 23 and left offsets of 0.412, -0.272, -0.297 and 0.156 mV.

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

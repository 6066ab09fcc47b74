# Pixel tile datasheet

These are the figures of the four-column tile at the first sizes (sizes/pixel_tile.toml), measured by the transfer, settle and supply benches in benches/ at the seven corners of the specification. Each row is judged at the conditions that the specification sets for it. The benches and their choices are described in the tile's design notes (doc/tile.md, "Benches").

Two runs made every figure on this page.

| level | command | commit |
|---|---|---|
| after extraction | `make tile`, then `signoff run signoff/pixel_tile.toml` | 44859fe |
| schematic | `signoff sim signoff/pixel_tile.toml BENCH --schematic`, once for each of transfer, settle and supply | 12930ea |

The benches, the measures and the cells are the same at both commits. The extracted tile carries the capacitance that Magic extracts from the layout, with no wire resistance. The corner tables below were printed by `python -m sweep_sizer datasheet` from the values.csv files of these runs, and the two plots were drawn by tools/bench_plots.py, which `make plots` runs, from the extracted run's waveforms.

## Summary

| row | limit | schematic, worst | after extraction, worst | status |
|---|---|---|---|---|
| sf_gain | at least 0.75 V/V | 0.8131 V/V at fs_hot | 0.8144 V/V at fs_hot | met |
| swing | at least 0.7 V | 0.7267 V at ss_cold | 0.6905 V at ss_cold | not met after extraction |
| settling | at most 1000 ns | 1529 ns at ff_hot, trim 0 | 1478 ns at ff_hot, trim 0 | not met |
| supply_current | at most 5 uA | 5.463 uA at sf_cold | 5.544 uA at sf_cold | not met |
| offset_col0 to offset_col3 | within 1 mV | not measured | not measured | no offset bench yet |

The rows that are not met stay on signoff/pending with these figures. At the first sizes the follower's body is on vss, and no follower width meets the swing and settling rows together. The next design step moves the follower into an isolated p-well with its body on col and chooses its size, the photodiode and the bias again on the settle bench.

## Gain and swing

The transfer bench forces pd of all four columns from ground to 2 mV past the pixel's own reset level, with the row selected and the trim DACs at mid code (32). The swing is the widest span of column voltage where dVcol/dVpd stays at or above 95% of its peak, and the gain row takes the least gain inside that span. The bench has no mismatch, and the four columns give equal figures to four digits.

| sf_gain at | schematic (V/V) | extracted (V/V) |
|---|---|---|
| tt trim=0.5 | 0.8194 | 0.8208 |
| ss_cold trim=0.5 | 0.818 | 0.8192 |
| ss_hot trim=0.5 | 0.8136 | 0.8152 |
| ff_cold trim=0.5 | 0.8241 | 0.8253 |
| ff_hot trim=0.5 | 0.8187 | 0.8204 |
| sf_cold trim=0.5 | 0.8196 | 0.8209 |
| fs_hot trim=0.5 | 0.8131 | 0.8144 |

| swing at | schematic (V) | extracted (V) |
|---|---|---|
| tt trim=0.5 | 0.839 | 0.8014 |
| ss_cold trim=0.5 | 0.7267 | 0.6905 |
| ss_hot trim=0.5 | 0.7898 | 0.7559 |
| ff_cold trim=0.5 | 0.8896 | 0.8465 |
| ff_hot trim=0.5 | 0.9634 | 0.921 |
| sf_cold trim=0.5 | 0.7697 | 0.7334 |
| fs_hot trim=0.5 | 0.7999 | 0.7657 |

Extraction lowers the swing by 34 to 43 mV at every corner. At ss_cold the peak gain is the same within 0.2% in both runs (0.861 and 0.862), and the reset level is 1.753 V in both, but the extracted curve reaches 95% of its peak at pd = 0.932 V instead of 0.888 V, so the span starts 30 mV higher on the column.

![Transfer curve at ss_cold after extraction](transfer.png)

The plot shows the worst column's transfer at ss_cold after extraction, with the span shaded above and the gain below. The gain keeps rising towards the reset level, so the peak that sets the 95% threshold lies at the top of the sweep.

## Settling

The settle bench runs the readout sequence at its shortest timing (doc/tile.md, "Readout sequence") with pd floating from the rise of rst_n, and each read is extended to 6 us so that its final value can be found. The final value is the line fitted over the last third of the read, which follows the droop of the column as the dark current discharges pd. The settling time runs from each edge of pre to the last exit from the 1 mV band around that line.

| settling at | schematic (ns) | extracted (ns) |
|---|---|---|
| tt cload=2p trim=0 | 1110 | 1118 |
| tt cload=2p trim=1 | 684 | 837.9 |
| ss_cold cload=2p trim=0 | 796.1 | 861.7 |
| ss_cold cload=2p trim=1 | 643.6 | 790.6 |
| ss_hot cload=2p trim=0 | 1199 | 1243 |
| ss_hot cload=2p trim=1 | 739.1 | 899.2 |
| ff_cold cload=2p trim=0 | 1067 | 1053 |
| ff_cold cload=2p trim=1 | 658 | 810.2 |
| ff_hot cload=2p trim=0 | 1529 | 1478 |
| ff_hot cload=2p trim=1 | 753.7 | 920 |
| sf_cold cload=2p trim=0 | 1121 | 1089 |
| sf_cold cload=2p trim=1 | 666.9 | 820.3 |
| fs_hot cload=2p trim=0 | 1150 | 1205 |
| fs_hot cload=2p trim=1 | 725.4 | 880.6 |

The reads set every figure. The precharges settle in 11 to 20 ns after extraction. At code 0 the reset read is the slower read by 2 to 21 ns, and at code 63 the signal read is the slower by 126 to 161 ns. The droop line falls by 0.48 mV/us at ff_hot (extracted, code 0) and by less than 0.01 mV/us at the cold corners. After extraction the code-63 figures are 21 to 23% slower than at schematic level, where the code-0 figures differ by -3 to +8%. The cause of that difference has not been studied yet.

![Settling of the worst column at ff_hot, code 0, after extraction](settle.png)

The upper plot shows col and pd of the worst column over the whole sequence. Each precharge pulls pd down with the column through the follower's gate, and each read drags it back up. The lower plot shows the distance of the worst read from its droop line, with the last exit from the 1 mV band marked.

## Supply

The supply bench runs four back-to-back rows at the shortest timing (2.7 us a row) in the dark, with 2 pF on every column and the trim DACs at full scale. The figure is the mean current from vdd and the bias input over the rows after the first, divided by four.

| supply_current at | schematic (uA) | extracted (uA) |
|---|---|---|
| tt cload=2p trim=1 | 4.763 | 4.824 |
| ss_cold cload=2p trim=1 | 4.678 | 4.691 |
| ss_hot cload=2p trim=1 | 4.357 | 4.391 |
| ff_cold cload=2p trim=1 | 5.358 | 5.442 |
| ff_hot cload=2p trim=1 | 5.081 | 5.161 |
| sf_cold cload=2p trim=1 | 5.463 | 5.544 |
| fs_hot cload=2p trim=1 | 4.141 | 4.167 |

At tt (schematic) the same bench gives 2.240 uA with the DACs at code 0 (in the cross-check run below), so the first point's DAC at full scale costs about 2.5 uA a column on average, or 2.7 uA while the row is selected. The DAC is still sized for the first point, and at full scale it draws more than the bias sink and the recharge together.

## Cross-checks

One point of each figure was compared with a hand calculation or a second simulation at tt on the schematic, in `tests/test_cross_benches.py` (run with `pytest -s` at commit 12930ea).

| figure | bench | second value | how |
|---|---|---|---|
| sf_gain | 0.8194 V/V at pd = 0.858 V | 0.8194 V/V | gm / (gm + gmbs + gds + the column's load conductance) from an operating point at the same pd |
| settling, code 0 | 1110 ns (reset read) | 1132 ns | slew integrated on a swept column with pd dragged by k = 0.530, plus a tail of 244 ns x ln(45 mV / 1 mV), with tau = C_load / (gm (1 - k) + gmbs + gds + load) |
| settling, pd forced | 527 ns on the same read | must be the smaller | the settle bench with every pd held by a source at its floating level at the end of each read |
| supply_current, code 63 | 4.763 uA | 4.594 uA | 2 pF x 1.046 V twice a row, plus the sink and DAC current of 3.167 uA for the 93% of the row that the row is selected, plus 0.1125 uA of reference |

The forced-pd twin settles 2.1 times faster than the bench, which is why the settling bench must leave pd floating.

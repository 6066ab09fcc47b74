# Pixel tile datasheet

These are the figures of the four-column tile at the sizes in sizes/pixel_tile.toml, measured by the transfer, settle and supply benches in benches/ at the seven corners of the specification. The sizes are the sized point of the recorded sizer study pixel_tile-tpe-seed1 (doc/sizing.md, "Sizer"), with a follower of 0.92/0.42 um, a photodiode of 4.3 x 7.45 um and 0.58 uA of bias. Each row is judged at the conditions that the specification sets for it. The benches and their choices are described in the tile's design notes (doc/tile.md, "Benches"), and the sizes in doc/sizing.md.

The runs below made every figure on this page. The figures of the previous point (the isolated-body point of the schematic sweep, doc/sizing.md, "Isolated-body sweep") and of the first point come from the runs that the earlier datasheets named.

| level | command | commit |
|---|---|---|
| after extraction | `make tile`, then `signoff run signoff/pixel_tile.toml`, on a clean clone | da446b5 |
| schematic | `signoff sim signoff/pixel_tile.toml BENCH --schematic` on the same clone, once for each of transfer, settle and supply | da446b5 |
| cross-checks, schematic | `build/venv/bin/python -m pytest -s tests/test_cross_benches.py` on the same clone | da446b5 |
| supply parts, schematic | `build/venv/bin/python studies/supply_parts.py ff_cold` on the same clone | da446b5 |
| previous point, after extraction | `bash .ci/run` on a clean clone with an empty HOME, which runs `make tile` and `signoff run signoff/pixel_tile.toml` | 06f051d |
| first point, after extraction | `make tile`, then `signoff run signoff/pixel_tile.toml` | 44859fe |

The runs at da446b5 use the benches as committed in benches/, which are the short-form benches (doc/tile.md, "Benches"). The previous point's run used the earlier forms of the benches, which are now the tight reference of the short-form benches, and the short-form benches hold every figure to its tolerance of that reference at every corner (doc/performance.md, "Short-form benches"). The extracted tile carries the capacitance that Magic extracts from the layout, with no wire resistance. The corner tables below were printed by `python -m sweep_sizer datasheet` from the values.csv files of the runs at da446b5, and the two plots were drawn by tools/bench_plots.py from the extracted run's waveforms (`make plots SPEC_RUNS=` that run's build/signoff/pixel_tile/spec).

## Summary

| row | limit | schematic, worst | after extraction, worst | previous point, after extraction | first point, after extraction | status |
|---|---|---|---|---|---|---|
| sf_gain | at least 0.75 V/V | 0.9327 V/V at ff_hot | 0.9327 V/V at ff_hot | 0.9352 V/V at ff_hot | 0.8144 V/V at fs_hot | met |
| swing | at least 0.7 V | 0.9212 V at ss_cold | 0.9311 V at ss_cold | 0.8996 V at ss_cold | 0.6905 V at ss_cold | met |
| settling | at most 1000 ns | 897.7 ns at ff_hot, trim 0 | 946.2 ns at ff_hot, trim 0 | 794.1 ns at ff_hot, trim 0 | 1478 ns at ff_hot, trim 0 | met |
| supply_current | at most 5 uA | 3.848 uA at ff_cold | 3.919 uA at ff_cold | 4.568 uA at ff_cold | 5.544 uA at sf_cold | met |
| offset_col0 to offset_col3 | within 1 mV | not measured | not measured | not measured | not measured | no offset bench yet |

The four binding rows that the benches measure are met at every corner after extraction. Against the previous point, the sized point draws 14% less supply current at its worst corner and settles 19% slower, which leaves 54 ns to the settling row's limit. The offset rows wait for the calibration routine and stay on signoff/pending, so the verdict of the extracted run is SIGNOFF OPEN. In the same run the faults check caught the halved-follower fault, whose copy settles in 1046.1 ns at ss_hot, trim 0, over the settling row's limit.

## Gain and swing

The transfer bench runs a reset read with pd floating, and each column's pd at the read's sample is its reset level. A bench switch then joins pd of all four columns to one source, which ramps from ground to 0.2 V above vdd in 4 ms with the row selected and the trim DACs at mid code (32). Each column's curve is taken on a 2 mV grid of its own pd and cut at its own reset level. The swing is the widest span of column voltage where dVcol/dVpd stays at or above 95% of its peak, and the gain row takes the least gain inside that span. The bench has no mismatch, and the four columns give equal figures to four digits.

| sf_gain at | schematic (V/V) | extracted (V/V) |
|---|---|---|
| tt trim=0.5 | 0.9341 | 0.9341 |
| ss_cold trim=0.5 | 0.9364 | 0.9364 |
| ss_hot trim=0.5 | 0.9349 | 0.9349 |
| ff_cold trim=0.5 | 0.9353 | 0.9353 |
| ff_hot trim=0.5 | 0.9327 | 0.9327 |
| sf_cold trim=0.5 | 0.9343 | 0.9342 |
| fs_hot trim=0.5 | 0.9351 | 0.9352 |

The gain differs between the two levels by less than 0.0001 V/V at every corner, because the ramp is slow and the extracted netlist adds only capacitance. With the body tied to col the follower's gain is set by gm against its own gds and the column's load, and it stays at 0.933 to 0.936 V/V at every corner.

| swing at | schematic (V) | extracted (V) |
|---|---|---|
| tt trim=0.5 | 1.066 | 1.078 |
| ss_cold trim=0.5 | 0.9212 | 0.9311 |
| ss_hot trim=0.5 | 0.9717 | 0.9815 |
| ff_cold trim=0.5 | 1.158 | 1.172 |
| ff_hot trim=0.5 | 1.215 | 1.228 |
| sf_cold trim=0.5 | 0.9894 | 1.005 |
| fs_hot trim=0.5 | 0.9579 | 0.9657 |

The swing is 8 to 16 mV wider after extraction. At ss_cold the bottom of the span is the same in both runs (0.0891 V on the column), and the pixel's reset level, which ends the curve, is 10.7 mV higher after extraction (1.7419 V against 1.7312 V), which lifts the top of the span by 9.8 mV. The cause of the higher reset level has not been studied.

![Transfer curve at ss_cold after extraction](transfer.png)

The plot shows the worst column's transfer at ss_cold after extraction, with the span shaded above and the gain below. The vertical line at pd = 0 is the column still falling from its reset-read level after the switch has pulled pd to ground, before the ramp starts. It lies outside the span and sets no figure.

## Settling

The settle bench runs the readout sequence at its shortest timing (doc/tile.md, "Readout sequence") with pd floating from the rise of rst_n and 1 us of integration with 5 nA into every pd, and each read is held for 3 us so that its final value can be found. The final value is the line fitted over the last third of the read, which follows the droop of the column as the dark current discharges pd. The settling time runs from each edge of pre to the last exit from the 1 mV band around that line.

| settling at | schematic (ns) | extracted (ns) |
|---|---|---|
| tt cload=2p trim=0 | 782.2 | 827.4 |
| tt cload=2p trim=1 | 656.2 | 799.5 |
| ss_cold cload=2p trim=0 | 700.5 | 741.8 |
| ss_cold cload=2p trim=1 | 592.7 | 712.3 |
| ss_hot cload=2p trim=0 | 877.7 | 924.4 |
| ss_hot cload=2p trim=1 | 747.4 | 899.6 |
| ff_cold cload=2p trim=0 | 723.3 | 766.1 |
| ff_cold cload=2p trim=1 | 588.2 | 723 |
| ff_hot cload=2p trim=0 | 897.7 | 946.2 |
| ff_hot cload=2p trim=1 | 743.9 | 911.7 |
| sf_cold cload=2p trim=0 | 753.3 | 792.3 |
| sf_cold cload=2p trim=1 | 597 | 731 |
| fs_hot cload=2p trim=0 | 860 | 906.6 |
| fs_hot cload=2p trim=1 | 738.5 | 885.2 |

The reads set every figure. In the extracted run the precharges settle in 9.7 to 20.7 ns, and the signal read is the slower read at every corner, by 4.1 to 9.9 ns at code 0 and by 62 to 89 ns at code 63. The droop line falls by 0.91 to 1.00 mV/us at ff_hot and moves by less than 0.01 mV/us at tt and the cold corners. After extraction the code-0 figures are 5 to 6% slower than at schematic level and the code-63 figures 20 to 23% slower, so code 0 stays the worst code. The larger step at code 63 was also seen at the earlier points and has not been studied.

![Settling of the worst column at ff_hot, code 0, after extraction](settle.png)

The upper plot shows col and pd of the worst column over the whole sequence. Each precharge pulls pd down with the column through the follower's gate, and each read drags it back up. The lower plot shows the distance of the worst read from its droop line, with the last exit from the 1 mV band marked.

## Supply

The supply bench runs four back-to-back rows at the shortest timing (2.7 us a row) in the dark, with 2 pF on every column and the trim DACs at full scale. The figure is the mean current from vdd and the bias input over the rows after the first, divided by four.

| supply_current at | schematic (uA) | extracted (uA) |
|---|---|---|
| tt cload=2p trim=1 | 3.424 | 3.485 |
| ss_cold cload=2p trim=1 | 3.139 | 3.191 |
| ss_hot cload=2p trim=1 | 3.124 | 3.177 |
| ff_cold cload=2p trim=1 | 3.848 | 3.919 |
| ff_hot cload=2p trim=1 | 3.675 | 3.745 |
| sf_cold cload=2p trim=1 | 3.578 | 3.643 |
| fs_hot cload=2p trim=1 | 3.071 | 3.122 |

Extraction adds 1.7 to 1.9% at every corner. The supply-parts run splits the figure at the worst corner, ff_cold, at schematic level. There the bias sink, the DAC at full scale and the reference quarter draw 1.93 uA together, under the 2.9 uA that the budget leaves for them (doc/sizing.md, "Column and supply"), and the recharge of the loads draws 1.79 uA.

## Cross-checks

One point of each figure was compared with a hand calculation or a second simulation at tt on the schematic, in `tests/test_cross_benches.py` (run with `pytest -s` at commit da446b5). All four tests passed.

| figure | bench | second value | how |
|---|---|---|---|
| sf_gain | 0.9341 V/V at pd = 0.738 V | 0.9343 V/V | gm / (gm + gds + the column's load conductance) from an operating point at the same pd, where gmbs carries no signal current because the body is on col |
| settling, code 0 | 782 ns (signal read) | 788 ns | slew of 176 ns integrated on a swept column with pd dragged by k = 0.070, plus a tail of 166.8 ns x ln(the remaining step / 1 mV), with tau = C_load / (gm (1 - k) + gds + load) and k from the follower's gate-source and gate-body capacitance on pd |
| settling, pd forced | 725 ns on the same read | must be the smaller | the settle bench with every pd held by a source at its floating level at the end of each read |
| supply_current, code 63 | 3.424 uA | 3.314 uA | 2 pF x 1.128 V twice a row, plus the sink and DAC current of 1.617 uA for the 93% of the row that the row is selected, plus 0.145 uA of reference |

The forced-pd twin settles 7% faster than the bench, where the first point's settled 2.1 times faster in the cross-checks at commit 12930ea. The follower's gate is small against the 29 fF photodiode, so k is 0.07 here against 0.53 at the first point.

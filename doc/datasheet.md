# Pixel tile datasheet

These are the figures of the four-column tile at the isolated-body sizes (sizes/pixel_tile.toml), measured by the transfer, settle and supply benches in benches/ at the seven corners of the specification. Each row is judged at the conditions that the specification sets for it. The benches and their choices are described in the tile's design notes (doc/tile.md, "Benches"), and the sizes in doc/sizing.md.

Two runs made every figure on this page, and the first point's figures come from the runs that the earlier datasheet named.

| level | command | commit |
|---|---|---|
| after extraction | `bash .ci/run` on a clean clone with an empty HOME, which runs `make tile` and `signoff run signoff/pixel_tile.toml` | 06f051d |
| schematic | `signoff sim signoff/pixel_tile.toml BENCH --schematic`, once for each of transfer, settle and supply | 722b2a3 |
| first point, after extraction | `make tile`, then `signoff run signoff/pixel_tile.toml` | 44859fe |

These runs used the earlier forms of the benches, which are now their tight reference: the transfer bench's dc sweep (benches/reference/transfer.sp) and the settle and supply benches at reltol 1e-5, a 2 ns maximum step and 6 us reads. The short-form benches that replaced them hold every figure to its tolerance of that reference at every corner (doc/performance.md, "Short-form benches"), where the worst figures of a sign-off run with the short benches stand beside those of this page. The layout, the benches and the measures are the same at 06f051d and 722b2a3. The later commit renders the column's folded devices as one instance a finger, which changes only the schematic netlists (doc/sizing.md, "Schematic and extracted figures"). The extracted tile carries the capacitance that Magic extracts from the layout, with no wire resistance. The corner tables below were printed by `python -m sweep_sizer datasheet` from the values.csv files of these runs, and the two plots were drawn by tools/bench_plots.py from the extracted run's waveforms (`make plots SPEC_RUNS=` that run's build/signoff/pixel_tile/spec).

## Summary

| row | limit | schematic, worst | after extraction, worst | first point, after extraction | status |
|---|---|---|---|---|---|
| sf_gain | at least 0.75 V/V | 0.9352 V/V at ff_hot | 0.9352 V/V at ff_hot | 0.8144 V/V at fs_hot | met |
| swing | at least 0.7 V | 0.8917 V at ss_cold | 0.8996 V at ss_cold | 0.6905 V at ss_cold | met |
| settling | at most 1000 ns | 749.2 ns at ff_hot, trim 0 | 794.1 ns at ff_hot, trim 0 | 1478 ns at ff_hot, trim 0 | met |
| supply_current | at most 5 uA | 4.497 uA at ff_cold | 4.568 uA at ff_cold | 5.544 uA at sf_cold | met |
| offset_col0 to offset_col3 | within 1 mV | not measured | not measured | not measured | no offset bench yet |

The four binding rows that the benches measure are met at every corner after extraction. The swing at ss_cold rose from 0.6905 V to 0.8996 V, and the worst settling fell from 1478 ns to 794.1 ns. The offset rows wait for the calibration routine and stay on signoff/pending, so the verdict is SIGNOFF OPEN.

## Gain and swing

The transfer bench forces pd of all four columns from ground to 2 mV past the pixel's own reset level, with the row selected and the trim DACs at mid code (32). The swing is the widest span of column voltage where dVcol/dVpd stays at or above 95% of its peak, and the gain row takes the least gain inside that span. The bench has no mismatch, and the four columns give equal figures to four digits.

| sf_gain at | schematic (V/V) | extracted (V/V) |
|---|---|---|
| tt trim=0.5 | 0.9366 | 0.9366 |
| ss_cold trim=0.5 | 0.9369 | 0.9369 |
| ss_hot trim=0.5 | 0.9362 | 0.9362 |
| ff_cold trim=0.5 | 0.9361 | 0.9361 |
| ff_hot trim=0.5 | 0.9352 | 0.9352 |
| sf_cold trim=0.5 | 0.9377 | 0.9377 |
| fs_hot trim=0.5 | 0.9362 | 0.9362 |

The gain is the same at both levels to all printed digits, because the transfer of these runs is a DC sweep and the extracted netlist adds only capacitance. With the body tied to col the follower's gain is set by gm against its own gds and the column's load, and it stays at 0.935 to 0.938 V/V at every corner.

| swing at | schematic (V) | extracted (V) |
|---|---|---|
| tt trim=0.5 | 1.033 | 1.041 |
| ss_cold trim=0.5 | 0.8917 | 0.8996 |
| ss_hot trim=0.5 | 0.9343 | 0.9402 |
| ff_cold trim=0.5 | 1.129 | 1.139 |
| ff_hot trim=0.5 | 1.176 | 1.184 |
| sf_cold trim=0.5 | 0.9583 | 0.9681 |
| fs_hot trim=0.5 | 0.9206 | 0.9265 |

The swing is 6 to 10 mV wider after extraction. At ss_cold the bottom of the span is the same in both runs (0.0927 V on the column), and the pixel's reset level, which ends the sweep, is 7 mV higher after extraction (1.7393 V against 1.7323 V), which lifts the top of the span by 7.9 mV. The cause of the higher reset level has not been studied.

![Transfer curve at ss_cold after extraction](transfer.png)

The plot shows the worst column's transfer at ss_cold after extraction, with the span shaded above and the gain below.

## Settling

The settle bench runs the readout sequence at its shortest timing (doc/tile.md, "Readout sequence") with pd floating from the rise of rst_n, and each read is extended to 6 us so that its final value can be found. The final value is the line fitted over the last third of the read, which follows the droop of the column as the dark current discharges pd. The settling time runs from each edge of pre to the last exit from the 1 mV band around that line.

| settling at | schematic (ns) | extracted (ns) |
|---|---|---|
| tt cload=2p trim=0 | 656.4 | 696.2 |
| tt cload=2p trim=1 | 558.2 | 675.1 |
| ss_cold cload=2p trim=0 | 590.4 | 626 |
| ss_cold cload=2p trim=1 | 512.1 | 604.8 |
| ss_hot cload=2p trim=0 | 736.7 | 779.6 |
| ss_hot cload=2p trim=1 | 640.2 | 766.2 |
| ff_cold cload=2p trim=0 | 601.6 | 638.8 |
| ff_cold cload=2p trim=1 | 499 | 605.4 |
| ff_hot cload=2p trim=0 | 749.2 | 794.1 |
| ff_hot cload=2p trim=1 | 627.9 | 767.8 |
| sf_cold cload=2p trim=0 | 629.5 | 663.7 |
| sf_cold cload=2p trim=1 | 521.6 | 622.1 |
| fs_hot cload=2p trim=0 | 717.9 | 760.5 |
| fs_hot cload=2p trim=1 | 628.4 | 750.6 |

The reads set every figure. The precharges settle in 11 to 21 ns after extraction. The signal read is the slower read at every corner, by 4 to 10 ns at code 0 and by 52 to 72 ns at code 63. The droop line falls by 0.92 to 0.99 mV/us at ff_hot and by less than 0.01 mV/us at the cold corners. After extraction the code-0 figures are 5 to 6% slower than at schematic level and the code-63 figures 18 to 22% slower, so code 0 stays the worst code. The larger step at code 63 was also seen at the first point and has not been studied.

![Settling of the worst column at ff_hot, code 0, after extraction](settle.png)

The upper plot shows col and pd of the worst column over the whole sequence. Each precharge pulls pd down with the column through the follower's gate, and each read drags it back up. The lower plot shows the distance of the worst read from its droop line, with the last exit from the 1 mV band marked.

## Supply

The supply bench runs four back-to-back rows at the shortest timing (2.7 us a row) in the dark, with 2 pF on every column and the trim DACs at full scale. The figure is the mean current from vdd and the bias input over the rows after the first, divided by four.

| supply_current at | schematic (uA) | extracted (uA) |
|---|---|---|
| tt cload=2p trim=1 | 3.98 | 4.041 |
| ss_cold cload=2p trim=1 | 3.678 | 3.729 |
| ss_hot cload=2p trim=1 | 3.619 | 3.671 |
| ff_cold cload=2p trim=1 | 4.497 | 4.568 |
| ff_hot cload=2p trim=1 | 4.234 | 4.303 |
| sf_cold cload=2p trim=1 | 4.218 | 4.281 |
| fs_hot cload=2p trim=1 | 3.558 | 3.608 |

The parts of the worst figure are given in doc/sizing.md ("Supply"). At ff_cold the bias sink, the DAC at full scale and the reference quarter draw 2.59 uA together at schematic level, under the 2.9 uA that the budget leaves for them, and the recharge of the loads draws 1.75 uA.

## Cross-checks

One point of each figure was compared with a hand calculation or a second simulation at tt on the schematic, in `tests/test_cross_benches.py` (run with `pytest -s` at commit 722b2a3).

| figure | bench | second value | how |
|---|---|---|---|
| sf_gain | 0.9366 V/V at pd = 0.776 V | 0.9369 V/V | gm / (gm + gds + the column's load conductance) from an operating point at the same pd; gmbs carries no signal current with the body on col |
| settling, code 0 | 656 ns (signal read) | 656 ns | slew integrated on a swept column with pd dragged by k = 0.080, plus a tail of 132.8 ns x ln(the remaining step / 1 mV), with tau = C_load / (gm (1 - k) + gds + load) and k from the follower's gate-source and gate-body capacitance on pd |
| settling, pd forced | 601 ns on the same read | must be the smaller | the settle bench with every pd held by a source at its floating level at the end of each read |
| supply_current, code 63 | 3.980 uA | 3.849 uA | 2 pF x 1.098 V twice a row, plus the sink and DAC current of 2.185 uA for the 93% of the row that the row is selected, plus 0.2 uA of reference |

The forced-pd twin settles only 8% faster than the bench, where the first point's settled 2.1 times faster, because the narrow follower's gate is small against the 26 fF photodiode (k = 0.08 against 0.53).

# First sizes of the pixel tile

The sizes in sizes/pixel_tile.toml are the tile's first point. They come from hand analysis and the schematic studies in studies/, and the sizer will later replace them with a recorded study. This page explains how each group was chosen and what the first point gives at schematic level. Figures after extraction come with the benches of the specification's rows.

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
| trim DAC | trim_bits | 6 |
| trim unit | trim_unit_w / trim_unit_l | 0.42 / 2.25 um |
| trim switch | trim_switch_w / trim_switch_l | 0.42 / 0.15 um |
| bias input | ibias | 0.45 uA |

## Follower

The follower's inversion level was chosen before any sizing, on swing, conversion gain, pitch and mismatch. Its width also decides whether the halved-width fault can be seen in settling, and that outcome is reported rather than steered.

**Swing.** The top of the column output is the reset level less the follower's gate-source voltage with body effect. The bottom of the linear span is set by the body effect itself. The follower's gain, gm/(gm + gmb + gds), rises with the source voltage because the body factor falls, so the peak gain sits at the top of the output and the gain drops under 95% of that peak about 0.7 V lower, near 0.2 V of output at ss_cold. A wider follower at the same current runs deeper in weak inversion, needs less gate-source voltage and moves the top up. In the follower window study (earlier sizes, trim units of 0.42/1.68 um, pd swept to vdd), the swing at ss_cold grew from 0.53 to 0.55 V at 0.84 um to 0.68 to 0.69 V at 8 um. No width reached 0.7 V there, which is why the trim units were made longer (below).

**Conversion gain.** The follower's gate loads the photodiode node. In the same study the node capacitance grew from 8.7 fF at 0.84 um to 14.6 fF at 8 um, so the conversion gain fell from 15.4 to 9.3 uV per electron. These figures leave out the junction capacitance of the devices on pd, because the schematic carries no junction areas, so the extracted tile will read lower. Conversion gain is a printed stretch row, while swing is a binding row whose margin at ss_cold is small, so swing decides.

**Pitch.** An 8 um follower fits the 10 um pixel as two fingers of 4 um, with its sources on the column line and the shared drain under the row select. A third finger does not fit under the n-well, and the generator stops with an error if a size asks for one.

**Mismatch.** With about 4.5 mV um for the threshold, an 8/0.5 follower has a sigma near 2.2 mV against 6.4 mV for 1/0.5, so the trim DAC needs a third of the span.

The follower therefore runs in weak to moderate inversion, at a gm/Id of about 22 per volt at the mid-code current. The cost is the one DR-1 describes. Halving its width added only 6% to settling in the study (557 ns against 590 ns at ss_hot and 0.5 uA), so the halved-width fault is unlikely to fail the settling row. The fault will be run and its result reported when its entry is added with the sizer.

## Column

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

## First point at schematic level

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

The specification's benches (doc/datasheet.md) disagree with the study in two places. The settle bench leaves pd floating, so the follower's gate is dragged with the column, and the slowest settling at schematic level is 1529 ns at ff_hot and code 0, against the study's 706 ns with pd held at vdd. The supply bench counts the DAC at full scale for the whole selected time and the recharge at the simulated read levels, and gives 5.46 uA at sf_cold at schematic level, against the study's estimate of 4.47 uA. The swing and gain agree with the study at schematic level (0.727 V and 0.813 V/V at their worst corners). After extraction the swing at ss_cold falls to 0.690 V. The first point therefore misses the swing, settling and supply rows, and the isolated-body follower is the next design step.

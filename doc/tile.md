# Pixel tile

The tile holds four columns. Each column is one pixel drawn directly above its column circuit, and the four columns sit side by side at a pitch of 10 um. The pixel holds the photodiode, a PMOS hard reset, the source follower in an isolated p-well with its body on col, and a PMOS row select on the follower's drain side. The column circuit holds a quarter of the shared bias reference, a MOS capacitor on the bias gate line, the bias sink, the precharge switch and a 6-bit binary-weighted trim DAC.

Every size comes from sizes/pixel_tile.toml. `make netlists` renders the SPICE templates in cells/ with those sizes into build/cells/, and `make layout` runs the Magic generators in layout/ on the same values (build/sizes.tcl) to write build/gds/. A patched size therefore changes the schematic and the layout together.

## Devices

| cell | device | kind | connection (d g s b) |
|---|---|---|---|
| pixel | XD0 photodiode | diode_pw2nd_05v5 | anode vss, cathode pd |
| pixel | XRST reset | pfet_01v8 | pd rst_n vdd vdd |
| pixel | XSEL row select | pfet_01v8 | dr sel_n vdd vdd |
| pixel | XSF follower | nfet_01v8 | dr pd col col |
| column | XREF reference quarter | nfet_01v8 | ibias ibias vss vss |
| column | XDECAP bias line capacitor | nfet_01v8 | vss ibias vss vss |
| column | XBIAS bias sink | nfet_01v8 | col ibias vss vss |
| column | XPRE precharge | nfet_01v8 | col pre vss vss |
| column | XSW0 to XSW5 trim switches | nfet_01v8 | col trimK tailK vss |
| column | XUk_n trim units, 2^k on bit k | nfet_01v8 | tailK ibias vss vss |

The four reference quarters share the ibias input, so the tile's reference is four times one quarter, and each sink carries the ibias current times the sink's W/L over the whole reference's (12/0.5 against 4 x 3/0.5, so one times ibias). The trim units are mirrored from the same line. The sizes and how they were chosen are in doc/sizing.md. The follower is drawn as one finger with its width across the p-well hole, and the column's wide devices are folded into fingers of at most 2 um, which LVS merges back into one device each.

Every transistor in the rendered netlists carries its drain and source junction areas and perimeters (ad, as, pd, ps), which sweep_sizer/geometry.py computes from the same finger geometry that the generators draw (contact columns 0.29 um long, the column's folds and the trim unit rows). Schematic-level figures therefore include the junction capacitance that extraction finds. tests/test_geometry.py draws the pixel and the column, extracts them with Magic and compares the junction area and perimeter on every net that holds no tap, where Magic's values agree exactly.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| ibias | input | bias current, sunk into the tile |
| rst_n | input | pixel reset, active low, shared by the row |
| sel_n | input | row select, active low, shared by the row |
| pre | input | column precharge, active high, shared by the columns |
| pd0 to pd3 | analog | photodiode nodes, for the bench's photocurrent source and probes |
| col0 to col3 | output | column outputs |
| trim0_0 to trim3_5 | input | trim code of each column, bit 0 first |

The row select is active low because it is a PMOS (see the design review table, second review, case 1). Every port is labelled on metal in the top cell. The row lines (vdd, vss, rst_n, sel_n) are metal1 across the top of the tile, the column lines (vss, ibias, pre) are metal1 across the columns, each col is a metal2 line from the follower to the column circuit, and each trim input is a metal3 track that ends at the lower edge of its column.

## Readout sequence

A row is read with correlated double sampling. The column is precharged low before each sample, so the follower always drives a rising edge and the bias sink then sets the final value.

| phase | rst_n | sel_n | pre | shortest time |
|---|---|---|---|---|
| integrate | 1 | 1 | 0 | |
| precharge | 1 | 1 | 1 | 0.1 us |
| signal read | 1 | 0 | 0 | 1 us |
| reset | 0 | 0 | 0 | 0.5 us |
| precharge | 1 | 1 | 1 | 0.1 us |
| reset read | 1 | 0 | 0 | 1 us |

The order of the edges that end the reset phase matters. rst_n must rise first, and sel_n and pre must change at least 10 ns after it. If sel_n and pre move first, the column is pulled to vss while pd is still held at vdd, pd then floats, and the reset read lifts it with the column through the follower's gate capacitance. At schematic level this put pd 279 mV (tt) and 245 mV (ss_cold) above its value in the right order, and moved the reset sample by 243 mV and 212 mV (the reset order study in doc/studies.md). Those runs had a 1/0.5 follower. With the first sizes (8/0.5), the reset order cross-check in doc/studies.md puts pd at 2.47 V during the reset read in the wrong order, where the reset PMOS's drain junction conducts, and pd ends 311 mV above the right order. With rst_n first, gaps of 0, 2, 5 and 10 ns gave the same pd within 0.2 mV, so the 10 ns gap is a margin for slow row lines rather than a measured need. Every bench and the datasheet use this order.

After reset, pd settles above vdd by the reset switch's charge injection and feedthrough (the reset level in doc/sizing.md), and the transfer bench sweeps pd up to that level.

## Trim and calibration

Each column's trim code adds binary-weighted unit currents to its bias sink, which raises the follower's gate-source voltage and lowers the column output. Code 0 leaves the sink alone and code 63 adds every unit. Six bits are drawn, and each unit is one 0.42/2.6 um transistor mirrored from the bias line (column.trim_unit_instances counts the transistors of a unit and is 1). Because every code changes the follower's current, its transconductance and with it the LSB fall as the code rises, and the DAC's steps are not monotonic in every column: the units' mismatch can make a carry into a higher bit a step of the wrong sense.

## Calibration

The calibration routine trims every column of a row to one target in the dark and keeps, for each column, the code whose dark output is nearest the target. It never assumes that the steps are monotonic. The dark output is the column at the end of a reset read of the readout sequence, 1 us after the precharge with 2 pF on col, which is the sample a column converter takes. The routine is sweep_sizer/calibrate.py, and it has two forms.

| form | reads | decides on | used by |
|---|---|---|---|
| operating point | every code at the operating point, with pd held at vdd through the reset and the row selected, all four columns at one code, in one dc sweep of a code source (benches/offset_op.sp) | operating points | the prediction of the reset-read form, the range and target studies, and the sizer's search later |
| reset read | one transient (benches/offset.sp) of reads, each after its own reset at the read's codes: the target's code, then a window of codes around each column's predicted code | reset reads | the offset bench under sign-off, and a tile's controller |

A reset read and an operating point are not the same thing. The reset switch's feedthrough lifts pd by about 28 mV at tt, and the column follows by 0.97 of that, so the reset read sits about 27 mV above the operating point, and the lift differs between columns by a few tenths of a millivolt. The operating-point form therefore only predicts, and the reset reads decide.

### Running it

1. Set every column to code 0 (the target's code), reset, precharge and take the reset read of each column. The target is the four columns' mean less the step, 26.3 mV.
2. Predict each column's code as the code whose operating point is nearest the target formed the same way from the operating points at code 0.
3. Read each column over a window around its predicted code, one reset read a code, the four columns stepping through their windows together. A window is at least 2 codes either side of the predicted code, and wider where another code's operating point lies within 1.0 mV of the nearest code's distance from the target, because a reset read may order the codes differently. The feedthrough's spread between columns is about 0.6 mV at three sigma, and across the carry into the top bit the reset reads of a schematic sample at ff_hot (seed 22) preferred code 33 where the operating points put code 31 0.9 mV nearer the target, which failed that sample with a 0.6 mV allowance. A window ends at code 0 or 63.
4. Keep, for each column, the code of the window whose reset read is nearest the target.

A code chosen on a window's edge fails the calibration, because a nearer code may lie outside the window. Where that edge is code 0 or 63, the column is reported as out of range with its code instead, because its target lies beyond what the DAC can reach. Every reset read of the window follows its own reset at that code, because the charge that the reset leaves on pd depends on the column's level during the reset.

The window and the step are in the sizes file's [calibration] section (window = 2 is the least half width, step_mv = 26.3), so the schematic, the layout and the routine read the same file.

### Target

The target is a fixed step below the mean of the four columns with every code at 0. It does not move with the DAC's unit current, so a DAC whose unit current is wrong moves the columns' codes and leaves its larger LSB in the residual. A target at the four columns' mean at mid code moves with the unit current and hides part of that fault.

The step is half the DAC's span at ss_cold, the offset corner with the least span, from the mean levels at code 0 and code 63 of the extracted tile without mismatch (52.64 mV there, so 26.3 mV, as `studies/calibration_target.py` prints it at commit dde19ed). That puts the target in the middle of the window where no column reaches an end of the DAC. It is never chosen by scanning the offset bench's own samples, which picks noise. The range study (`studies/calibration_target.py`) reads every code at the operating point on the extracted tile for the offset bench's seeds (1 to 40) and a second set that the bench never uses (41 to 80), and gives the range on both sides of each target in units of one column's sigma (a column less the mean of four at code 0):

| corner | seeds | span (mV) | column sigma (mV) | clip-free steps (mV) | fixed step: below / above (sigma) | mid-code mean: below / above (sigma) |
|---|---|---|---|---|---|---|
| tt | 1-40 | 59.31 | 7.34 | 18.0 to 35.4 | 3.58 / 4.50 | 4.94 / 3.15 |
| tt | 41-80 | 58.93 | 7.10 | 18.3 to 40.9 | 3.71 / 4.60 | 5.07 / 3.23 |
| ss_cold | 1-40 | 52.88 | 7.38 | 18.0 to 28.9 | 3.56 / 3.60 | 4.34 / 2.82 |
| ss_cold | 41-80 | 52.49 | 7.13 | 18.4 to 34.3 | 3.69 / 3.67 | 4.46 / 2.90 |
| ff_hot | 1-40 | 66.56 | 7.29 | 18.1 to 42.9 | 3.61 / 5.52 | 5.62 / 3.51 |
| ff_hot | 41-80 | 66.20 | 7.06 | 18.1 to 48.4 | 3.72 / 5.65 | 5.77 / 3.61 |

The span is the fall of the four columns' mean from code 0 to code 63, averaged over the samples. The clip-free steps are those for which no column of any sample of the set needs a code beyond either end. These are the figures of `build/venv/bin/python studies/calibration_target.py --reads` at commit f873a4e on the build machine, which also ran the offset bench on reset reads for both kinds of target on both seed sets (480 samples):

With the fixed step every offset corner keeps at least 3.5 sigma to both ends of the DAC on both seed sets. The mean at mid code leaves only 2.8 to 2.9 sigma above it at ss_cold, where the added current compresses the upper codes, and the operating-point form clipped one column on the bench's seeds at tt and at ss_cold. The fixed step is therefore the target on both counts: range, and a target that does not follow the unit current.

| target | corner | seeds | columns 0 to 3, \|mean\| + 3 sigma (mV) | worst (mV) | columns out of range | failed samples |
|---|---|---|---|---|---|---|
| fixed step | tt | 1-40 | 0.821 0.806 0.816 0.811 | 0.821 | 0 | 0 |
| fixed step | tt | 41-80 | 0.803 0.822 0.902 0.821 | 0.902 | 0 | 0 |
| fixed step | ss_cold | 1-40 | 0.752 0.709 0.743 0.579 | 0.752 | 0 | 0 |
| fixed step | ss_cold | 41-80 | 0.676 0.840 0.859 0.812 | 0.859 | 0 | 0 |
| fixed step | ff_hot | 1-40 | 0.862 1.053 1.045 1.008 | 1.053 | 0 | 0 |
| fixed step | ff_hot | 41-80 | 0.965 0.885 0.921 1.044 | 1.044 | 0 | 0 |
| mid-code mean | tt | 1-40 | 0.787 0.848 0.817 0.876 | 0.876 | 1 | 0 |
| mid-code mean | tt | 41-80 | 0.592 0.661 0.769 0.605 | 0.769 | 0 | 0 |
| mid-code mean | ss_cold | 1-40 | 0.593 1.094 0.765 0.908 | 1.094 | 1 | 0 |
| mid-code mean | ss_cold | 41-80 | 0.678 0.696 0.738 0.687 | 0.738 | 0 | 0 |
| mid-code mean | ff_hot | 1-40 | 0.684 0.685 0.837 0.939 | 0.939 | 0 | 1 |
| mid-code mean | ff_hot | 41-80 | 0.842 0.813 0.794 0.762 | 0.842 | 0 | 0 |

The fixed step reaches 1.053 mV at ff_hot on the bench's seeds and 1.044 mV on the second set, and meets the rows with their 0.9 mV band only at ss_cold. The mid-code mean's residual is smaller where it works, because it trims near mid code, where the added current has made the LSB smaller, but it put one column out of range at tt and at ss_cold on the bench's seeds (1.094 mV at ss_cold), and one of its samples at ff_hot failed when a reset read chose code 52 on the edge of the window 48 to 52. Neither target meets the rows at every corner on both sets at this LSB. On the nominal design's merits, range on both sides and no clipped column, the fixed step is kept. The fixed step's samples took 7.4 to 14.0 CPU s each, with 6 to 8 reads a transient.

A 40-sample three-sigma figure carries about 11% of standard error, and a change of a few tens of microvolts in one read can move a column whose codes nearly tie by one LSB, so the same seeds read under other tolerances move the worst column by about 0.1 mV (doc/performance.md, "Offset bench").

### Span

With the 0.42/3.6 um unit of the sized point the DAC's span at ss_cold was too narrow for 3.5 sigma of the column offset on both sides of any target. The unit's length was shortened by the least that widens the span enough, on 0.1 um steps of the 3.6, 2.9 and 2.6 um tried. `studies/calibration_target.py --unit-length L --corners ss_cold` at commit dd8da65 renders the schematic with each length and reads every code of the 80 samples at ss_cold:

| unit length (um) | span (mV) | column sigma, seeds 1 to 80 (mV) | half the span (sigma) |
|---|---|---|---|
| 3.6 | 42.37 | 7.49 | 2.83 |
| 2.9 | 49.12 | 7.49 | 3.28 |
| 2.6 | 52.74 | 7.49 | 3.52 |

On the extracted tile the 2.6 um unit spans 52.64 mV at ss_cold, 59.08 mV at tt and 66.37 mV at ff_hot without mismatch (the same run), and at schematic level the DAC draws 1.27 uA at code 63 at tt, where the 3.6 um unit drew 0.96 uA (the current test of tests/test_doubled_trim_lsb.py, which prints the design's current, run at both lengths). Two units still fit a row, so the column's height is unchanged.

The wider span raised the LSB, and the residual with it. The offset rows are met at tt and ss_cold, and three of the four columns miss at ff_hot (up to 1.053 mV), where the LSB is largest (doc/datasheet.md, "Offset"). The DAC's unit, its bits and the follower's length are sized together in the whole-tile sizing, and the offset rows stay on signoff/pending with their figures until then.

### Temperature

The codes sit on static pins, while the correction of a current-ratio DAC grows with absolute temperature. `studies/calibration_drift.py` calibrates 20 samples at tt and 27 C on the extracted tile, holds their codes and reads them again from -20 C to 85 C (a run of commit f873a4e on the build machine):

| temperature (C) | worst column, \|mean\| + 3 sigma (mV) | largest move of one column from 27 C (mV) |
|---|---|---|
| -20 | 0.947 | 0.472 |
| 0 | 0.889 | 0.294 |
| 27 | 0.951 | 0 |
| 50 | 1.171 | 0.311 |
| 85 | 1.810 | 0.919 |

The held codes move a column by up to 0.3 mV over 23 C either way and by 0.9 mV at 85 C, growing faster on the hot side, as a current-ratio correction does. The residual at 27 C already takes 0.95 mV of the 1 mV row in these 20 samples, so the worst column reaches the row's limit at 32.1 C, 5.1 C above the calibration. Run the calibration again after the die's temperature has moved by 5 C from where it last ran. That figure grows as the residual shrinks, and it is to be taken again once the whole-tile sizing has set the DAC.

### Doubled-LSB fault

tests/faults/doubled_trim_lsb.patch writes every unit transistor twice (column.trim_unit_instances = 2), which doubles the DAC's current at code 63 to 1.98 to 2.00 times the design's at tt, ss_cold and ff_hot (tests/test_doubled_trim_lsb.py). A doubled width would not do, because the kit's threshold shift grows as the width falls, so it raises the current only 1.4 to 1.8 times. The faults check plants the copy and runs offset_col0 over the 120 samples. Column 0 was fixed before any run, because the four columns are alike by design. In the clean-clone CI run of commit 4f73e35 the entry caught the fault at -1.825 mV at ss_cold. The four columns of the copy, printed by `studies/offset_summary.py` from that run's logs, against the design's in the same run:

| corner | design, columns 0 to 3 (mV) | design, worst | doubled copy, columns 0 to 3 (mV) | doubled copy, worst | ratio of the worst |
|---|---|---|---|---|---|
| tt | 0.821 0.806 0.816 0.811 | 0.821 | 1.398 1.836 1.472 1.647 | 1.836 | 2.235 |
| ss_cold | 0.752 0.709 0.743 0.579 | 0.752 | 1.825 1.593 1.438 1.457 | 1.825 | 2.426 |
| ff_hot | 0.862 1.053 1.045 1.008 | 1.053 | 1.662 1.953 1.616 1.930 | 1.953 | 1.855 |

Every column of the copy misses the row at every corner, the least by 0.398 mV (column 0 at tt). The fixed step does not follow the doubled unit current, so the copy's codes halve and its residual grows with its LSB. The copy's samples cost 14 to 27 CPU s each against 8 to 12 for the design's, because its column holds twice the units. In a rerun of one of its ss_cold samples with ngspice's usage report, its dc sweep took 6130 Newton iterations over the 64 codes and needed dynamic gmin stepping at 30 of them.

## Layout

The generators paint every device and wire directly with Magic's sky130 layers and run Magic's DRC in its full style before they write the GDS, so a size that does not fit stops the build with the rule that failed. Wells and substrate are tied inside each cell. Every row of the column circuit sits on a substrate tap strip on vss. The tile is drawn flat from the same procedures, with the ports renamed for each column.

The pixel's left part is one deep n-well 3.7 um wide, covered by n-well 0.4 um beyond its edge and 1.03 um inside it, which leaves a p-well hole 1.64 um wide above the vss rail. The follower sits across the hole with its source towards the bottom, and a p-tap under it is joined to the source and wired to col, so the hole is the column line. The row select and the reset sit in the n-well above the hole, tied to vdd by an n-tap on the rail. The photodiode is a plain n+ region in the substrate p-well to the right of the n-well, 0.34 um from this pixel's n-well and from the next pixel's, contacted at one corner. A substrate tap under the vss rail ties the p-well. Pixels abut at 10 um, which puts neighbouring deep n-wells exactly the 6.3 um apart that dnwell.3 asks.

The generator stops with an error when a size does not fit, and the sizes reader (sweep_sizer/sizes.py) holds the same bounds, so a sizes file that the layout cannot draw fails before anything is built.

| key | greatest value (um) | set by |
|---|---|---|
| follower_w | 0.96 | the 1.64 um hole less 0.34 um to the n-well on each side (diff/tap.9) |
| follower_l | 3.16 | the row select's n-well above the hole (diff/tap.8) |
| photodiode_width | 4.82 | the pitch less the 4.5 um n-well and 0.34 um to each n-well (diff/tap.9) |
| photodiode_height | 8.9 | the pixel height less the n+ implant's enclosure |

A photodiode taller than about 7.3 um runs under the metal1 row lines at the top of the pixel, which shade it.

| cell | width (um) | height (um) |
|---|---|---|
| pixel | 10.0 | 10.0 |
| column | 10.0 | 84.16 |
| pixel_tile | 40.0 | 94.16 |

![pixel layout](pixel.png)

![pixel tile layout](pixel_tile.png)

The two pictures are made from build/gds/ by `$PYTHON_EXE tools/layout_png.py build/gds/CELL.gds doc/CELL.png`, where `$PYTHON_EXE` is a Python with the klayout module.

The pixel pitch and the column pitch are both 10 um, so each column circuit lies exactly under its pixel. The sizes are the bounding boxes of build/gds/*.gds from `make layout` on the sizes of sizes/pixel_tile.toml, and agree with the areas that `signoff run signoff/pixel_tile.toml` reports in the clean-clone CI run of commit 06f051d (pixel.area_um2 = 100, column.area_um2 = 841.6, pixel_tile.area_um2 = 3766.4). The column grew from 68.7 um at the first sizes because the longer trim units fit two to a row instead of three. The stretch rows pixel_width and pixel_height read 10 um in the same run.

## Benches

The benches in benches/ are plain ngspice decks. `signoff run` runs them on the extracted tile at every corner of the specification, and the cross-check tests run them on the schematic. Each bench writes its waveforms with wrdata, and `python -m sweep_sizer measure BENCH FOLDER` turns them into the figures that the specification's rows name. The conditions vdd, cload and trim are .param lines that the rows set. The trim condition is a fraction of full scale, which benches/trim.spice turns into the code floor(trim x 63 + 0.5) on all four columns, so 0.5 is code 32. The bias current comes from build/benches/operating.spice, which `make netlists` renders from the sizes file. The 2 pF loads, the photocurrent sources and the forcing source belong to the benches and are never part of a cell.

| bench | what it runs | figures |
|---|---|---|
| transfer | reset, precharge and reset read with pd floating, whose pd at the read's sample (1 us into the read) is each column's reset level. A bench switch then joins every pd to one source, which ramps from 0 V to 0.2 V above vdd in 4 ms with the row selected, no precharge and 2 pF on every column. | swing and sf_gain of the worst column, each column's curve taken on a 2 mV grid of its own pd and cut at its own reset level |
| settle | reset, 1 us of integration with 5 nA into every pd, precharge, signal read, reset, precharge and reset read at the shortest timing, each read held for 3 us, with pd floating from the rise of rst_n | settle_time over every transition and column, each read's droop |
| supply | a reset, then four back-to-back dark rows of 2.7 us | column_current, with its vdd and bias shares |

The photocurrent flows only during the integration, so each read sees only the diode's dark current and settles onto its droop line. At tt the 5 nA pulse lowers pd by about 0.36 V, which puts the signal read inside the swing.

The transfer is a slow transient rather than a dc sweep. ngspice, in the HSPICE compatible mode that sign-off uses, solves a whole operating point from the junctions' initial values at every point of a dc sweep, with a matrix reorder each time, so the dc sweep with the second tile that the reset level needed took about 18 iterations a point (doc/performance.md). The ramp takes about 3 iterations a point and no reorder, and one tile gives both the reset level and the curve. At 0.5 mV/us the column lags pd by tens of microvolts, nearly the same at every point of the span (doc/performance.md), so the curve's slope is the dc gain to within the tolerances below. The switch is a bench element like the loads and the photocurrent sources.

Each bench's tolerances were chosen by `studies/bench_tolerances.py` against a tight reference at every corner, at schematic level and after extraction (doc/performance.md, "Short-form benches"). The reference is the earlier form of each bench: benches/reference/transfer.sp, a dc sweep in 2 mV steps with a second tile for the reset level, and the settle and supply benches at reltol 1e-5 with a 2 ns maximum step and 6 us reads. The benches hold the figures to these tolerances of the reference:

| figure | tolerance |
|---|---|
| sf_gain | 0.5% |
| swing | 2 mV |
| each column's reset level | 1 mV |
| settle_time | 1% |
| column_current | 0.5% |

The swing moves in whole sweep steps, about 1.9 mV of column voltage, whenever a change moves a reset level across a point of the 2 mV grid, so its tolerance admits one step and the reset level is held as well.

Each edge of pre starts a judged transition. A rising edge starts a precharge and a falling edge starts a read, which is a reset read when rst_n fell since the last read. A transition's window ends 2 ns before the next edge of any control, so that the next edge is not counted in it. A reset read must move its column by 10 mV or more, because a reset always lifts the column from the precharge to its reset level, so a reset read that does not move means a stuck column. A signal read after a bright integration may leave the column within millivolts of the precharge, and a precharge may find its column already low, so both are measured at any step, and a step that never leaves the band takes no time. A read still fails when it leaves the band after its final line starts to be fitted, or when that line rises by more than a quarter of the band across the fit, because a read rises from its precharge while the droop that the line stands for is small, so such a column is still settling. The rule has two known gaps, listed as misses in tests/test_measures.py. On a column that droops by about 1 mV/us, a slow tail of a few millivolts only flattens the falling line, so a small read that never settles gets a figure instead of failing. And the line fitted over the last microsecond of a 3 us read takes up part of a slow small tail, so a 3 mV read that settles at 1000 ns reads about 557 ns (about 932 ns with 6 us reads). At the specification's rows the reads move the column by hundreds of millivolts, and their figures held to 1% of the 6 us reads in the tolerance study (doc/performance.md). The column also rises during the reset phase, because the row stays selected while pd is held at vdd. That rise is not judged, because pd is held and nothing is sampled then.

The supply bench runs in the dark, where the read levels, and with them the recharge of the loads, are highest. The first row starts from the operating point, so the mean leaves it out and runs over the three rows after it.

## Build and sign-off

`make test` runs the unit tests, builds the tile and runs `signoff run signoff/pixel_tile.toml` whole. The README gives the time that `bash .ci/run` took on a clean clone with an empty HOME. In that run, DRC, LVS and extraction pass for pixel, column and pixel_tile, and the spec check measures sf_gain, swing, settling and supply_current at the seven corners, settling_mismatch over 40 samples at ss_hot and ff_hot, and the four offset rows over 40 samples at tt, ss_cold and ff_hot, all on the extracted tile. The faults check plants the halved follower width and the doubled trim unit in copies and expects the settling row and offset_col0 to fail. What is not met, and the parts of the plan that are not built yet, are listed on signoff/pending, so the verdict is SIGNOFF OPEN. The datasheet (doc/datasheet.md) gives every figure at schematic level and after extraction.

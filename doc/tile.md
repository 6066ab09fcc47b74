# Pixel tile

The tile holds four columns. Each column is one pixel drawn directly above its column circuit, and the four columns sit side by side at a pitch of 10 um. The pixel holds the photodiode, a PMOS hard reset, the source follower in an isolated p-well with its body on col, and a PMOS row select on the follower's drain side. The column circuit holds a quarter of the shared bias reference, a MOS capacitor on the bias gate line, the bias sink, the precharge switch and a 7-bit binary-weighted trim DAC whose least significant bit is half a unit.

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
| column | XSW0 to XSW6 trim switches | nfet_01v8 | col trimK tailK vss |
| column | XU0_n half units of bit 0 | nfet_01v8 | tail0 ibias vss vss |
| column | XUk_n trim units, 2^(k-1) on bit k from 1 | nfet_01v8 | tailK ibias vss vss |

The four reference quarters share the ibias input, so the tile's reference is four times one quarter, and each sink carries about the ibias current times the sink's W/L over the whole reference's at equal lengths (15.2/0.5 against 4 x 3/0.5, so about 1.27 times ibias). The sink's drain sits near the read level while the reference's sits at its gate, so at ff_hot a 12/0.5 um sink carried 1.14 times ibias ("Settling over mismatch"), and a sink of another length mirrors another multiple, because the kit's threshold falls with length ("The reference and the trim DAC"). The trim units are mirrored from the same line. The sizes and how they were chosen are in doc/sizing.md. The follower is drawn as one finger with its width across the p-well hole, and the column's wide devices are folded into fingers of at most 2 um, which LVS merges back into one device each.

Every transistor in the rendered netlists carries its drain and source junction areas and perimeters (ad, as, pd, ps), which sweep_sizer/geometry.py computes from the same finger geometry that the generators draw (contact columns 0.29 um long, the column's folds and the trim unit rows). Schematic-level figures therefore include the junction capacitance that extraction finds. tests/test_geometry.py draws the pixel and the column, extracts them with Magic and compares the junction area and perimeter on every net that holds no tap, where Magic's values agree exactly.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| ibias | input | bias current, 0.58 uA sunk into the tile from a current source; every figure is for that whole current in the pin |
| rst_n | input | pixel reset, active low, shared by the row |
| sel_n | input | row select, active low, shared by the row |
| pre | input | column precharge, active high, shared by the columns |
| pd0 to pd3 | analog | photodiode nodes, for the bench's photocurrent source and probes |
| col0 to col3 | output | column outputs |
| trim0_0 to trim3_6 | input | trim code of each column, bit 0 first |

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

Each column's trim code adds binary-weighted unit currents to its bias sink, which raises the follower's gate-source voltage and lowers the column output. Code 0 leaves the sink alone and code 127 adds every unit. Seven bits are drawn, and each unit is one 0.42/2.6 um transistor mirrored from the bias line (column.trim_unit_instances counts the transistors of a unit and is 1). Bit 0 is half a unit, one 0.42/5.65 um transistor (column.trim_lsb_l), and bit k above it holds 2^(k-1) units, so code 127 carries 63.5 units, about the 63 of the earlier 6-bit DAC, with half its LSB. The length of the half unit was chosen on a 0.05 um grid so that bit 0 carries half of bit 1's current at tt at schematic level (`studies/trim_lsb.py`). Because every code changes the follower's current, its transconductance and with it the LSB fall as the code rises, and the DAC's steps are not monotonic in every column: the units' mismatch can make a carry into a higher bit a step of the wrong sense.

## Calibration

The calibration routine trims every column of a row to one target in the dark and keeps, for each column, the code whose dark output is nearest the target. It never assumes that the steps are monotonic. The dark output is the column at the end of a reset read of the readout sequence, 1 us after the precharge with 2 pF on col, which is the sample a column converter takes. The routine is sweep_sizer/calibrate.py, and it has two forms.

| form | reads | decides on | used by |
|---|---|---|---|
| operating point | the codes at the operating point, with pd held at vdd through the reset and the row selected, all four columns at one code, in dc sweeps of a code source (benches/offset_op.sp): every code in the range and target studies, and in the offset bench codes 0 to 2 and the even codes, the odd codes filled in from bit 0's own step (doc/performance.md, "Offset bench") | operating points | the prediction of the reset-read form, the range and target studies, and the sizer's search later |
| reset read | one transient (benches/offset.sp) of reads, each after its own reset at the read's codes: the target's code, then a window of codes around each column's predicted code | reset reads | the offset bench under sign-off, and a tile's controller |

A reset read and an operating point are not the same thing. The reset switch's feedthrough lifts pd by about 28 mV at tt, and the column follows by 0.97 of that, so the reset read sits about 27 mV above the operating point, and the lift differs between columns by a few tenths of a millivolt. The operating-point form therefore only predicts, and the reset reads decide.

Every read that the routine decides on carries the tile's own noise, as a controller's reads on a chip do (see "Read noise" below). A single reset read has about 0.44 to 0.61 mV rms of noise, more than half the LSB, so the routine averages 64 reads at every code it reads. Each of them follows its own reset, so their kTC charges are independent.

### Running it

1. Set every column to code 0 (the target's code), reset, precharge and take the reset read of each column, 64 times, and average them. The target is the four columns' mean less the step, 24.9 mV.
2. Predict each column's code as the code whose operating point is nearest the target formed the same way from the operating points at code 0. Each operating point is also an average of 64 reads.
3. Read each column over a window around its predicted code, 64 reset reads a code, the four columns stepping through their windows together. A window is at least 2 codes either side of the predicted code, and wider on the side of every other code whose operating point lies within an allowance of the nearest code's distance from the target, so that every such code lies at least one code inside the window's edge, because a reset read may order the codes differently and the averaged reads still carry some noise. Each side is widened for its own codes alone. The allowance is 1.0 mV for the order plus four standard deviations of the difference between two codes' averaged reads (0.43 mV at ff_hot). The feedthrough's spread between columns is about 0.6 mV at three sigma, and across the carry into the top bit of the 6-bit DAC the reset reads of a schematic sample at ff_hot (seed 22) preferred a code 0.9 mV farther from the target than the operating points' nearest, which failed that sample with a 0.6 mV allowance. A window ends at code 0 or 127.
4. Keep, for each column, the code of the window whose averaged reset read is nearest the target.

A code chosen on a window's edge fails the calibration, because a nearer code may lie outside the window. Where that edge is code 0 or the top code, the column is reported as out of range with its code instead, because its target lies beyond what the DAC can reach. Every reset read of the window follows its own reset at that code, because the charge that the reset leaves on pd depends on the column's level during the reset.

The window, the step and the reads a code are in the sizes file's [calibration] section (window = 2 is the least half width, step_mv = 24.9, reads = 64), so the schematic, the layout and the routine read the same file.

### Read noise

The offset bench (`python -m sweep_sizer offset`) draws the noise of every read that the routine decides on from the tile's own noise at the sample's corner. The operating-point deck, after its dc sweep, sets every column to mid code and runs three small-signal analyses on the same circuit:

| figure | analysis | state |
|---|---|---|
| pd's capacitance while the reset is on | .noise of pd from 1 kHz to 1 THz, C = kT over its mean square | reset on, row selected |
| pd's capacitance and the gain from pd to col in a read | .ac of a test current into pd at 50 kHz | reset off, pd held by a noiseless 1 Gohm, 2 pF on col |
| the column's own noise | .noise of col from 10 kHz to 10 GHz | reset off, as above |

The reset leaves a charge of sqrt(kT C) rms on pd, which reaches col through the conversion gain, q times the gain over pd's capacitance in the read. The column's own noise (follower, sink, trim units and row select into 2 pF) adds to it. Slower noise moves the reads of one calibration together, so it is left out. Each reset read carries both, and each operating point the column's noise alone. The draws come from a generator fixed by the sample's seed and corner, so a sample draws the same noise in every run, and each column's offset is its noiseless reset read at the chosen code less the mean of the four. The bench prints the figures of the noise beside the codes. On the extracted tile at the present sizes (`signoff sim` of the offset bench at commit fddc37a, sample 1, column 0):

| corner | pd with the reset on (fF) | conversion gain (uV/e) | kTC at col (mV rms) | column (mV rms) | one read (mV rms) | mean of 64 (mV rms) |
|---|---|---|---|---|---|---|
| tt | 30.6 | 6.54 | 0.460 | 0.202 | 0.502 | 0.063 |
| ss_cold | 34.6 | 5.75 | 0.395 | 0.199 | 0.442 | 0.055 |
| ff_hot | 26.2 | 7.70 | 0.547 | 0.274 | 0.612 | 0.077 |

The noise figures are checked at schematic level at tt (tests/test_offset.py). kT/C agrees with pd's capacitance from an ac run at 100 MHz within 15% (28.9 against 25.9 fF, because the kit's reset channel puts about 10% less than kT/C on pd), the conversion gain with the column's step after a 4 nA by 1 us charge in a read, less a dark read, within 3% (6.90 against 6.85 uV/e), and the column's noise with its own spectrum summed over the band.

To see how much the figure of one run of 40 samples owes to its draw, `build/venv/bin/python studies/offset_noise.py FOLDER --draws 300` calibrates every sample of a run folder again on the same windows with 300 other draws of the noise, from the sample records that the bench writes (sample.json), and prints the worst column's median and its 10% and 90% points.

### Target

The target is a fixed step below the mean of the four columns with every code at 0. It does not move with the DAC's unit current, so a DAC whose unit current is wrong moves the columns' codes and leaves its larger LSB in the residual. A target at the four columns' mean at mid code moves with the unit current and hides part of that fault.

The step is half the DAC's span at ss_cold, the offset corner with the least span, from the mean levels at code 0 and the top code of the extracted tile without mismatch, and it is set again whenever the sizes change. At the first study's sizes the span was 52.64 mV there, so the step was 26.3 mV (`studies/calibration_target.py` at commit dde19ed). At the present sizes, with the 7-bit DAC, it is 49.73 mV, so the step is 24.9 mV (see "Range at the present sizes" below). That puts the target in the middle of the window where no column reaches an end of the DAC. It is never chosen by scanning the offset bench's own samples, which picks noise. The range study (`studies/calibration_target.py`) reads every code at the operating point on the extracted tile for the offset bench's seeds (1 to 40) and a second set that the bench never uses (41 to 80), and gives the range on both sides of each target in units of one column's sigma (a column less the mean of four at code 0). At the first study's sizes, with the 6-bit DAC:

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

The two tables above are of the first study's sizes, at which the step was chosen.

### Range at the present sizes

`build/venv/bin/python studies/calibration_target.py` on the extracted tile of commit a3dc89c (whose netlists the step and reads of fddc37a leave as they are), with build/extracted holding the netlists of its `signoff run --only drc,lvs,pex`, printed spans without mismatch of 55.63 mV at tt, 49.73 mV at ss_cold and 62.16 mV at ff_hot, and with the 24.9 mV step:

| corner | seeds | span (mV) | column sigma (mV) | clip-free steps (mV) | fixed step: below / above (sigma) | mid-code mean: below / above (sigma) | operating-point form, worst \|mean\| + 3 sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1-40 | 55.47 | 6.93 | 18.4 to 37.9 | 3.59 / 4.41 | 4.73 / 3.27 | 0.559 |
| tt | 41-80 | 55.38 | 7.36 | 14.9 to 36.7 | 3.38 / 4.14 | 4.45 / 3.08 | 0.480 |
| ss_cold | 1-40 | 49.58 | 6.96 | 18.4 to 32.1 | 3.58 / 3.55 | 4.18 / 2.94 | 0.474 |
| ss_cold | 41-80 | 49.49 | 7.39 | 15.0 to 30.9 | 3.37 / 3.33 | 3.93 / 2.77 | 0.400 |
| ff_hot | 1-40 | 61.99 | 6.91 | 18.3 to 44.4 | 3.60 / 5.37 | 5.34 / 3.63 | 0.524 |
| ff_hot | 41-80 | 61.90 | 7.33 | 14.7 to 43.2 | 3.40 / 5.05 | 5.03 / 3.42 | 0.463 |

The smaller follower of the present sizes (0.42 against 0.46 um2 of gate at the second study's point) widened the column sigma to 6.9 to 7.4 mV, and the span did not follow. The step leaves 3.5 sigma on both sides on the bench's seeds, but only 3.33 to 3.40 sigma on seeds 41 to 80, where no column of the 80 samples was out of range. 3.5 sigma on both sides of that set needs a span of about 51.7 mV at ss_cold, about 4% more, which a shorter trim unit gives, at the cost of a larger LSB. The unit is to be sized with the bits and the follower in the whole-tile sizing.

A 40-sample three-sigma figure carries about 11% of standard error, and a change of a few tens of microvolts in one read can move a column whose codes nearly tie by one LSB, so the same seeds read under other tolerances move the worst column by about 0.1 mV (doc/performance.md, "Offset bench").

### Span

With the 0.42/3.6 um unit of the sized point the DAC's span at ss_cold was too narrow for 3.5 sigma of the column offset on both sides of any target. The unit's length was shortened by the least that widens the span enough, on 0.1 um steps of the 3.6, 2.9 and 2.6 um tried. `studies/calibration_target.py --unit-length L --corners ss_cold` at commit dd8da65 renders the schematic with each length and reads every code of the 80 samples at ss_cold:

| unit length (um) | span (mV) | column sigma, seeds 1 to 80 (mV) | half the span (sigma) |
|---|---|---|---|
| 3.6 | 42.37 | 7.49 | 2.83 |
| 2.9 | 49.12 | 7.49 | 3.28 |
| 2.6 | 52.74 | 7.49 | 3.52 |

On the extracted tile the 2.6 um unit spans 52.64 mV at ss_cold, 59.08 mV at tt and 66.37 mV at ff_hot without mismatch (the same run), and at schematic level the DAC draws 1.27 uA at code 63 at tt, where the 3.6 um unit drew 0.96 uA (the current test of tests/test_doubled_trim_lsb.py, which prints the design's current, run at both lengths). Two units still fit a row, so the column's height is unchanged.

The wider span raised the LSB, and the residual with it. At the first study's sizes the offset rows were met at tt and ss_cold, and three of the four columns missed at ff_hot (up to 1.053 mV in the clean-clone CI run of 4f73e35), where the LSB is largest. Once the routine's reads carried the tile's own noise, the 6-bit DAC's quantisation alone (0.6 to 1.0 mV at three sigma) left no room for the noise of its decisions, so bit 0 became a half unit at the same span ("Trim and calibration").

### Temperature

The codes sit on static pins, while the correction of a current-ratio DAC grows with absolute temperature. `studies/calibration_drift.py --supplies 1.8 1.71` calibrates 20 samples at tt, 27 C and 1.8 V on the extracted tile on noiseless reads, holds their codes and reads them again from -20 C to 85 C at 1.8 V and at 1.71 V, the specification's lowest supply (a run at commit bdaf8a6 on the build machine, on the tile that `signoff run` extracted from the layout, which no commit since a3dc89c has changed):

| temperature (C) | worst column at 1.8 V, \|mean\| + 3 sigma (mV) | largest move of one column at 1.8 V (mV) | worst column at 1.71 V (mV) | largest move of one column at 1.71 V (mV) |
|---|---|---|---|---|
| -20 | 0.975 | 0.503 | 1.073 | 0.643 |
| 0 | 0.881 | 0.305 | 0.943 | 0.446 |
| 27 | 0.815 | 0 | 0.830 | 0.134 |
| 50 | 0.895 | 0.322 | 0.849 | 0.190 |
| 85 | 1.352 | 0.918 | 1.246 | 0.792 |

Each move is from the same column's offset at 27 C and 1.8 V. The held codes move a column by up to 0.3 mV over 23 C either way at 1.8 V and by 0.9 mV at 85 C, growing faster on the hot side, as a current-ratio correction does. At 1.8 V the worst column of these 20 samples reaches the row's limit at 58.0 C, 31.0 C above the calibration, and stays inside it down to -20 C. At 1.71 V it reaches the limit at -8.8 C, 35.8 C below the calibration, and fails the row at -20 C with 1.073 mV and at 85 C with 1.246 mV. Run the calibration again after the die's temperature has moved by 30 C from where it last ran, which on these samples, interpolated linearly between the temperatures run, keeps the worst column inside the row at both supplies. The figures come from noiseless reads of 20 samples at tt, and the supply's highest value, 1.89 V, was not run.

### Doubled-LSB fault

tests/faults/doubled_trim_lsb.patch writes every unit transistor twice, the half units of bit 0 too (column.trim_unit_instances = 2), which doubles the DAC's current at the top code to 1.98 to 2.00 times the design's at tt, ss_cold and ff_hot (tests/test_doubled_trim_lsb.py). A doubled width would not do, because the kit's threshold shift grows as the width falls, so it raises the current only 1.4 to 1.8 times. The faults check plants the copy and runs offset_col1 over the 120 samples. The offset row holds every column, and the four columns are alike by design, so a copy that misses the row in any column has missed it. Column 1 is the copy's worst column in the runs below.

With the half-unit bit, the copy's LSB is the LSB of the earlier 6-bit DAC, whose noiseless residual met the rows. Its figures, from `signoff sim signoff/pixel_tile.toml offset --corner C --samples 40` on the copy of commit 4542eb5 and on the design at the same commit, are as follows. The clean-clone CI run of commit 60a5f7f gave the same figures.

| corner | design, columns 0 to 3 (mV) | design, worst | doubled copy, columns 0 to 3 (mV) | doubled copy, worst | ratio of the worst |
|---|---|---|---|---|---|
| tt | 0.517 0.435 0.439 0.707 | 0.707 | 0.742 0.873 0.807 0.810 | 0.873 | 1.235 |
| ss_cold | 0.544 0.521 0.435 0.412 | 0.544 | 0.703 0.632 0.869 0.807 | 0.869 | 1.597 |
| ff_hot | 0.552 0.570 0.489 0.490 | 0.570 | 0.953 1.098 0.791 1.033 | 1.098 | 1.926 |

Column 1 of the copy reads 1.098 mV at ff_hot and column 3 reads 1.033 mV, where column 0 meets the row at every corner (0.953 mV at ff_hot). The faults check catches the copy on column 1 at ff_hot, where its mean less three sigma is -1.098 mV and its mean plus three sigma 1.002 mV, 2 of the row's 6 values outside the limit (the clean-clone CI run of 783cd68). The catch is 0.098 mV, a tenth of the limit, in one column at one corner. A change that moves the copy's worst column off column 1, or brings it inside the row, leaves the entry not caught, and the faults check then fails. The design is not made weaker to catch it. The copy's samples took 48 to 55 CPU s each on average at a corner against 25 to 35 for the design's in these runs, which shared the machine with each other, because its column holds twice the units.

## Settling over mismatch

A read ends when the follower has brought col to its final line, and the follower carries the current that the column's sink and DAC draw from col. A column's settling therefore follows its column current. Over mismatch that current has two parts. The four reference quarters set the bias line for all four sinks, so the reference's mismatch moves the four columns together (the common part). Each sink's own mismatch moves its column alone (the column's own part). The specification's settling_mismatch row judges the mean plus three sigma of the slowest column over 40 samples, so both parts reach it.

`studies/settling_mismatch_cause.py` measures both parts and the settling that they cause at schematic level at ff_hot and trim 0, where the row has the least margin. Through the batch runner, with the kit's mismatch sections and seeds 1 to 40, three decks at a time, it runs:

1. A probe on every seed. The probe is a copy of the settle bench, written into the run folder, that solves the operating point at code 0 and at code 63 before its transient. There it prints each column's sink and DAC drain currents and col, which sits at the reset level (about vdd less 0.58 V, because the reset is on and the row selected). The transient is then run at code 0 as in the bench.
2. The settle bench itself on the same seeds. The probe's settling must equal the bench's on every seed, so that the currents and the settling of a sample come from one draw.
3. The probe without mismatch at ibias times 0.9, 0.95, 1, 1.05 and 1.1, for the settling's sensitivity to the column current, d(settle)/settle per d(I)/I.

It does this for the committed sizes and for the sink and the reference quarter at twice their gate area with W/L kept (bias 17.0/0.71 um and reference quarter 4.25/0.71 um), set by an override of the sizes table. Run it with

    build/venv/bin/python studies/settling_mismatch_cause.py [--seeds N] [--sizings committed "doubled area"]

It exits with 1 when a run fails, a figure is missing, or the probe's settling differs from the bench's by more than 0.05 ns on any seed. The figures below come from that command, run with its defaults at commit 40a535f on the committed sizes/pixel_tile.toml. The study itself was not committed yet, and the working tree also held uncommitted changes of other work, none of them to the sizes, the cells, the settle bench or the settle measure. The run took 493 CPU s of ngspice, 170 s on three cores.

A sigma in percent is of the mean column current. The common part and each column's own part add in squares to one column's sigma.

| column current over mismatch, at the operating point | committed sizes | doubled area |
|---|---|---|
| column current at code 0 (uA) | 0.6631 | 0.5937 |
| one column's sigma at code 0 (%) | 4.93 | 3.88 |
| common part at code 0 (%) | 3.61 | 2.75 |
| each column's own part at code 0 (%) | 3.35 | 2.74 |
| col at code 0 (V) | 1.313 | 1.320 |
| column current at code 63 (uA) | 1.9790 | 1.4189 |
| one column's sigma at code 63 (%) | 3.62 | 2.94 |
| common part at code 63 (%) | 3.35 | 2.58 |
| each column's own part at code 63 (%) | 1.38 | 1.41 |
| DAC's share at code 63 (uA) | 1.3220 | 0.8289 |
| sigma of the sink's share at code 63 (%) | 4.94 | 3.89 |
| sigma of the DAC's share at code 63 (%) | 3.45 | 2.71 |
| col at code 63 (V) | 1.247 | 1.269 |

| ibias, without mismatch | committed, column current (uA) | committed, settling (ns) | doubled area, column current (uA) | doubled area, settling (ns) |
|---|---|---|---|---|
| x 0.9 | 0.5966 | 968.4 | 0.5351 | 1062.6 |
| x 0.95 | 0.6293 | 927.6 | 0.5645 | 1018.3 |
| x 1 | 0.6620 | 890.4 | 0.5939 | 977.7 |
| x 1.05 | 0.6947 | 856.5 | 0.6233 | 940.4 |
| x 1.1 | 0.7273 | 825.4 | 0.6527 | 906.1 |

| settle bench, 40 samples (ns) | committed sizes | doubled area |
|---|---|---|
| each column's mean, columns 0 to 3 | 893.4 887.6 892.8 890.2 | 980.5 982.3 977.4 975.9 |
| each column's sigma, columns 0 to 3 | 26.1 26.8 35.1 38.8 | 25.5 29.3 26.2 29.2 |
| one column's sigma | 32.1 | 27.6 |
| common part | 23.5 | 19.8 |
| each column's own part | 22.0 | 19.2 |
| slowest column, mean | 915.4 | 999.1 |
| slowest column, sigma | 26.8 | 22.2 |
| slowest column, mean + 3 sigma | 995.7 | 1065.5 |
| largest difference of the probe from the bench | 0.000 | 0.000 |

The prediction multiplies the sensitivity over ibias times 0.95 to 1.05 by the settling and the current sigma at ibias times 1. The slope and the correlation over the samples are taken over the 160 columns of the probe's samples, with each column's settling against its current at code 0.

| prediction from the current | committed sizes | doubled area |
|---|---|---|
| sensitivity over ibias x 0.95 to 1.05 | -0.807 | -0.803 |
| sensitivity, least squares over ibias x 0.9 to 1.1 | -0.807 | -0.802 |
| one column's settling sigma, predicted (ns) | 35.4 | 30.5 |
| common part, predicted (ns) | 26.0 | 21.6 |
| each column's own part, predicted (ns) | 24.1 | 21.5 |
| slowest column, mean + 3 sigma, predicted from each sample's currents (ns) | 1004.5 | 1074.1 |
| slope of log settling on log current over the samples | -0.738 | -0.728 |
| correlation of log settling with log current over the samples | -1.000 | -1.000 |
| samples whose slowest column draws the least current | 40 of 40 | 40 of 40 |

The slowest column's 995.7 ns equals the figure that the Pixel tile datasheet ("Settling over mismatch") gives for the row at schematic level at ff_hot and trim 0, which indicates that the study draws the same 40 samples as sign-off.

### Reading

The column current's mismatch explains the spread. In all 40 samples the slowest column is the one that draws the least current, and over the 160 columns log settling follows log current with a correlation of -1.000 to three places, so the mismatch of the other devices, the follower's among them, leaves no visible trace at this corner. One column's current has a sigma of 4.93% at code 0. Through the sensitivity of the ibias sweep, -0.807, that predicts 35.4 ns of settling sigma against the 32.1 ns measured. The prediction runs 10% high because the settling follows the current over the samples with a slope of -0.738, 9% flatter than over the ibias sweep, and with that slope the same current sigma gives 0.738 x 890.4 ns x 4.93% = 32.4 ns. A change of ibias moves the whole bias line and not only the column current, and this study does not separate the two. A 40-sample sigma also carries about 11% of standard error.

The common part is as large as each column's own part (3.61% against 3.35% at code 0), as the areas predict, because the four reference quarters hold 6 um2 of gate, as much as one sink. It moves all four columns together, so it passes whole into the slowest column. Its 23.5 ns of settling sigma is most of the slowest column's 26.8 ns. Each column's own part, 22.0 ns, mainly raises the slowest column's mean, to 915.4 ns against 890.4 ns without mismatch. A larger sink alone would leave the reference's part in place. At code 63 the DAC adds 1.32 uA from the same bias line, so each column's own part falls to 1.38% of the larger current while the common part stays at 3.35%. This study does not run trim 1, where the datasheet gives a settling sigma of only 1.7 to 3.2 ns after extraction, and why the common part leaves so little there is not shown here.

Twice the gate area at the same W/L lowers one column's current sigma from 4.93% to 3.88%, a factor of 0.79 where area scaling gives 0.71, which the samples' error allows. The slowest column's settling sigma falls from 26.8 to 22.2 ns, and what mismatch adds to the settling without mismatch (the slowest column's mean plus three sigma less the settling at ibias times 1) falls from 105.3 to 87.8 ns. The longer devices mirror less current, though. Without mismatch the 0.5 um sink carries 1.14 times ibias at its operating point and the 0.71 um sink 1.02 times, so the column current falls by 10% (0.5939 against 0.6620 uA), the settling without mismatch rises from 890.4 to 977.7 ns, and the slowest column's mean plus three sigma rises from 995.7 to 1065.5 ns. At the same ibias the doubled area therefore makes the row worse. To help the row it needs ibias raised by about 11.5% to give back the column current, which costs supply current and was not run.

### The sizer's estimate

A search can't run 40 settle runs a corner for each candidate, so the sizer holds the row through an estimate that costs one more operating-point deck and one settle run a corner and code (sweep_sizer/estimate.py). The column-current bench (benches/column_current.sp) holds the four columns' shares of the bias mirror (cell column_bias: the reference quarter, the decoupling and the sink, written from the column cell's own lines) on one ibias line with each column line at vdd - 0.6 V, and solves 40 mismatch samples in one ngspice process, each parsed afresh after `setseed` with its number. From the samples it takes the least of the four columns' currents in each sample, and the mean of that less three sigma, as a fraction of the mean column current. The settle bench then runs once without mismatch at ibias scaled by that fraction, and its settling is the estimate. Because the least column's current includes the reference's part, which moves all four columns, and each sink's own part, the estimate follows both. The column-current bench leaves out the DAC, whose 63 units a column would make each sample about ten times dearer to parse, so the same fraction serves code 63, where it is pessimistic.

`studies/settling_estimate.py` compares the estimate with the row's own statistic from 40 samples of the settle bench at schematic level (seeds 1 to 40, as sign-off draws them). For the sizes before this change (committed at 40a535f) and for the sized point of this change, it gave:

| point | sizes | nominal (ns) | one column's current sigma (%) | least column's fraction | estimate (ns) | 40-sample mean + 3 sigma (ns) | bench / estimate |
|---|---|---|---|---|---|---|---|
| ss_hot, trim 0 | 40a535f | 870.9 | 5.09 | 0.831 | 1007.1 | 973.0 | 0.966 |
| ff_hot, trim 0 | 40a535f | 890.4 | 5.07 | 0.832 | 1031.0 | 995.7 | 0.966 |
| ss_hot, trim 1 | 40a535f | 638.5 | 5.09 | 0.831 | 720.5 | 647.6 | 0.899 |
| ff_hot, trim 1 | 40a535f | 635.6 | 5.07 | 0.832 | 719.3 | 641.1 | 0.891 |
| ss_hot, trim 0 | sized point | 796.0 | 4.61 | 0.845 | 903.2 | 886.3 | 0.981 |
| ff_hot, trim 0 | sized point | 816.1 | 4.60 | 0.845 | 927.2 | 909.5 | 0.981 |
| ss_hot, trim 1 | sized point | 668.3 | 4.61 | 0.845 | 744.3 | 677.7 | 0.911 |
| ff_hot, trim 1 | sized point | 667.7 | 4.60 | 0.845 | 746.3 | 674.1 | 0.903 |

The estimate lies 2 to 3% above the bench at code 0 and 10% above at code 63. At code 63 the settling follows the bias far more than the column current, so a lower ibias overstates the spread. Against extraction, the extracted tile's 40-sample figure at 40a535f was 1.018 times the estimate at code 0 (1049.4 against 1031.0 ns at ff_hot) and 1.10 to 1.11 times at code 63 (798.6 against 719.3 ns at ff_hot, 793.3 against 720.5 ns at ss_hot). The bands on the row in sizing/pixel_tile.toml (5% at code 0, 15% at code 63) cover that with room for the spread between designs. Each estimate cost 16 to 19 CPU s of ngspice for both corners and codes, against about 500 CPU s for the 160 runs of the bench. The one-column sigma of the column-current bench agrees with Pelgrom's rule at the mirror's own gm/Id (5.07% against 5.17% at ff_hot, tests/test_estimate.py).

### The reference and the trim DAC

The reference's part cannot be taken down by growing the reference with the sink, because the DAC's units mirror the same bias line. `studies/reference_dac.py` holds the four columns' lines at vdd - 0.6 V and prints each column's current at code 0 and code 63 for a few sizes of the sink and the reference quarter, at schematic level without mismatch. Run on the committed sizes/pixel_tile.toml at commit 40a535f (with the working tree of this change), it gave:

| sink, reference quarter (um) | DAC at code 63, tt (uA) | ss_cold | ff_hot | bias line at tt (V) |
|---|---|---|---|---|
| 12/0.5, 3/0.5 (committed) | 1.281 | 1.219 | 1.317 | 0.519 |
| 24/0.5 or 48/2, reference kept | 1.281 | 1.219 | 1.317 | 0.519 |
| 24/0.5, 6/0.5 (twice the width) | 0.675 | 0.630 | 0.703 | 0.489 |
| 17/0.71, 4.25/0.71 (twice the area, W/L kept) | 0.801 | 0.781 | 0.831 | 0.497 |
| 24/1, 6/1 (four times the area, W/L kept) | 0.589 | 0.464 | 0.737 | 0.483 |
| 48/2, 12/2 (sixteen times the area, W/L kept) | 0.421 | 0.360 | 0.473 | 0.468 |

Widening the reference lowers the bias line and with it the DAC's current in proportion, and a longer reference at the same W/L lowers it too, because the kit's nfet has a lower threshold at 1 or 2 um than at 0.5 um. Four times the reference's area leaves the DAC 0.38 to 0.56 of its current, and its span with it, so the fixed calibration step of 26.3 mV, half the span at ss_cold (see Calibration), would clip most columns. The DAC's current also follows ibias, which is the reference's current. The sizer therefore varies the sink's width and length and keeps the reference and ibias as they are (sizing/pixel_tile.toml), so that the sink alone sets the column current. A sink of another length mirrors another multiple of ibias (a 48/2 um sink carries 3.3 times the committed sink's current at tt with the reference kept), which the search sees in the supply and settling rows. The reference's common part stays until the whole-tile sizing sizes the reference, ibias and the DAC against the offset rows.

### Bias line kick at the largest sink

The four sinks, the trim units and the decoupling device share one bias line, so each column's step couples into the line through the gate-drain capacitance of its sink and, with the trim switches on, of its trim units (DR-5). `studies/bias_kick.py` runs a copy of the settle bench that also writes v(ibias), at schematic level without mismatch at ff_hot and ss_hot, trim 0 and 1, with 2 pF on every column. It takes the committed sizes, the largest sink of the sizer's bounds (48/2 um) and a 48/0.5 um sink, each at the ibias that puts the committed sink's current on it at trim 0 (found by operating points at two values and log-log interpolation, each checked by one more operating point, to 0.1%), the largest sink with the decoupling device doubled to 8/2 um, and the largest sink with and without the doubled decoupling at the committed ibias, as the sizer holds it. The kick is the bias line's greatest excursion during a read from its value 2 ns before the read's edge. Run it with `build/venv/bin/python studies/bias_kick.py`; the figures below come from that command on the working tree of this change (commit 40a535f with the change's uncommitted files), 130 CPU s of ngspice.

| figure | corner | committed 12/0.5 | 48/2, same sink current | 48/0.5, same sink current | 48/2, decap 8/2, same sink current | 48/2, committed ibias | 48/2, decap 8/2, committed ibias |
|---|---|---|---|---|---|---|---|
| ibias (uA) | ff_hot | 0.580 | 0.189 | 0.144 | 0.189 | 0.580 | 0.580 |
| sink current at trim 0 (uA) | ff_hot | 0.662 | 0.662 | 0.662 | 0.662 | 1.972 | 1.972 |
| DAC current at code 63 (uA) | ff_hot | 1.315 | 0.471 | 0.367 | 0.471 | 1.313 | 1.313 |
| settling, trim 0 (ns) | ff_hot | 890.4 | 1220.9 | 1303.8 | 1199.9 | 965.9 | 981.5 |
| settling, trim 0 (ns) | ss_hot | 870.9 | 1129.2 | 1214.4 | 1106.8 | 984.3 | 1002.1 |
| settling, trim 1 (ns) | ff_hot | 635.6 | 1293.4 | 1385.3 | 1276.4 | 1115.4 | 1148.0 |
| settling, trim 1 (ns) | ss_hot | 638.5 | 1202.3 | 1341.5 | 1176.2 | 1160.4 | 1195.8 |
| kick at the reset read, trim 0 (mV) | ff_hot | 8.6 | 38.8 | 35.4 | 37.1 | 38.8 | 37.1 |
| kick at the reset read, trim 1 (mV) | ff_hot | 66.1 | 67.9 | 84.7 | 64.7 | 69.0 | 65.9 |
| bias line 1 us into the reset read less its operating point, trim 0 (mV) | ff_hot | 0.02 | 1.75 | 1.76 | 1.74 | 0.38 | 0.41 |

The committed decoupling does not hold the kick at the largest sink to its value at the committed sink, and a larger decoupling device does not help there. At trim 0 the kick is 4.5 times larger, and most of it is the read's step undoing the precharge's step 100 ns before, from which the line has not recovered: at trim 0 the line enters the reset read 24 to 35 mV below its operating point at the 48 um sinks against 5 to 6 mV at the committed sink. What slows the read is the line's slow return, because the larger sink puts up to 96 um2 of gate a column on the line while the reference quarter's drive stays. Doubling the decoupling device lowers the kick by 4 to 5% at the same sink current and slows the settling at the committed ibias by 1.6 to 3%, because it adds capacitance to the line that the reference must recharge. At the committed ibias the largest sink carries three times the current and still settles more slowly than the committed sink (966 against 890 ns at ff_hot, trim 0; 1115 against 636 ns at trim 1). Every settle bench switches the four columns together, so the sizer sees this cost of the sink's area in the settling rows of every candidate, and the search keeps the area where the kick's cost stays under the mismatch it removes. The decoupling stays as it is.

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
| column | 10.0 | 91.05 |
| pixel_tile | 40.0 | 101.05 |

![pixel layout](pixel.png)

![pixel tile layout](pixel_tile.png)

The two pictures are made from build/gds/ by `$PYTHON_EXE tools/layout_png.py build/gds/CELL.gds doc/CELL.png`, where `$PYTHON_EXE` is a Python with the klayout module.

The pixel pitch and the column pitch are both 10 um, so each column circuit lies exactly under its pixel. The sizes are the bounding boxes of build/gds/*.gds from `make layout` on the sizes of sizes/pixel_tile.toml, and agree with the areas that `signoff run signoff/pixel_tile.toml --only drc,lvs,pex` reports for them (pixel.area_um2 = 100, column.area_um2 = 910.5, pixel_tile.area_um2 = 4042). The column grew from 68.7 um at the first sizes because the longer trim units fit two to a row instead of three, and from 84.16 um by the row of the half unit and the seventh switch. The stretch rows pixel_width and pixel_height read 10 um in the clean-clone CI run of commit 06f051d.

## Benches

The benches in benches/ are plain ngspice decks. `signoff run` runs them on the extracted tile at every corner of the specification, and the cross-check tests run them on the schematic. Each bench writes its waveforms with wrdata, and `python -m sweep_sizer measure BENCH FOLDER` turns them into the figures that the specification's rows name. The conditions vdd, cload and trim are .param lines that the rows set. The trim condition is a fraction of full scale, which benches/trim.spice turns into the code floor(trim x 127 + 0.5) on all four columns, so 0.5 is code 64. The bias current comes from build/benches/operating.spice, which `make netlists` renders from the sizes file. The 2 pF loads, the photocurrent sources and the forcing source belong to the benches and are never part of a cell.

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

`make test` runs the unit tests, builds the tile and runs `signoff run signoff/pixel_tile.toml` whole. The README gives the time that `bash .ci/run` took on a clean clone with an empty HOME. In that run, DRC, LVS and extraction pass for pixel, column and pixel_tile, and the spec check measures sf_gain, swing, settling and supply_current at the seven corners, settling_mismatch over 40 samples at ss_hot and ff_hot, and the four offset rows over 40 samples at tt, ss_cold and ff_hot, all on the extracted tile. The faults check plants the doubled trim unit and the halved follower width in copies and expects offset_col1 to fail on the first, and the settling row and the settling row over mismatch, one entry each, on the second. At the present sizes the halved copy fails both settling rows, and the doubled-LSB copy fails offset_col1 at ff_hot (see "Doubled-LSB fault"). signoff/pending lists the parts of the plan that are not built yet (the characterisation, the crossings study, the density fill, the stretch rows that have no bench and the later cells), which `signoff run` does not judge, so no release is cut while they stand. The datasheet (doc/datasheet.md) gives the figures after extraction at the present sizes, and every figure at schematic level and after extraction at the second study's point.

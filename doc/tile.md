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

Each column's trim code adds binary-weighted unit currents to its bias sink, which raises the follower's gate-source voltage and lowers the column output. Code 0 leaves the sink alone and code 63 adds every unit. A column without mismatch is calibrated near mid code (32), where the gain and swing rows are judged. Six bits are drawn. At the earlier sizes of doc/studies.md the codes reached 68 mV above and 34 mV below mid code at tt, against about 10 mV either side that 3.5 sigma of an 8/0.5 follower's offset needs, so the span does not ask for more bits. The LSB and span for the final sizes are settled with the calibration routine.

The calibration routine is not built yet. It will hold to these rules:

- It trims every column to a target level that is fixed per sample and corner before trimming starts and does not depend on the unit current (DR-10).
- It fixes its mismatch sample with `.option seed`, so that repeated readings at one code agree (DR-6).
- The codes sit on static pins, while the correction of a current-ratio DAC grows with absolute temperature. The routine therefore states the temperature change after which calibration must be repeated, found by a temperature sweep with the codes held, and the datasheet prints it (second review, case 3).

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

`make test` runs the unit tests, builds the tile and runs `signoff run signoff/pixel_tile.toml` whole. The README gives the time that `bash .ci/run` took on a clean clone with an empty HOME. In that run, DRC, LVS and extraction pass for pixel, column and pixel_tile, and the spec check measures sf_gain, swing, settling and supply_current at the seven corners on the extracted tile. sf_gain, swing, settling and supply_current are met at the isolated-body sizes. The faults check plants the halved follower width in a copy and expects the settling row to fail, which it does not, so that fault stays on signoff/pending with the twin's figure. The offset rows and the other parts of the plan that are not built yet are listed on signoff/pending too, so the verdict is SIGNOFF OPEN. The datasheet (doc/datasheet.md) gives every figure at schematic level and after extraction.

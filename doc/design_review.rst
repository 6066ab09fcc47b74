Design review table
===================

This table carries every finding of the plan's design review (DR-1 to DR-10), every case of the second review and the findings of the review of the isolated-body follower (DR-11 to DR-14), the findings of the batch runner's review (DR-15 to DR-22) and, of the review of the trim, calibration and sizing changes, the findings on the calibration routine, its target and span, the doubled-LSB fault, the halved twin's window, bench cost and the settling bands (DR-23 to DR-30, DR-32 and DR-33; DR-31 comes with the whole-tile sizing), and, of the review of mismatch in the search, the settling row over mismatch and the halved twin on it (DR-34 and DR-35). For each you find the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the part that carries a finding is not built yet, the table names that part, and the finding stays open on signoff/pending until it is.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A wide follower in weak inversion barely slows when its width is halved, so the halved-width fault escapes any guard band over about 5%.
     - high
     - The follower's inversion level, its length and the photodiode are chosen on their merits before any sizing (doc/sizing.md, "Isolated-body sweep"). The committed follower is 0.84 um wide, so that its halved twin is a legal 0.42 um device, and the sizes reader's own least value is the kit's 0.42 um so that the fault's patched copy can be built. The design is never narrowed to catch the fault.
     - ``tests/test_sizes.py`` (the committed follower halves to a legal width on the grid; 0.415 um fails, 0.42 um passes). The halved twin's settling for every point of ``studies/isolated_body_sweep.py`` (doc/sizing.md). The fault entry ``halved_follower_width`` in ``signoff run`` (see DR-13). The sizer reports the twin for every feasible candidate (DR-24).
   * - DR-2
     - Doubling the trim unit current multiplies the LSB by only 1.5 to 1.65, so with a small LSB the doubled-LSB fault still meets the offset rows.
     - high
     - The LSB at mid code is to be set near 0.9 to 1.1 mV at the offset corner where it is largest. The DAC is drawn from the sizes file, so the unit can be resized without touching the layout generator.
     - The fault entry ``doubled_trim_lsb`` in ``signoff run``, whose copy writes every unit transistor twice (DR-33) and is judged with the design's fixed-step target (doc/tile.md, "Doubled-LSB fault"). The span was set from the range (DR-28); the LSB is sized with the bits and the follower length in the whole-tile sizing, and ``pixel_tile:spec:offset_col3`` stays on signoff/pending until then.
   * - DR-3
     - Every trim code changes the follower current, so settling, LSB and span move with the code, and a linear span estimate is too optimistic.
     - high
     - Settling is held at the least and greatest code, supply at the greatest and gain and swing at mid code, by the locked specification's conditions. The column draws a 7-bit DAC of unit devices whose bit 0 is one half unit and whose bit k above it switches 2^(k-1) units.
     - The settle bench at trim 0 and 1 and the supply bench at trim 1, at the seven corners on the extracted tile, in the clean-clone CI run of commit 06f051d (doc/datasheet.md, "Settling" and "Supply"). ``tests/test_benches.py`` turns the trim condition into the code's bits through ngspice, and ``tests/test_cross_benches.py`` prints the bits that reach the deck at trim 0, 0.5 and 1. The netlist test ``tests/test_render.py`` counts the units on each bit's tail.
   * - DR-4
     - The supply budget left out the recharge of 2 pF at every read, about 1.5 uA a column at the shortest row time.
     - medium
     - The supply row is measured over back-to-back cycles at the shortest timing with 2 pF on every column.
     - The supply bench at the seven corners on the extracted tile, in the clean-clone CI run of commit 06f051d (doc/datasheet.md, "Supply"). The row is met, at worst 4.568 uA at ff_cold.
   * - DR-5
     - Four columns rising together kick the shared bias gate line and slow settling.
     - medium
     - Each column carries a MOS capacitor (XDECAP) from the bias line to vss, so the tile's line has four in parallel. Every settling bench switches the four columns together.
     - LVS of column and pixel_tile in ``signoff run`` (the capacitor is in the extracted netlist). The settle and supply benches switch the four columns together on one bias line, and the settle bench at the seven corners on the extracted tile in the clean-clone CI run of commit 06f051d gives the four columns figures within 0.6 ns of each other at every corner and code (per-column lines of the settle measure).
   * - DR-6
     - Without ``.option seed``, every ``alterparam`` and ``reset`` draws new mismatch, so a trim search chases noise.
     - high
     - Every deck that draws mismatch fixes its sample with ``.option seed``. The batch runner writes it into every deck that it runs with the kit's mismatch sections, and never calls ``setseed``.
     - ``tests/test_runner.py`` (one candidate first and third in a batch with mismatch drawn from seed 11 gives equal figures, which differ from the figure without mismatch). The offset bench reads every column at the target's code twice, at the operating point of its dc sweep and at the start of its transient, and fails the sample when they differ by more than 0.1 mV, so both decks hold one mismatch draw (``sweep_sizer/offset.py``).
   * - DR-7
     - A candidate with no model bin makes ngspice drop the circuit, and the next candidate prints the previous figures while ngspice exits 0.
     - medium
     - The sizes reader holds every width and length against the kit's least values, the greatest length that the models bin (20.2 um), the pixel layout's bounds and the 5 nm grid before anything is rendered. The batch runner then holds every transistor of a candidate's cells against the bins read from the kit's model file. A candidate after which ngspice prints an error line or stops is failed with the reason, and the candidates after it run again in a fresh process.
     - ``tests/test_sizes.py`` (a value just past each bound fails). ``tests/test_bins.py`` (sizes at and just past each bin edge of both devices). ``tests/test_runner.py`` (a 0.2 um follower in the middle of a batch, put past the checks on purpose, fails with ngspice's "could not find a valid modelname", and the candidate after it gives the figure that it gives alone; the same candidate through the checks is rejected before rendering).
   * - DR-8
     - ngspice's default gmin reads as dark current, and a short reset PMOS leaks far more than the diode.
     - high
     - The reset PMOS is at least 0.5 um long, which the sizes reader enforces. Characterisation decks will set gmin and abstol to 1e-16 or less.
     - ``tests/test_sizes.py`` (0.495 um fails). The characterisation decks come later (``plan:characterise:*``).
   * - DR-9
     - With the row select on the follower's source side no size meets the swing row at ss_cold.
     - medium
     - The row select sits on the follower's drain side. After the second review's case 1 it is a PMOS (see below).
     - ``studies/select_compare.py`` at schematic level. With the isolated-body follower the transfer bench at ss_cold gives 0.8917 V at schematic level and 0.8996 V on the extracted tile (doc/datasheet.md, "Gain and swing", runs at commits 722b2a3 and 06f051d), where the first point gave 0.6905 V after extraction.
   * - DR-10
     - A calibration that trims to a level that moves with the unit current hides part of the doubled-LSB fault.
     - medium
     - The calibration target is a fixed step below the four columns' mean at code 0, which draws no DAC current, so it is fixed per sample and corner before trimming starts.
     - ``studies/calibration_target.py`` (both kinds of target on two seed sets) and the doubled-LSB fault entry in ``signoff run`` (see DR-23 and DR-29).

Cases of the second review
--------------------------

The second review read the plan and the specification without simulating. Each case was then run at schematic level with the shortest study that shows it (doc/studies.md). All three held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With an NMOS select on the follower's drain side and its gate at vdd, the follower leaves saturation near the reset level, so the darkest signals are read at reduced gain. The swing row can still pass, because the lower peak gain lowers its 95% threshold. A 2/0.15 NMOS gave 90% (tt) and 82% (ss_cold) of the peak gain at pd = vdd.
     - high
     - Fixed. The row select is a PMOS in the reset's n-well, between vdd and the follower's drain, with sel_n active low. The gain at the reset level is then the peak gain at both corners. The transfer bench sweeps pd up to the pixel's own reset level, so the span it judges reaches the reset level.
     - ``studies/select_compare.py``; LVS of pixel and pixel_tile in ``signoff run`` (XSEL is a pfet_01v8 on sel_n); ``tests/test_render.py`` (select connection). The transfer bench (benches/transfer.sp) takes each pixel's reset level at the reset read's sample and then ramps pd to 0.2 V above vdd, and the measure cuts each column at its own level (``tests/test_measures.py``).
   * - 2
     - The order of the edges from reset to precharge was open. If sel_n and pre move before rst_n, pd is held at vdd while the column is pulled low, and the reset read then lifts pd by 279 mV (tt) and 245 mV (ss_cold) above its value in the other order.
     - medium
     - Fixed in the readout sequence of doc/tile.md. rst_n rises first, and sel_n and pre change at least 10 ns later. Gaps of 0 to 10 ns with rst_n first gave the same pd within 0.2 mV.
     - ``studies/reset_order.py``. The settle, supply and transfer benches raise rst_n 10 ns before sel_n and pre change (benches/*.sp).
   * - 3
     - Trim codes are held on static pins, but the correction of a current-ratio DAC grows with absolute temperature. An 18 mV correction set at 27 C drifted by about 0.03 mV per K, reaching 0.25 mV within 8 K and about 2 mV at the ends of the range, while the offset rows recalibrate at every corner and cannot see it.
     - medium
     - The calibration routine states the temperature change after which it is run again (doc/tile.md, "Calibration", "Temperature"), from a sweep from -20 C to 85 C with the codes held on the extracted tile at the committed sizes. The figures above are from the earlier sizes (doc/studies.md).
     - ``studies/trim_drift.py`` at schematic level. ``studies/calibration_drift.py`` on the extracted tile (doc/tile.md, "Calibration"). At the isolated-body sizes an 18 mV correction grows by only 4.1% from 27 to 85 C against 19.3% for a pure current ratio in weak inversion, because the follower runs in moderate inversion and the trim units (L 3.6 um) no longer match the sink's length (0.5 um). ``tests/test_cross_pixel.py`` holds the drift to between half and twice the weak-inversion figure, and that case and its tighter companion are listed misses (xfail).

Findings of the review of the isolated-body follower
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - pd floats during both reads, and the follower's gate-to-col capacitance drags it with the column, so each millivolt of column error leaves only part of a millivolt of gate-source voltage. A bench that holds pd with a source reads settling 1.15 to 2.2 times too fast.
     - high
     - The settle bench runs the readout sequence with pd floating from the rise of rst_n. No source holds pd, and the photocurrent flows only during the integration.
     - The settle bench at the seven corners at trim 0 and 1 on the extracted tile, in the clean-clone CI run of commit 06f051d: 794.1 ns at worst (ff_hot, trim 0). The follower, the photodiode and the bias were chosen on that bench (``studies/isolated_body_sweep.py``, doc/sizing.md). ``tests/test_cross_benches.py`` compares the tt point at code 0 with a forced-pd twin (601 ns against 656 ns, the floating figure must be the larger) and with C_load / (gm (1 - k)) and the slew, k = 0.080 being taken from the follower's gate-source and gate-body capacitance on pd (656 ns).
   * - DR-12
     - With pd floating, its dark current droops the column. A measure that takes the final value at the end of a long read reports about the length of the read.
     - high
     - The final value is the line fitted over the last third of a read that is extended past its sample (6 us until the short-form benches, 3 us since, DR-25), and the settling time is the last exit from the 1 mV band around that line. A read that has not settled before the fit starts fails, and so does a read whose line rises by more than a quarter of the band across the fit.
     - ``tests/test_measures.py``: a settled waveform with a droop of 1.4 mV/us (gives the settling time, not the read's length), the band just inside and just past 1 mV, a waveform that never settles (fails), small signal reads of 0.6 to 8 mV that settle or never settle, and a line that rises just under and just over a quarter of the band. Listed misses there: a 3 mV read near the limit reads about 932 ns with 6 us reads and 557 ns with 3 us reads, and a small read that never settles on a column drooping by 1.4 mV/us gets a figure instead of failing. The extracted run of commit 06f051d shows 0.92 to 0.99 mV/us of droop at ff_hot.
   * - DR-13
     - Halving the follower's width also halves the coupling, so in the floating sequence the twin wins back most of what it loses, and the halved-width fault passes at every point of the first table.
     - high
     - The follower is never narrowed to catch the fault. Its size, its bias and the photodiode are chosen on their merits on the floating bench, and the twin is reported for every sized point.
     - The fault entry ``halved_follower_width`` (tests/faults/halved_follower_width.patch halves follower_w, ``make tile`` rebuilds the copy, and ``spec:settling`` must fail) runs in every ``signoff run``. In the clean-clone CI run of commit 06f051d the twin of the sweep's point settled in 925.9 ns at ss_hot, trim 0, against the design's 794.1 ns, so the fault was not caught. At the sized point of the sizer's first study the twin settles in 997.0 ns at ss_hot at schematic level, and the faults check of ``signoff run`` at commit da446b5 measured 1046.1 ns at ss_hot, trim 0, so the fault is caught and its pending row is gone. The sweep reports the twin for every point at schematic level (ratio 1.13 at the sweep's point), and the sizer for every feasible candidate.
   * - DR-14
     - The supply budget took 1.5 uA of recharge, but the recharge of 2 pF twice a row at the read level is larger at the ff corners.
     - medium
     - The supply row is measured with the recharge at every corner, and the budget takes the read level at the ff corners.
     - The supply bench at the seven corners with trim = 1 on the extracted tile, in the clean-clone CI run of commit 06f051d: 4.568 uA at worst (ff_cold). ``studies/supply_parts.py`` splits the worst corners into sink, DAC, reference and recharge (doc/sizing.md, "Column and supply"): 2.59 uA for the first three at ff_cold, under the 2.9 uA of the budget. ``tests/test_cross_benches.py`` compares the tt point with 2 C V a row plus the sink, DAC and reference currents (3.849 uA against 3.980 uA), V being the simulated read level.

Review of the batch runner
--------------------------

The batch runner (``sweep_sizer/runner.py`` with the parameterised cells, the model bin check, the specification reader and the evaluate command) was given with the requirements to one reviewer who had no part in it, at commit 615a443. The reviewer worked concrete cases with short ngspice runs on the pd_node bench and on small decks of its own, and read the rest. It found the runner sound in normal operation: every figure it checked matched the same candidate run alone, at every batch position, corner and seed, and ``reset`` applied the parameters, the seed, the temperature, the supply and the conditions again each time. One finding came from the building itself and was confirmed by the reviewer (DR-15). The review's thirteen findings merge into the rows below. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - ngspice in the HSPICE compatible mode that sign-off uses bins a transistor whose width or length is an expression into the bin below an edge when the size sits on it, and the same transistor given in numbers into the bin above. The committed lengths of 0.5 and 2 um and the 1 um precharge sit on edges, and the supply row at ff_cold read 4.446 uA from the parameterised cells against 4.497 uA from sign-off. Writing only the size on the edge in numbers is not enough (up to 6e-4 apart at the ff corners).
     - high
     - A transistor whose width or length sits at an edge between two bins is written wholly in numbers in the parameterised cells, and candidates whose cells differ in this way run in decks of their own. The least and greatest sizes of all bins are not edges, so the minimum devices stay parameters.
     - ``tests/test_runner.py`` (the supply row at ff_cold from the parameterised cells, second in a batch, against the numeric cells, to 1e-6; every expression and number in the cells against the edge rule). ``tests/test_bins.py`` (the kit's edges). doc/performance.md, "Bin edges".
   * - DR-16
     - A candidate that the sizes reader passes but the column cannot draw (trim units 8 um long) made the geometry raise, which stopped the whole batch.
     - medium
     - The sizes reader refuses a trim unit longer than a row of the column holds, so only that candidate is rejected.
     - ``tests/test_sizes.py`` (7.555 um passes, 7.56 um fails). ``tests/test_runner.py`` (a batch with one such candidate measures the other).
   * - DR-17
     - A time limit on the whole process failed the second of two slow candidates for its place in the deck, with no word of the limit.
     - medium
     - The limit is given in seconds a candidate and scaled by the candidates in the deck, and the reason names it. The evaluate command and the benchmark set no limit.
     - ``tests/test_runner.py`` (a candidate that waits 30 s under 8 s a candidate fails with the limit in its reason, and its neighbours are measured).
   * - DR-18
     - A condition that names a size (``ibias``) held only for the first candidate of a deck, because alterparam rewrote it for the later ones.
     - medium
     - A job whose condition is a size that each candidate sets is refused.
     - ``tests/test_runner.py``.
   * - DR-19
     - A bench whose control block holds ``quit`` failed every candidate, one fresh process each.
     - low
     - A control block that holds quit, exit, alterparam or source is refused before any run.
     - ``tests/test_runner.py``.
   * - DR-20
     - A process killed while it loaded failed all its candidates at once, and a late exit code or error line after the last candidate failed candidates that had already been measured.
     - low
     - A process lost to a signal or the time limit before its first candidate runs once more, and the figures of candidates that reached their end marker stand.
     - ``tests/test_runner.py`` (a process lost once before its first candidate, lost twice, and a late exit code).
   * - DR-21
     - The limits reader took a row whose min is above its max, a binding row with no limit and a condition given as a table, and a figure that is not a number was picked or passed over by its place in the worst-of.
     - low
     - The reader refuses each of these, and the worst-of refuses a figure that is not a finite number in either order.
     - ``tests/test_runner.py`` (tests/cases/limits/, and the worst-of in both orders).
   * - DR-22
     - Smaller faults: a printed figure and the same figure from the bench's measure were compared for exact equality, two jobs with equal labels shared a run folder, ibias kept only 6 digits, a bench could print a marker line, and every candidate's files stayed on disk (about 1.3 GB for 64 candidates of the settle runs).
     - low
     - Printed and measured figures agree to 1e-8, job folders carry their order, ibias keeps 12 digits, each deck's markers carry a word taken from a hash of the bench's control block that the bench does not hold, and the runner can remove each candidate's folder once it is measured (the benchmark does).
     - ``tests/test_runner.py``.

Review of the trim, calibration and sizing changes
--------------------------------------------------

Of this review's findings (DR-23 to DR-33), the table carries those whose part is built. DR-31 comes with the sizer's estimate of the offset rows in the whole-tile sizing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - A calibration target that moves with the DAC's own current hides the doubled-LSB fault. The DAC's steps are not monotonic, and its range below mid code covered only 2.8 sigma at ss_cold.
     - high
     - The routine keeps each column's nearest code and never assumes monotonic steps (sweep_sizer/calibrate.py). The target is a fixed step below the code-0 mean, chosen over the mid-code mean on range and because it does not follow the unit current (doc/tile.md, "Calibration"). The unit was shortened from 3.6 to 2.6 um so that the span leaves 3.5 sigma on both sides at every offset corner.
     - ``tests/test_calibrate.py`` (a step of the wrong sense keeps the nearest code; unequal columns in both orders). The range study ``studies/calibration_target.py`` on both seed sets (doc/tile.md). The offset bench at tt, ss_cold and ff_hot and the doubled-LSB fault entry in ``signoff run``.
   * - DR-24
     - The halved twin's worst corner is ss_hot where the design's is ff_hot, and the twin misses 1000 ns only where the design's settling margin is under about 13%.
     - high
     - The sizer reports the twin for every feasible candidate at ss_hot (sizing/pixel_tile.toml, ``[twin]``) and, for the best point, at all seven corners. The least-current objective with a 10% band at the least code lands inside that window, and the twin never steers the search.
     - The recorded study pixel_tile-tpe-seed1 (doc/sizing.md, "Sizer"): at the sized point the design settles in 897.7 ns at ff_hot and the twin in 997.0 ns at ss_hot at schematic level, and ss_hot is the twin's worst of the seven corners. After extraction (``signoff run`` at commit da446b5) the design settles in 946.2 ns at ff_hot and the twin in 1046.1 ns at ss_hot, so the faults check catches it. ``tests/test_sizer.py`` checks that the twin halves the follower to a legal width and that the command reports it.
   * - DR-25
     - One bench run cost 13 to 40 CPU s against 2.2 CPU s of model load and one operating point. Settle and supply were bound by their 2 ns maximum step, and transfer by a dc sweep of about 16 iterations a point with a reorder at nearly every point, so a sizer study at seven corners would cost CPU-days.
     - medium
     - The dc sweep's cost comes from ngspice's HSPICE compatible mode, which sign-off uses and which solves a whole operating point from the junctions' initial values at every point of a dc sweep. The transfer bench became one tile that takes its reset level from a reset read and then has every pd switched onto a source ramped in 4 ms, about 3 iterations a point and no reorder. The settle bench runs at reltol 1e-3, abstol 1e-12 and vntol 1e-6 with a 10 ns maximum step and 3 us reads, and the supply bench at reltol 1e-3 with a 100 ns maximum step. Each is the setting of a recorded study that holds the figures to their tolerances of the tight reference at every corner, at schematic level and after extraction, with the fewest Newton iterations, and that also holds them on eight sizes drawn over the sizer's first study. The settle measure also gives a figure for a signal read of a few millivolts.
     - ``studies/bench_tolerances.py`` (doc/performance.md, "Short-form benches"). ``tests/test_short_benches.py`` holds each bench to its reference at ff_hot. ``tests/test_tolerance.py`` (a change just past each tolerance, the worst point in either order, missing and garbled figures). ``benchmarks/batch_runner.py --short-benches``.
   * - DR-26
     - The reset feedthrough puts the reset read about 29 mV above the forced-pd operating point, and the difference varies between columns, so a routine that decides on operating points and is judged on reset reads leaves about 0.65 mV untrimmed.
     - high
     - The offset bench decides on reset reads of the readout sequence. The operating-point form only predicts the code around which the reset reads are taken.
     - ``tests/test_offset.py``: at tt sample 1 the reset read sits 26.7 to 27.3 mV above the operating point, 0.97 of pd's own lift, and the pre-trim offsets of the two forms agree within 0.33 mV.
   * - DR-27
     - Reading every code on reset reads costs about 90 CPU s a sample, which leaves no room in CI, and the settle bench's tolerances allow 1.4 mV on a 1.39 V read.
     - high
     - The routine predicts each column's code from operating points and decides over a window of reset reads in one transient. A chosen code on a window's edge fails the sample unless the edge is an end of the DAC. The window is at least two codes either side and holds every code whose operating point lies within 1.0 mV of the nearest's distance from the target, the feedthrough's spread of about 0.6 mV (three sigma) widened after a schematic sample at ff_hot failed on the edge across the carry into the top bit. The offset bench runs at reltol 3e-4 with trtol 1 and a 100 ns step, which its own study holds within 0.05 mV of a tight reference on the column-less-mean reads.
     - ``tests/test_calibrate.py`` (a code on the window's edge fails; a tie widens the window). ``tests/test_offset.py`` (every code read after its own reset gives the window's choice in each column at tt sample 1). ``studies/offset_tolerance.py`` (doc/performance.md, "Offset bench"). The README's CI time.
   * - DR-28
     - With one fixed step at every corner, no step left 3.5 sigma on both sides at ss_cold with the span of the time.
     - high
     - The span was widened (unit 2.6 um) and the step is half the span at ss_cold, one number for every corner.
     - The range study on the extracted tile: 3.56 and 3.60 sigma below and above the target at ss_cold on the bench's seeds, 3.69 and 3.67 on the second set, and more at tt and ff_hot (doc/tile.md, "Calibration").
   * - DR-29
     - The doubled copy misses by a thin margin that depends on the column, and a search that favours finer steps could add a bit until the fault passes.
     - high
     - The doubled copy is judged with the design's target and step. Its column: DR-48. The bit count stays at six here; the whole-tile sizing sets it as the fewest that meet the offset rows with their band.
     - The fault entry ``doubled_trim_lsb`` in ``signoff run`` and the four columns of its copy in doc/tile.md ("Doubled-LSB fault"), with the ratio to the design at each corner.
   * - DR-30
     - The 10% guard band covered the 5 to 6% that extraction adds to settling at code 0, but extraction added 18 to 22% at code 63, so a candidate at 818 to 900 ns at code 63 passes the band and misses after extraction.
     - medium
     - sizing/pixel_tile.toml holds settling at code 0 to 900 ns (a band of 10% of the limit) and at code 63 to 800 ns (20% of the limit, which leaves the figure 25% to grow), and the other rows to 10% of their limits. Each extracted confirmation measures the excess again.
     - ``tests/test_sizer.py`` (a figure just inside and just past each band). The extracted confirmation of the sized point at commit da446b5: settling at code 0 grew from 897.7 to 946.2 ns at ff_hot (5.4%), and at code 63 from 747.4 to 899.6 ns at ss_hot (20.4%), the worst code-63 figure being 911.7 ns at ff_hot after extraction. Both stay within the bands' room, so the bands stand.
   * - DR-32
     - A step chosen by scanning the offset bench's own 40 samples over-fits: it picks noise and can leave a column clipped on other samples.
     - high
     - The step comes from the range: half the span at ss_cold of the extracted tile without mismatch. Both targets are checked on seeds 41 to 80, which the offset bench never uses.
     - ``studies/calibration_target.py`` (both seed sets, both targets, operating points and reset reads; doc/tile.md, "Calibration").
   * - DR-33
     - A doubled unit width is not a doubled LSB, because the kit's threshold shift grows as the width falls.
     - high
     - The doubled-LSB patch writes every unit transistor twice through column.trim_unit_instances, so the schematic and the layout follow.
     - ``tests/test_doubled_trim_lsb.py``: the patched copy's DAC current at code 63 is 1.987, 1.981 and 1.997 times the design's at tt, ss_cold and ff_hot, and its column netlist holds twice the units.

Review of mismatch in the search
--------------------------------

Of this review's findings (DR-34 to DR-41), the table carries those whose part is built with the settling row over mismatch: DR-34 and DR-35. DR-36, DR-39, DR-40 and DR-41 come with the search's worst-case corners and local search, and DR-37 and DR-38 with the characterisation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-34
     - The least-current search spent the settling margin that mismatch needs: the sized point settled in 946 ns at ff_hot and code 0 at nominal after extraction, and the slowest column's mean plus three sigma over 40 samples was 1049 to 1051 ns.
     - high
     - The settling row over mismatch is run by ``signoff run`` (locked row settling_mismatch). Its cause was measured: the column current's mismatch, half from each sink and half from the shared reference (doc/tile.md, "Settling over mismatch"). The sink's width and length are design variables. The reference and ibias are held, because they set the trim DAC's current (doc/tile.md, "The reference and the trim DAC"). The sizer holds the row through an estimate: 40 samples of the bias mirror at one operating point give the current that three sigma leaves to the least column, and one settle run at the bias scaled by that fraction gives the figure (sweep_sizer/estimate.py). Its bands (5% at code 0, 15% at code 63) cover what the comparison with the 40-sample bench and extraction showed.
     - ``signoff run`` on the working tree of this change: settling_mismatch 964.8 ns at ff_hot, trim 0 (was 1049.4 ns at 40a535f), with every other row met. ``studies/settling_mismatch_cause.py`` (doc/tile.md, "Settling over mismatch"). ``studies/settling_estimate.py``: the 40-sample bench is 0.981 times the estimate at code 0 and 0.90 to 0.91 times at code 63 at the sized point, and the extracted figures 1.041 and 1.12 times (doc/tile.md, "The sizer's estimate"). ``tests/test_estimate.py`` (the least column in both orders, a hand calculation of the figures, missing and garbled column currents, a failed stage failing only its candidate, the bench's sigma against Pelgrom's rule) and ``tests/test_sizer.py`` (the estimate just inside and past each band, its worst corner in both orders, a failed estimate failing the candidate). ``tests/test_layout.py`` (the column clean in DRC at the least and greatest sink, and in LVS through ``signoff run --only lvs`` on a copy). ``benchmarks/batch_runner.py --estimate``: the estimate adds 20.9% (doc/performance.md).
   * - DR-35
     - Met by bias alone, the mismatch row would take away the halved-width catch, because every settling figure scales down with the bias.
     - high
     - The sink's width and length are variables, so the search can buy the margin with the sink's area, which costs no current, where that pays. The twin is reported on both settling rows, the mismatch row through the same estimate. A second fault entry, ``halved_follower_width_mismatch``, judges the same patch on spec:settling_mismatch, and the first entry stays. The design is not narrowed to catch either.
     - The recorded study pixel_tile_sink-tpe-seed1 (doc/sizing.md): the sink went from 12 to 15.2 um, and the column current rose 13%, because a larger sink slows the bias line's recovery (doc/tile.md, "Bias line kick at the largest sink"). The twin reads 919.7 ns on the settling row and 1028.8 ns on the estimate over mismatch at ss_hot at schematic level. In ``signoff run`` the entry on spec:settling_mismatch catches the patch at 1071.0 ns, and the entry on spec:settling does not (976.9 ns); signoff/pending lists it with that figure.

Review of the search's cost and reach
-------------------------------------

DR-36 and DR-39 to DR-41 come with the search corners and the coordinate search (doc/sizing.md, "Search corners and the coordinate search").

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-36
     - A local search along the bias alone can't bring the seeds together: three TPE studies of 96 evaluations ended at 3.848, 4.252 and 4.207 uA, and the seeds differ in settling per unit of bias, which the follower length and the photodiode set.
     - medium
     - After the sampler a coordinate search runs over every variable on its grid from the best point, with the sink's width searched down again after each kept move; its points are trials of the same study, counted apart from the sampler's.
     - doc/sizing.md, "Three seeds and random search": TPE seeds 1, 2 and 3 with the search end at 4.315, 4.253 and 4.261 uA at schematic level, a spread of 1.46% (the samplers alone 1.01%), inside the 2% aim; random search with the same search ends 3.1% higher on the mean. Every search spent its 60 points at moves of 4 grid steps. ``tests/test_search.py``: a start with no improving neighbour keeps the best point, no move past a bound or off the grid is asked, a move that breaks a band is refused, the better of two moves is taken in both orders, and a search killed inside a batch or between rounds resumes to the same end.
   * - DR-39
     - The plan claimed about 5 tile bench runs a candidate; the gain's worst corner moves over all seven, so by the plain rule a candidate runs about 9, and each kept move of the search pays all 28.
     - medium
     - The gain is searched at ss_cold only, where the transfer bench runs for the swing (``search_corners`` in sizing/pixel_tile.toml), and met at every corner by the run of each new best point. ``benchmarks/corner_sets.py`` runs the same study with the search corners and at every corner side by side and prints the CPU seconds of each.
     - ``benchmarks/corner_sets.py`` on the working tree of commit 5b0e0b9, TPE seed 1 with 72 sampler trials and 60 search points: 71.1 ngspice CPU s a trial against 118.9 at every corner (1.67 times less over the whole study, 1.95 times in the sampler's batches after the first), with the same 132 points asked and the same end point (doc/performance.md, "Search corners"; doc/sizing.md, "The same study at every corner"). ``tests/test_sizer.py`` refuses ``search_corners`` that are not search corners or that a row with samples names.
   * - DR-40
     - Sets that grow only through the runs of new best points never learn from ordinary candidates, and trials feasible at fewer corners would read as feasible.
     - medium
     - Each candidate also runs one corner of each row outside its set, drawn from its batch, position and the row's place. Each trial records its corners and whether they were all of them; the best point, the convergence curves and the progress bar's count take only trials run at every corner, and the report marks the others.
     - ``tests/test_search.py``: a better candidate whose worst swing lies at a corner outside its set and not drawn for it is run at every corner before it is taken and the corner joins the set; one that breaks the band there is not taken; a candidate no better than the best keeps its search corners and is never taken; a stand-in study killed inside and after a sampler batch and a search batch resumes with the stored sets, trials and best point of an unbroken one. In the recorded study pixel_tile_search-tpe-seed1, the 22 trials feasible at their search corners only were all feasible at every corner in the same study run at every corner (doc/sizing.md, "The same study at every corner").
   * - DR-41
     - A band set again from the excess at the same corner misses extraction moving the worst corner (settling at code 63: ss_hot at schematic level, ff_hot after extraction).
     - medium
     - Each band is checked against the extracted worst of the seven corners over the schematic worst at the row's search corners, and is not loosened below what that needs.
     - The band check of the extracted confirmation at commit 5b0e0b9 (doc/sizing.md, "Extracted confirmation and the bands"): settling at code 63 went from 673.0 ns at ss_hot at schematic level to 836.9 ns at ff_hot after extraction, +24.4% against the 25.0% that its 20% band leaves; every other band leaves more room than extraction took. The code-63 band is the closest, and the next sizing should raise it to 22%.
   * - DR-47
     - Single reset reads carrying the tile's own noise left the 6-bit routine at 1.43 to 1.89 mV.
     - high
     - A half-unit seventh bit, 64 reads averaged a code, windows widened for the noise.
     - The offset rows in ``signoff run``.
   * - DR-48
     - Column 0, the entry's column, meets the row in the doubled copy; columns 1 and 3 miss at ff_hot.
     - high
     - The entry holds column 1, the copy's worst.
     - ``doubled_trim_lsb`` in ``signoff run``.

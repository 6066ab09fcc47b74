Design review table
===================

This table carries every finding of the plan's design review (DR-1 to DR-10) and every case of the second review. For each you find the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the part that carries a finding is not built yet, the table names that part, and the finding stays open on signoff/pending until it is.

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
     - The follower's inversion level is chosen on its merits before any sizing (doc/sizing.md, "Follower"). The sizes reader refuses a follower under 0.84 um, so that the halved twin is still a legal device. The design is never narrowed to catch the fault.
     - ``tests/test_sizes.py`` (0.835 um fails, 0.84 um passes); the halved twin's settling in ``studies/follower_window.py``. The sizer's twin report and the fault entry come with the sizer (``plan:fault:halved_follower_width`` on signoff/pending).
   * - DR-2
     - Doubling the trim unit current multiplies the LSB by only 1.5 to 1.65, so with a small LSB the doubled-LSB fault still meets the offset rows.
     - high
     - The LSB at mid code is to be set near 0.9 to 1.1 mV at the offset corner where it is largest. The DAC is drawn from the sizes file, so the unit can be resized without touching the layout generator.
     - Later part: the DAC's LSB and span from simulated mismatch, and the fault entry (``plan:fault:doubled_trim_lsb`` and ``pixel_tile:spec:offset_col*`` on signoff/pending).
   * - DR-3
     - Every trim code changes the follower current, so settling, LSB and span move with the code, and a linear span estimate is too optimistic.
     - high
     - Settling is held at the least and greatest code, supply at the greatest and gain and swing at mid code, by the locked specification's conditions. The column draws a 6-bit binary-weighted DAC of unit devices, 2^k units behind the switch of bit k.
     - The locked ``at`` conditions, run by ``signoff run`` once the benches exist (``pixel_tile:spec:settling*``). The netlist test ``tests/test_render.py`` counts 2^k units on each bit's tail.
   * - DR-4
     - The supply budget left out the recharge of 2 pF at every read, about 1.5 uA a column at the shortest row time.
     - medium
     - The supply row is measured over back-to-back cycles at the shortest timing with 2 pF on every column.
     - Later part: the supply bench (``pixel_tile:spec:supply_current*``).
   * - DR-5
     - Four columns rising together kick the shared bias gate line and slow settling.
     - medium
     - Each column carries a MOS capacitor (XDECAP) from the bias line to vss, so the tile's line has four in parallel. Every settling bench switches the four columns together.
     - LVS of column and pixel_tile in ``signoff run`` (the capacitor is in the extracted netlist). The settling bench comes later (``pixel_tile:spec:settling*``).
   * - DR-6
     - Without ``.option seed``, every ``alterparam`` and ``reset`` draws new mismatch, so a trim search chases noise.
     - high
     - Every deck that draws mismatch fixes its sample with ``.option seed``. The sizer never calls ``setseed`` alone.
     - Later part: the batch runner and the offset bench (``plan:sizer:batch_runner``, ``pixel_tile:spec:offset_col*``).
   * - DR-7
     - A candidate with no model bin makes ngspice drop the circuit, and the next candidate prints the previous figures while ngspice exits 0.
     - medium
     - The sizes reader holds every width and length against the kit's least values, the model bins' upper bound and the 5 nm grid before anything is rendered.
     - ``tests/test_sizes.py`` (a value just past each bound fails). The batch runner's crash handling comes with the sizer (``plan:sizer:batch_runner``).
   * - DR-8
     - ngspice's default gmin reads as dark current, and a short reset PMOS leaks far more than the diode.
     - high
     - The reset PMOS is at least 0.5 um long, which the sizes reader enforces. Characterisation decks will set gmin and abstol to 1e-16 or less.
     - ``tests/test_sizes.py`` (0.495 um fails). The characterisation decks come later (``plan:characterise:*``).
   * - DR-9
     - With the row select on the follower's source side no size meets the swing row at ss_cold.
     - medium
     - The row select sits on the follower's drain side. After the second review's case 1 it is a PMOS (see below).
     - ``studies/select_compare.py`` at schematic level; the transfer bench at ss_cold later (``pixel_tile:spec:swing*``).
   * - DR-10
     - A calibration that trims to a level that moves with the unit current hides part of the doubled-LSB fault.
     - medium
     - The calibration target will be a level fixed per sample and corner before trimming starts.
     - Later part: the calibration routine and the 40-sample study (``pixel_tile:spec:offset_col*``).

# Schematic studies of the pixel follower and three review cases

Each study is a script in `studies/` that renders its own copy of `sizes/pixel_tile.toml` with the keys it sweeps changed, writes its decks into a temporary folder, runs `ngspice -b` (one process a core, one thread each) on the kit's `libs.tech/combined/sky130.lib.spice`, and prints its table. You run each one from the repository root. It exits non-zero with a message if ngspice fails or a measure is missing. Set `STUDY_KEEP=1` to keep the run folders.

The four studies below ran on the sizes file of commit 0cec870 (follower 1/0.5, select PMOS 0.84/0.15, trim units 0.42/1.68, ibias 0.7 uA), with only the keys named in each section changed. The sizes file has since moved to the first point of doc/sizing.md, so a new run of these scripts reads the new sizes and gives other figures. To repeat the tables below, check out that commit's sizes file first (`git show 0cec870:sizes/pixel_tile.toml > sizes/pixel_tile.toml`). The first point itself and the trim unit length study are in doc/sizing.md (`studies/first_point.py` and `studies/unit_length.py`).

The rendered netlists have no junction areas (`ad`, `as`, `pd`, `ps`) on any transistor, so the junction capacitance on pd and col is missing from every figure here. At trim code 32 the DAC of those sizes added about 3.2x ibias to the sink (2.9 uA a column at ibias 0.7 uA, tt), so the transfer rows ran at about 4.2x the settling rows' current.

## Follower window

What you see: for each follower W (L = 0.5) and ibias, on the four-column tile with the PMOS select. Swing and least gain use the spec's measure (the widest output span where dVcol/dVpd >= 95% of its peak, pd swept from 0 to vdd in 2 mV steps, all four pd on one source, trim 32, worst column). Settling is at ss_hot and trim 0: the column starts at its read level, is precharged for 0.1 us, then read with pd forced to vdd. It is the time from the read edge until all four columns stay within 1 mV of their value at the end of a 10 us read, 2 pF each. W/2 is the same run with only the follower's width halved (0.42 um for W = 0.84, below the sizes file's least width). gm/Id and Id are pixel 0's follower at the dc step nearest mid swing (tt). Cpd is -Im(I)/(2*pi*f)/4 from a 1 kHz `.ac` on the pd source at vdd - 0.3 V, with the pixel selected and 2 pF on col. It includes the follower's gate capacitance as the column follows. CG = q * gain(vdd-0.3) / Cpd. sigma = 4.5 mV*um / sqrt(W*L).

| W um | ibias uA | swing ss_cold V | col span ss_cold V | swing tt V | gain ss_cold / tt | settle ss_hot ns | settle W/2 ns | gm/Id 1/V | Id uA | Cpd fF | CG uV/e | sigma mV |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.84 | 0.5 | 0.553 | 0.24-0.79 | 0.693 | 0.815 / 0.815 | 759 | 926 | 15.4 | 2.12 | 8.73 | 15.45 | 6.9 |
| 0.84 | 0.7 | 0.542 | 0.23-0.77 | 0.679 | 0.814 / 0.813 | 591 | 744 | 14.0 | 2.93 | 8.73 | 15.43 | 6.9 |
| 0.84 | 1.0 | 0.526 | 0.23-0.75 | 0.659 | 0.812 / 0.812 | 460 | 599 | 12.4 | 4.13 | 8.73 | 15.39 | 6.9 |
| 1 | 0.5 | 0.549 | 0.25-0.80 | 0.684 | 0.814 / 0.814 | 731 | 879 | 16.2 | 2.12 | 8.89 | 15.17 | 6.4 |
| 1 | 0.7 | 0.538 | 0.24-0.78 | 0.673 | 0.813 / 0.813 | 565 | 702 | 14.8 | 2.93 | 8.89 | 15.15 | 6.4 |
| 1 | 1.0 | 0.526 | 0.23-0.76 | 0.658 | 0.812 / 0.812 | 435 | 561 | 13.3 | 4.14 | 8.89 | 15.12 | 6.4 |
| 2 | 0.5 | 0.578 | 0.26-0.84 | 0.688 | 0.816 / 0.818 | 638 | 731 | 19.1 | 2.14 | 9.80 | 13.81 | 4.5 |
| 2 | 0.7 | 0.571 | 0.25-0.82 | 0.685 | 0.816 / 0.817 | 483 | 565 | 18.0 | 2.96 | 9.80 | 13.80 | 4.5 |
| 2 | 1.0 | 0.562 | 0.25-0.81 | 0.676 | 0.815 / 0.817 | 363 | 435 | 16.6 | 4.18 | 9.81 | 13.78 | 4.5 |
| 4 | 0.5 | 0.638 | 0.24-0.87 | 0.748 | 0.817 / 0.819 | 590 | 638 | 21.2 | 2.15 | 11.40 | 11.90 | 3.2 |
| 4 | 0.7 | 0.634 | 0.23-0.86 | 0.745 | 0.817 / 0.819 | 442 | 483 | 20.3 | 2.97 | 11.40 | 11.90 | 3.2 |
| 4 | 1.0 | 0.628 | 0.22-0.85 | 0.740 | 0.817 / 0.818 | 327 | 363 | 19.3 | 4.19 | 11.41 | 11.89 | 3.2 |
| 8 | 0.5 | 0.687 | 0.22-0.91 | 0.794 | 0.817 / 0.818 | 557 | 590 | 22.8 | 2.15 | 14.59 | 9.31 | 2.2 |
| 8 | 0.7 | 0.685 | 0.21-0.90 | 0.792 | 0.817 / 0.818 | 416 | 442 | 22.2 | 2.98 | 14.59 | 9.31 | 2.2 |
| 8 | 1.0 | 0.680 | 0.20-0.88 | 0.789 | 0.817 / 0.818 | 306 | 327 | 21.4 | 4.20 | 14.59 | 9.31 | 2.2 |

What the numbers show: no point reaches a swing of 0.7 V at ss_cold. The widest is 0.687 V (W = 8, ibias 0.5). Every point, and every W/2 twin, settles in under 1000 ns at ss_hot (longest 759 ns, and 926 ns for the W/2 twin of W = 0.84 at 0.5 uA). The least gain stays at 0.81-0.82 everywhere. Widening the follower raises the top of the column span, raises gm/Id (12-23 1/V, so weak to moderate inversion) and lowers sigma. It also raises Cpd, so the conversion gain falls from 15.4 to 9.3 uV/e.

Command: `python3 studies/follower_window.py` (about 9 minutes on 8 cores).

## Review case 1: select device

What you see: the tile's transfer (trim 32, follower 1/0.5, ibias 0.7 uA, 2 mV steps) with the PMOS select as drawn (sel_n = 0), and with the XSEL line of a rendered copy replaced by an NMOS from vdd to the follower's drain, its gate (the sel_n pin) at vdd. The NMOS is 2/0.15, and also 5.7/0.15, which is 19x the follower's W/L. "pd at 95%" is the highest pd at which the gain is at least 95% of its peak. The last column takes the span against 95% of the PMOS case's peak at that corner, so all three share one threshold.

| select | corner | peak gain | gain(vdd)/peak | pd at 95% V | swing V | least gain | span at PMOS threshold V |
| --- | --- | --- | --- | --- | --- | --- | --- |
| PMOS 0.84/0.15 | tt | 0.856 | 1.000 | 1.800 | 0.673 | 0.813 | 0.673 |
| PMOS 0.84/0.15 | ss_cold | 0.855 | 1.000 | 1.710 | 0.538 | 0.813 | 0.538 |
| NMOS 2/0.15 | tt | 0.835 | 0.900 | 1.770 | 0.731 | 0.793 | 0.598 |
| NMOS 2/0.15 | ss_cold | 0.828 | 0.819 | 1.656 | 0.601 | 0.787 | 0.426 |
| NMOS 5.7/0.15 | tt | 0.838 | 0.984 | 1.800 | 0.752 | 0.797 | 0.651 |
| NMOS 5.7/0.15 | ss_cold | 0.832 | 0.961 | 1.710 | 0.641 | 0.790 | 0.490 |

What the numbers show: with the PMOS select the gain at the reset level is at its peak at both corners. With the 2/0.15 NMOS it is 90% (tt) and 82% (ss_cold) of peak, and the gain only reaches 95% 30 and 54 mV below vdd. The 19x NMOS keeps the reset level above 95%. The NMOS cases show a larger swing by the spec's measure because their peak gain is lower, which lowers the 95% threshold. Against the PMOS case's threshold, their spans are narrower.

Command: `python3 studies/select_compare.py`.

## Review case 2: reset release order

What you see: one pixel and one column (its reference quarter fed ibias/4 = 0.175 uA, so the sink matches the tile at 0.7 uA), trim 32, 2 pF on col, pd left floating. The run goes reset 0.5 us (rst_n = 0, sel_n = 0), then precharge 0.1 us, then reset read 1 us. All edges are 1 ns. Values are at the end of the reset read. Order A: rst_n rises 10 ns before sel_n and pre. Order B: sel_n and pre rise 10 ns before rst_n. The other rows have rst_n first with a smaller gap.

| corner | order | pd V | pd - A mV | col V | col - A mV |
| --- | --- | --- | --- | --- | --- |
| tt | A, 10 ns | 1.87371 | 0 | 0.96761 | 0 |
| tt | B, 10 ns | 2.15275 | +279.04 | 1.21033 | +242.72 |
| tt | rst first, 0 ns | 1.87359 | -0.12 | 0.96750 | -0.10 |
| tt | rst first, 2 / 5 ns | 1.87371 | 0.00 | 0.96761 | 0.00 |
| ss_cold | A, 10 ns | 1.76967 | 0 | 0.83217 | 0 |
| ss_cold | B, 10 ns | 2.01480 | +245.13 | 1.04452 | +212.35 |
| ss_cold | rst first, 0 ns | 1.76986 | +0.20 | 0.83234 | +0.17 |
| ss_cold | rst first, 2 / 5 ns | 1.76967 | 0.00 | 0.83217 | 0.00 |

What the numbers show: in order A, pd ends 74 mV (tt) and 60 mV (ss_cold) above vdd, which is the reset switch's charge injection and feedthrough. Order B puts pd a further 279 mV (tt) and 245 mV (ss_cold) higher. There pd floats while the column is precharged and the follower is cut off, and it then rises with the column at the read. With rst_n first, every gap tried (0, 2, 5 ns) keeps pd within 1 mV of order A, so the least gap found is 0 ns. With no junction capacitance on pd (see above), these offsets are larger than the layout's would be. The reset-read pd lies above the 0..vdd range that the transfer study sweeps.

Command: `python3 studies/reset_order.py`.

## Review case 3: trim drift with temperature

What you see: the tile at ibias 0.7 uA and vdd 1.8 V, pd forced to 1.5 V, sel_n = 0. Column 0's code is swept 0..63 at 27 C (others at 32). The code whose step from 32 is nearest -18 mV and +18 mV is then held while the temperature runs over -20, 0, 27, 50, 85 C. This is done for each of tt, ss and ff (codes chosen again for each). Corrections are Vcol0(code) - Vcol0(32), in mV. dT is the least temperature change from 27 C at which |drift| reaches 0.25 mV, linearly interpolated between the simulated temperatures.

| process | code | -20 C | 0 C | 27 C | 50 C | 85 C | dT to 0.25 mV |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 47 | -16.752 | -17.326 | -18.131 | -18.855 | -20.026 | 7.9 K (up) |
| tt | 20 | +16.613 | +17.205 | +18.037 | +18.788 | +20.012 | 7.7 K (up) |
| ss | 47 | -16.298 | -16.829 | -17.585 | -18.272 | -19.403 | 8.4 K (up) |
| ss | 20 | +15.886 | +16.432 | +17.208 | +17.917 | +19.091 | 8.1 K (up) |
| ff | 46 | -16.309 | -16.865 | -17.645 | -18.342 | -19.465 | 8.2 K (up) |
| ff | 21 | +15.813 | +16.366 | +17.142 | +17.840 | +18.972 | 8.2 K (up) |

At 27 C, tt, code 0 sits 68.3 mV and code 63 sits 34.2 mV from code 32, and one LSB near code 32 is 1.29 mV (1.22 ss, 1.36 ff). What the numbers show: the correction grows with absolute temperature, by about 0.03 mV per K for an 18 mV correction. The drift is -1.9 to +2.0 mV over -20..85 C and reaches 0.25 mV within 8 K of the trim temperature.

Command: `python3 studies/trim_drift.py`.

## Cross-checks of the study figures

Each kind of figure above is compared at one point with a second simulation or a hand estimate by the tests in tests/test_cross_follower.py and tests/test_cross_pixel.py, which CI runs with the unit tests. They run at the committed sizes of doc/sizing.md (follower 8/0.5, ibias 0.45 uA, trim units 0.42/2.25), not at the sizes of the studies above, so they check each study's method rather than its printed table. Every test calls the study's own deck and measure for the study side. The figures below are from `build/venv/bin/python -m pytest -s tests/test_cross_follower.py tests/test_cross_pixel.py` on commit 834a8dd with the change that added this section.

| figure | point (tt) | study | second side | how the second side is made | tolerance |
|---|---|---|---|---|---|
| least gain | pd 1.5 V, trim 32 | 0.8479 | 0.8479 | gm/(gm + gmbs + gds + load) from the op | 2% |
| swing | pd 0 to vdd | 0.8072 V | 0.8072 V | 95% rule on a `.ac` gain at every dc point | 3 dc steps |
| settling | code 0, rising read edge | 529 ns | 542 ns | slew integrated on a forced-column sweep, then the tail C/(gm + gmbs + gds + load) down to 1 mV | 30% |
| read current | code 63, pd at vdd | 3.162 uA | 3.222 uA | lone reference, sink and one unit with its switch, I_sink + 63 I_unit | 3% |
| gm/Id | nearest mid swing | 23.15 1/V | 23.14 1/V | lone nfet at the same terminal voltages, 1 mV gate step | 2% |
| Cpd | pd 1.5 V | 14.57 fF | 14.56 fF | kit diode card at 1.5 V reverse bias, follower Cgs (1 - gain) + Cgd + Cgb with overlaps, reset drain | 15% |
| trim LSB | code 31 to 33 | -0.809 mV | -0.853 mV | one bit-0 unit current over the follower's source-side conductance | 10% |
| trim drift, sense and size | code 58, 27 to 85 C | +13.3% | +19.3% | (85 + 273.15)/(27 + 273.15) - 1, within a factor of 2 | factor 2 |
| trim drift, with inversion level | same | +13.3% | +19.3% | same, allowed 13.2% from the follower's (gm + gmbs)/Id of 26.1 1/V | 13.2% (listed miss) |
| reset order shift | order B - order A, 10 ns | 311 mV | 935 mV | column and drain rise times Cgs and Cgd over the pd node capacitance | 25% (listed miss) |

The conversion gain follows from Cpd and the gain at the same point (9.32 uV/e from the study against 9.33 uV/e from the estimate). The settling tolerance of 30% would not catch a time counted from the precharge edge instead of the read edge (about 100 ns, or 19%). The measure's start is tested on its own in tests/test_studies.py, where an exponential that starts at the read edge must give its time constant times ln(1 V / 1 mV) within 1 ns.

### Listed misses

Two comparisons fall outside the tolerance that was set before they were run. They stay in the tests as expected failures, which do not fail CI.

- **Reset order shift.** The charge-coupling estimate gives 935 mV and the study 311 mV. With the 8/0.5 follower, order B takes pd up to 2.47 V during the reset read. There the reset PMOS's drain junction to its n-well is forward biased (about 1.4 uA in a separate run outside the tests that saved the junction current), and pd is still falling by 35 mV/us at the end of the run. The coupling estimate has no such clamp. The order rule of doc/tile.md does not depend on the size of the shift, and it stays as stated.
- **Trim drift with the inversion level.** The correction grows with temperature as it should, by 13.3% from 27 to 85 C against 19.3% for pure weak inversion. The allowance of 13.2%, derived from the follower's inversion factor at 27 C, is missed because that factor itself falls from 1.48 to 1.40 between 27 and 85 C, which the derivation holds constant. The test of sense and size (within a factor of 2) passes.

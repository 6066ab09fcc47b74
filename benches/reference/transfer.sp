* transfer: tight reference of the transfer bench, a dc sweep of pd with a second tile for the reset level
.include ../../build/benches/operating.spice
.include ../trim.spice
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 gmin=1e-15

* conditions; the specification's rows set them
.param vdd=1.8 cload=2p trim=0.5

Vdd vdd 0 {vdd}
Vss vss 0 0

* transfer tile: pd of every column forced, row selected
Ibias vdd ibias {ibias}
Vrst rst_n 0 {vdd}
Vsel sel_n 0 0
Vpre pre 0 0
Vpd pdf 0 0
Cl0 col0 0 {cload}
Cl1 col1 0 {cload}
Cl2 col2 0 {cload}
Cl3 col3 0 {cload}
Xtile vdd vss ibias rst_n sel_n pre pdf pdf pdf pdf col0 col1 col2 col3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 pixel_tile

* reset-level tile: reset, precharge and reset read with pd floating
Ibiasr vdd ibiasr {ibias}
Vrstr rst_nr 0 PWL(0 0 0.49u 0 0.491u {vdd})
Vselr sel_nr 0 PWL(0 0 0.5u 0 0.501u {vdd} 0.6u {vdd} 0.601u 0)
Vprer prer 0 PWL(0 0 0.5u 0 0.501u {vdd} 0.6u {vdd} 0.601u 0)
Clr0 colr0 0 {cload}
Clr1 colr1 0 {cload}
Clr2 colr2 0 {cload}
Clr3 colr3 0 {cload}
Xreset vdd vss ibiasr rst_nr sel_nr prer pdr0 pdr1 pdr2 pdr3 colr0 colr1 colr2 colr3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 pixel_tile

.control
set wr_singlescale
set wr_vecnames
set numdgt=9

* reset level: pd at the reset read's sample, 1 us into the read
tran 0.5n 1.6u 0 2n
meas tran reset_level0 find v(pdr0) at=1.6u
meas tran reset_level1 find v(pdr1) at=1.6u
meas tran reset_level2 find v(pdr2) at=1.6u
meas tran reset_level3 find v(pdr3) at=1.6u
print reset_level0 reset_level1 reset_level2 reset_level3 > reset_level.txt
let top = max(max(reset_level0, reset_level1), max(reset_level2, reset_level3)) + 0.002

* transfer sweep to just past the highest reset level
dc Vpd 0 $&top 0.002
wrdata transfer.txt v(col0) v(col1) v(col2) v(col3)
.endc
.end

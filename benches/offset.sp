* offset: reset reads of the readout sequence at the calibration's codes
.include ../build/benches/operating.spice
.option reltol=3e-4 vntol=1e-8 abstol=1e-14 gmin=1e-15 trtol=1

.param vdd=1.8 cload=2p

* one slot a read: reset at the read's codes, precharge, reset read sampled at its end
.param tedge=1n tgap=10n treset=0.5u tpre=0.1u tread=1u
.param tslot={treset+tpre+tread+tgap} tmax=100n

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}

Cl0 col0 0 {cload}
Cl1 col1 0 {cload}
Cl2 col2 0 {cload}
Cl3 col3 0 {cload}

* control and trim sources of each slot, the samples and the transient
.include slots.spice

Xtile vdd vss ibias rst_n sel_n pre pd0 pd1 pd2 pd3 col0 col1 col2 col3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 pixel_tile
.end

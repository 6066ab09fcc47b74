* offset_op: every trim code at the operating point, pd held at vdd through the reset
.include ../build/benches/operating.spice
.option reltol=1e-6 vntol=1e-9 abstol=1e-14 gmin=1e-15

.param vdd=1.8

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}

* reset on and row selected, no precharge
Vrst rst_n 0 0
Vsel sel_n 0 0
Vpre pre 0 0

* Start every code's solution near the column's level, because the compatible mode solves each
* point of a dc sweep afresh, and without a start near col half the points at ss_cold need gmin stepping
.nodeset v(col0)={vdd-0.7} v(col1)={vdd-0.7} v(col2)={vdd-0.7} v(col3)={vdd-0.7}
.nodeset v(pd0)={vdd} v(pd1)={vdd} v(pd2)={vdd} v(pd3)={vdd}

* trim sources, one a pin, and the control block that steps the codes
.include codes.spice

Xtile vdd vss ibias rst_n sel_n pre pd0 pd1 pd2 pd3 col0 col1 col2 col3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 pixel_tile
.end

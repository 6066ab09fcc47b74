* offset_op: every trim code at the operating point, pd held at vdd through the reset, and the reads' noise
.include ../build/benches/operating.spice
.option reltol=1e-6 vntol=1e-9 abstol=1e-14 gmin=1e-15

.param vdd=1.8 cload=2p

Vdd vdd 0 DC {vdd} AC 0
Vss vss 0 0
Ib vdd ibias {ibias}

Cl0 col0 0 {cload}
Cl1 col1 0 {cload}
Cl2 col2 0 {cload}
Cl3 col3 0 {cload}

* Hold each pd through a noiseless 1 Gohm once the noise runs turn the reset off, so that above a
* few kHz pd floats as it does in a read and the holder adds no noise of its own
Rh0 pd0 hold 1G noisy=0
Rh1 pd1 hold 1G noisy=0
Rh2 pd2 hold 1G noisy=0
Rh3 pd3 hold 1G noisy=0
Vhold hold 0 {vdd}

* test charge into each pd for the conversion gain
Iq0 0 pd0 DC 0 AC 0
Iq1 0 pd1 DC 0 AC 0
Iq2 0 pd2 DC 0 AC 0
Iq3 0 pd3 DC 0 AC 0

* reset on and row selected, no precharge
Vrst rst_n 0 0
Vsel sel_n 0 0
Vpre pre 0 0

* Start every code's solution near the column's level, because the compatible mode solves each
* point of a dc sweep afresh, and without a start near col half the points at ss_cold need gmin stepping
.nodeset v(col0)={vdd-0.7} v(col1)={vdd-0.7} v(col2)={vdd-0.7} v(col3)={vdd-0.7}
.nodeset v(pd0)={vdd} v(pd1)={vdd} v(pd2)={vdd} v(pd3)={vdd}

* Start the bias line near its level as well, which saves about a quarter of the Newton iterations of the
* doubled-LSB copy's sweep
.nodeset v(ibias)=0.5

* trim sources, one a pin, and the control block that steps the codes and runs the noise
.include codes.spice

Xtile vdd vss ibias rst_n sel_n pre pd0 pd1 pd2 pd3 col0 col1 col2 col3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 pixel_tile
.end

* settle: column settling over the readout sequence with pd floating
.include ../build/benches/operating.spice
.include trim.spice
.option reltol=1e-3 vntol=1e-6 abstol=1e-12 gmin=1e-15

* conditions; the specification's rows set them
.param vdd=1.8 cload=2p trim=0

* sequence timing: shortest row with each read extended past its sample
.param tedge=1n treset=0.5u tgap=10n tpre=0.1u tint=1u tread=3u
.param iphoto=5n
.param t1={treset}
.param t2={t1+tint}
.param t3={t2+tpre}
.param t4={t3+tread}
.param t5={t4+treset}
.param t6={t5+tpre}
.param tstop={t6+tread}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}

* reset, integrate, precharge, signal read, reset, precharge, reset read
Vrst rst_n 0 PWL(0 0 {t1-tgap} 0 {t1-tgap+tedge} {vdd} {t4} {vdd} {t4+tedge} 0 {t5-tgap} 0 {t5-tgap+tedge} {vdd})
Vsel sel_n 0 PWL(0 0 {t1} 0 {t1+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t5} 0 {t5+tedge} {vdd} {t6} {vdd} {t6+tedge} 0)
Vpre pre 0 PWL(0 0 {t2} 0 {t2+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t5} 0 {t5+tedge} {vdd} {t6} {vdd} {t6+tedge} 0)

* photocurrent during the integration only
Iph0 pd0 0 PWL(0 0 {t1} 0 {t1+tedge} {iphoto} {t2} {iphoto} {t2+tedge} 0)
Iph1 pd1 0 PWL(0 0 {t1} 0 {t1+tedge} {iphoto} {t2} {iphoto} {t2+tedge} 0)
Iph2 pd2 0 PWL(0 0 {t1} 0 {t1+tedge} {iphoto} {t2} {iphoto} {t2+tedge} 0)
Iph3 pd3 0 PWL(0 0 {t1} 0 {t1+tedge} {iphoto} {t2} {iphoto} {t2+tedge} 0)

Cl0 col0 0 {cload}
Cl1 col1 0 {cload}
Cl2 col2 0 {cload}
Cl3 col3 0 {cload}

Xtile vdd vss ibias rst_n sel_n pre pd0 pd1 pd2 pd3 col0 col1 col2 col3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 pixel_tile


.tran 0.5n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata settle.txt v(col0) v(col1) v(col2) v(col3) v(pd0) v(pd1) v(pd2) v(pd3) v(pre) v(sel_n) v(rst_n)
.endc
.end

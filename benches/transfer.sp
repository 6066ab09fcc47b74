* transfer: follower gain and linear output swing, pd forced from ground past the reset level
.include ../build/benches/operating.spice
.include trim.spice
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 gmin=1e-15

* conditions; the specification's rows set them
.param vdd=1.8 cload=2p trim=0.5

* reset read, then a ramp of pd slow enough that the column lags it by tens of microvolts
.param tswitch=1.61u tsweep=2u tramp=4m overdrive=0.2
.param tstop={tsweep+tramp}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}

* reset, precharge and reset read with pd floating; pd at the read's sample is the reset level
Vrst rst_n 0 PWL(0 0 0.49u 0 0.491u {vdd})
Vsel sel_n 0 PWL(0 0 0.5u 0 0.501u {vdd} 0.6u {vdd} 0.601u 0)
Vpre pre 0 PWL(0 0 0.5u 0 0.501u {vdd} 0.6u {vdd} 0.601u 0)
Cl0 col0 0 {cload}
Cl1 col1 0 {cload}
Cl2 col2 0 {cload}
Cl3 col3 0 {cload}
Xtile vdd vss ibias rst_n sel_n pre pd0 pd1 pd2 pd3 col0 col1 col2 col3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 pixel_tile

* sweep source, switched onto every pd after the sample and ramped from ground
Vpd pdf 0 PWL(0 0 {tsweep} 0 {tstop} {vdd+overdrive})
Vforce force 0 PWL(0 0 {tswitch} 0 {tswitch+1n} 1)
Sf0 pd0 pdf force 0 forcing
Sf1 pd1 pdf force 0 forcing
Sf2 pd2 pdf force 0 forcing
Sf3 pd3 pdf force 0 forcing
.model forcing sw vt=0.5 vh=0 ron=1 roff=1e15

.tran 1n {tstop} 0 4u

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
run
meas tran reset_level0 find v(pd0) at=1.6u
meas tran reset_level1 find v(pd1) at=1.6u
meas tran reset_level2 find v(pd2) at=1.6u
meas tran reset_level3 find v(pd3) at=1.6u
print reset_level0 reset_level1 reset_level2 reset_level3 > reset_level.txt
wrdata transfer.txt v(pd0) v(pd1) v(pd2) v(pd3) v(col0) v(col1) v(col2) v(col3)
.endc
.end

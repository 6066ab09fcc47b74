* supply: mean current from vdd and the bias input over back-to-back readout cycles
.include ../build/benches/operating.spice
.include trim.spice
.option reltol=1e-3 vntol=1e-8 abstol=1e-14 gmin=1e-15

* conditions; the specification's rows set them
.param vdd=1.8 cload=2p trim=1

* shortest row: precharge, signal read, reset, precharge, reset read
.param tedge=1n tgap=10n tpre=0.1u tread=1u treset=0.5u
.param tstart={treset}
.param tsignal={tstart+tpre}
.param treset0={tsignal+tread}
.param tprecharge={treset0+treset}
.param tread0={tprecharge+tpre}
.param trow={tread0+tread-tstart}
.param tstop={tstart+4*trow+0.05u}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias bias 0 {vdd}
Ibias bias ibias {ibias}

* a reset, then rows repeated from tstart; the photodiodes stay dark
Vrst rst_n 0 PWL(0 0 {tstart-tgap} 0 {tstart-tgap+tedge} {vdd} {tstart} {vdd} {treset0} {vdd} {treset0+tedge} 0
+ {tprecharge-tgap} 0 {tprecharge-tgap+tedge} {vdd} {tstart+trow} {vdd}) r={tstart}
Vsel sel_n 0 PWL(0 0 {tstart} 0 {tstart+tedge} {vdd} {tsignal} {vdd} {tsignal+tedge} 0
+ {tprecharge} 0 {tprecharge+tedge} {vdd} {tread0} {vdd} {tread0+tedge} 0 {tstart+trow} 0) r={tstart}
Vpre pre 0 PWL(0 0 {tstart} 0 {tstart+tedge} {vdd} {tsignal} {vdd} {tsignal+tedge} 0
+ {tprecharge} 0 {tprecharge+tedge} {vdd} {tread0} {vdd} {tread0+tedge} 0 {tstart+trow} 0) r={tstart}

Cl0 col0 0 {cload}
Cl1 col1 0 {cload}
Cl2 col2 0 {cload}
Cl3 col3 0 {cload}

Xtile vdd vss ibias rst_n sel_n pre pd0 pd1 pd2 pd3 col0 col1 col2 col3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 pixel_tile

.tran 0.5n {tstop} 0 100n

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata supply.txt i(vdd) i(vbias) v(col0) v(col1) v(col2) v(col3) v(pre) v(sel_n) v(rst_n)
.endc
.end

* pd_node: photodiode node capacitance and conversion gain by small-signal analysis, row selected
.include ../build/benches/operating.spice
.include trim.spice
.option reltol=1e-5 vntol=1e-8 abstol=1e-16 gmin=1e-16

* conditions; pd is held at vpd through a resistor, which adds only to the real part of its admittance
.param vdd=1.8 cload=2p trim=0.5 vpd=1.5

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}
Vrst rst_n 0 {vdd}
Vsel sel_n 0 0
Vpre pre 0 0
Vhold hold 0 {vpd}
Rh0 hold pd0 1e9
Rh1 hold pd1 1e9
Rh2 hold pd2 1e9
Rh3 hold pd3 1e9

* unit small-signal current into pd0
Iac 0 pd0 dc 0 ac 1

Cl0 col0 0 {cload}
Cl1 col1 0 {cload}
Cl2 col2 0 {cload}
Cl3 col3 0 {cload}

Xtile vdd vss ibias rst_n sel_n pre pd0 pd1 pd2 pd3 col0 col1 col2 col3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 pixel_tile

.control
set numdgt=9

* admittance of pd0 at 100 kHz; its imaginary part is the node capacitance
ac lin 1 100k 100k
let admittance = 1 / v(pd0)
let pd_capacitance_ff = imag(admittance) / (2 * pi * 100e3) * 1e15
let pd_follower_gain = real(v(col0) / v(pd0))
let pd_conversion_gain = 1.602177e-19 / (pd_capacitance_ff * 1e-15) * 1e6
let col_conversion_gain = pd_conversion_gain * pd_follower_gain
print pd_capacitance_ff pd_follower_gain pd_conversion_gain col_conversion_gain
.endc
.end

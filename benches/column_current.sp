* column_current: each column's sink current over 40 mismatch samples of the tile's bias mirror
.include ../build/benches/operating.spice

* supply; the runner sets each corner's
.param vdd=1.8

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}

* each column's share of the bias mirror, its line held near the read level; the DAC is off at code 0
Xb0 vss ibias c0 column_bias
Xb1 vss ibias c1 column_bias
Xb2 vss ibias c2 column_bias
Xb3 vss ibias c3 column_bias
Vc0 c0 vss {vdd-0.6}
Vc1 c1 vss {vdd-0.6}
Vc2 c2 vss {vdd-0.6}
Vc3 c3 vss {vdd-0.6}

* Draw each sample afresh: the runner takes the kit's mismatch sections without .option seed, and
* setseed before each reset fixes the sample by its number
.control
set appendwrite
set wr_singlescale
set numdgt=9
let sample = 1
while sample <= 40
  setseed $&sample
  reset
  op
  wrdata column_current.txt i(vc0) i(vc1) i(vc2) i(vc3)
  let sample = sample + 1
end
.endc
.end

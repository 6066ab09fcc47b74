* col_node: column-line capacitance of one unselected pixel and of the column circuit, and the hole's junction
.include ../build/benches/operating.spice
.option reltol=1e-5 vntol=1e-8 abstol=1e-16 gmin=1e-16

* conditions; col sits at a read level, pd at a photodiode level, both held through resistors;
* the hole's area and perimeter come with the operating point
.param vdd=1.8 vcol=1.0 vpd=1.8

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst rst_n 0 {vdd}
Vsel sel_n 0 {vdd}
Vcol hold 0 {vcol}
Rcol hold col 1e9
Vpd pdhold 0 {vpd}
Rpd pdhold pd 1e9

* unit small-signal current into col
Iac 0 col dc 0 ac 1

Xpixel vdd vss rst_n sel_n pd col pixel

* the column circuit on a line of its own, trim code 0, precharge off
Ib vdd ibias {ibias}
Vcolumn holdc 0 {vcol}
Rcolumn holdc colc 1e9
Iacc 0 colc dc 0 ac 1
Xcolumn vss ibias colc vss vss vss vss vss vss vss vss column

* the hole's junction to the deep n-well on vdd, from the kit's model, on a copy of col
Vjunction hole 0 {vcol}
Xhole hole vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={hole_area} perim={hole_perim}

.control
set numdgt=9

* admittance of col at 100 kHz; its imaginary part is the node capacitance
ac lin 1 100k 100k
let col_capacitance_ff = imag(1 / v(col)) / (2 * pi * 100e3) * 1e15
let column_capacitance_ff = imag(1 / v(colc)) / (2 * pi * 100e3) * 1e15
print col_capacitance_ff column_capacitance_ff
op
let hole_junction_ff = @d.xhole.dsky130_fd_pr__model__parasitic__diode_pw2dn[cd] * 1e15
print hole_junction_ff
showmod d.xhole.dsky130_fd_pr__model__parasitic__diode_pw2dn : cj mj pb cjsw mjsw php tnom cta ctp tpb tphp
.endc
.end

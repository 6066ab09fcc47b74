* follower_op: one pixel's column level with pd held, and test behaviours keyed to reset_l
.include ../../../build/benches/operating.spice
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 gmin=1e-15

* conditions
.param vdd=1.8 vpd=1.2

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst rst_n 0 {vdd}
Vsel sel_n 0 0
Vpd pd 0 {vpd}
Ib col 0 {ibias}
Xp vdd vss rst_n sel_n pd col pixel

.control
op
let col_level = v(col)

* reset_l of 0.55, 0.6, 0.65 or 0.7 um makes the candidate print a garbled figure, print none,
* make ngspice print an error line, or wait 30 s beside a file named kill_me for the test to kill
* ngspice. The reset is off, so its length leaves col alone.
let flag = @m.xp.xrst.msky130_fd_pr__pfet_01v8[l] * 1e6
if flag > 0.545 & flag < 0.555
  echo "col_level = 0.5x8"
end
if flag > 0.595 & flag < 0.605
  echo "no figure from this candidate"
end
if flag > 0.645 & flag < 0.655
  setplot noplot
  print col_level
end
if flag > 0.695 & flag < 0.705
  shell touch kill_me
  shell sleep 30
end
if flag < 0.545
  print col_level
end
.endc
.end

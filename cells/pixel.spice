* pixel
.subckt pixel vdd vss rst_n sel_n pd col

* photodiode, n+ in p-well
XD0 vss pd sky130_fd_pr__diode_pw2nd_05v5 area={{ photodiode_area }} perim={{ photodiode_perim }}

* hard reset to vdd
XRST pd rst_n vdd vdd sky130_fd_pr__pfet_01v8 w={{ reset_w }} l={{ reset_l }}
+ {{ reset_junctions }}

* row select on the follower's drain side
XSEL dr sel_n vdd vdd sky130_fd_pr__pfet_01v8 w={{ select_w }} l={{ select_l }}
+ {{ select_junctions }}

* source follower, body on col in its own p-well
XSF dr pd col col sky130_fd_pr__nfet_01v8 w={{ follower_w }} l={{ follower_l }}
+ {{ follower_junctions }}
.ends pixel

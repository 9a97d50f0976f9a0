.subckt rxterm padp padn ct vss
* 50 ohm a side as four 200 ohm legs, so the heads' spread is under a third of the leg
xrp padp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4
xrn padn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4
* centre tap to ground for the common mode
xct ct vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends rxterm

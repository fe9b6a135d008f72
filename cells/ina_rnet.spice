.subckt ina_rnet o1 f1 f2 o2 m p ref out vss

* one row, placed in the order listed
* Each difference-amplifier ratio is centred on its own single unit and the row mirrors about rg,
* so a linear gradient cancels in both ratios and in the first-stage gain.
* unit w=11.1 l=542 (6016 um2 for 0.046 percent sigma on the kit's 3.55 percent um, about 15.9 kohm for 2 uA at 30 mV offset)

Xdummy_left vss vss vss sky130_fd_pr__res_high_po w=11.1 l=542
Xr2a_1 o1 mid_o1 vss sky130_fd_pr__res_high_po w=11.1 l=542
Xr2d_1 m mid_out vss sky130_fd_pr__res_high_po w=11.1 l=542
Xr1d o1 m vss sky130_fd_pr__res_high_po w=11.1 l=542
Xr2d_2 mid_out out vss sky130_fd_pr__res_high_po w=11.1 l=542
Xr2a_2 mid_o1 f1 vss sky130_fd_pr__res_high_po w=11.1 l=542
Xrg f1 f2 vss sky130_fd_pr__res_high_po w=11.1 l=542
Xr2b_2 f2 mid_o2 vss sky130_fd_pr__res_high_po w=11.1 l=542
Xr4d_1 p mid_ref vss sky130_fd_pr__res_high_po w=11.1 l=542
Xr3d o2 p vss sky130_fd_pr__res_high_po w=11.1 l=542
Xr4d_2 mid_ref ref vss sky130_fd_pr__res_high_po w=11.1 l=542
Xr2b_1 mid_o2 o2 vss sky130_fd_pr__res_high_po w=11.1 l=542
Xdummy_right vss vss vss sky130_fd_pr__res_high_po w=11.1 l=542

.ends ina_rnet

.subckt settle_ctl vdd vss fs g0 g1 g2 pbias nbias fsi fsi_b

* fs pin pull-down
Xfs_pull fs vdd vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 7 ua, only while fs is driven high

* power-on reset
* live charges once the bias is up and drains through Xlive_drain when the supply falls, so a
* dip that takes it under the inverter's threshold empties the timer again
Xlive_src live pbias vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 40 na, fills live in a few us
Xlive_drain live vdd vss vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on once vdd falls under live
Xlive_cap live vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xlive_inv_n live_b live vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-down lifts the threshold, so a shallower dip re-arms
Xlive_inv_p live_b live vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* g0 edge detector
* edge_g0 is g0 xor its delayed copy, high for the few us that the delay cell takes to follow an edge
Xinv_g0_n g0_b g0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_g0_p g0_b g0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdly_g0_ps g0_up pbias vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 40 na into 0.2 pf, 4 us
Xdly_g0_pw g0_ramp g0_b g0_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdly_g0_nw g0_ramp g0_b g0_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdly_g0_ns g0_dn nbias vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ about 0.2 ua, 1 us; w 0.6 stays out of the bin with negative pclm at ss
Xdly_g0_cap g0_ramp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xlate_g0_b_n g0_late_b g0_ramp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_g0_b_p g0_late_b g0_ramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlate_g0_n g0_late g0_late_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_g0_p g0_late g0_late_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g0_na edge_g0 g0_b xor_g0_x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g0_nb xor_g0_x g0_late_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g0_nc edge_g0 g0 xor_g0_y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g0_nd xor_g0_y g0_late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g0_pa xor_g0_z g0_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxor_g0_pb xor_g0_z g0_late_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxor_g0_pc edge_g0 g0 xor_g0_z vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxor_g0_pd edge_g0 g0_late xor_g0_z vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* g1 edge detector
Xinv_g1_n g1_b g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_g1_p g1_b g1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdly_g1_ps g1_up pbias vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 40 na into 0.2 pf, 4 us
Xdly_g1_pw g1_ramp g1_b g1_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdly_g1_nw g1_ramp g1_b g1_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdly_g1_ns g1_dn nbias vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ about 0.2 ua, 1 us; w 0.6 stays out of the bin with negative pclm at ss
Xdly_g1_cap g1_ramp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xlate_g1_b_n g1_late_b g1_ramp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_g1_b_p g1_late_b g1_ramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlate_g1_n g1_late g1_late_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_g1_p g1_late g1_late_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g1_na edge_g1 g1_b xor_g1_x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g1_nb xor_g1_x g1_late_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g1_nc edge_g1 g1 xor_g1_y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g1_nd xor_g1_y g1_late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g1_pa xor_g1_z g1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxor_g1_pb xor_g1_z g1_late_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxor_g1_pc edge_g1 g1 xor_g1_z vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxor_g1_pd edge_g1 g1_late xor_g1_z vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* g2 edge detector
Xinv_g2_n g2_b g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_g2_p g2_b g2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdly_g2_ps g2_up pbias vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 40 na into 0.2 pf, 4 us
Xdly_g2_pw g2_ramp g2_b g2_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdly_g2_nw g2_ramp g2_b g2_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdly_g2_ns g2_dn nbias vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ about 0.2 ua, 1 us; w 0.6 stays out of the bin with negative pclm at ss
Xdly_g2_cap g2_ramp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xlate_g2_b_n g2_late_b g2_ramp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_g2_b_p g2_late_b g2_ramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlate_g2_n g2_late g2_late_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_g2_p g2_late g2_late_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g2_na edge_g2 g2_b xor_g2_x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g2_nb xor_g2_x g2_late_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g2_nc edge_g2 g2 xor_g2_y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g2_nd xor_g2_y g2_late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxor_g2_pa xor_g2_z g2_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxor_g2_pb xor_g2_z g2_late_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxor_g2_pc edge_g2 g2 xor_g2_z vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxor_g2_pd edge_g2 g2_late xor_g2_z vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* timing capacitor, eight equal units of about 2.9 pf
Xtimer_cap1 timer vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38
Xtimer_cap2 timer vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38
Xtimer_cap3 timer vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38
Xtimer_cap4 timer vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38
Xtimer_cap5 timer vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38
Xtimer_cap6 timer vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38
Xtimer_cap7 timer vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38
Xtimer_cap8 timer vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38

* timer charge current
* 24 devices of L 20 in series, since the kit's bins stop at L 20, copy about 1.7 na from the 1 ua
* unit. The current stops by itself once the timer reaches vdd.
Xtimer_src1 stack1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src2 stack2 pbias stack1 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src3 stack3 pbias stack2 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src4 stack4 pbias stack3 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src5 stack5 pbias stack4 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src6 stack6 pbias stack5 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src7 stack7 pbias stack6 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src8 stack8 pbias stack7 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src9 stack9 pbias stack8 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src10 stack10 pbias stack9 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src11 stack11 pbias stack10 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src12 stack12 pbias stack11 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src13 stack13 pbias stack12 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src14 stack14 pbias stack13 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src15 stack15 pbias stack14 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src16 stack16 pbias stack15 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src17 stack17 pbias stack16 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src18 stack18 pbias stack17 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src19 stack19 pbias stack18 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src20 stack20 pbias stack19 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src21 stack21 pbias stack20 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src22 stack22 pbias stack21 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src23 stack23 pbias stack22 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimer_src24 timer pbias stack23 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timer reset
Xreset_live_b timer live_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ empties the timer well inside the edge pulse, leaks pa at ff_hot
Xreset_edge_g0 timer edge_g0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_edge_g1 timer edge_g1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_edge_g2 timer edge_g2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* schmitt trigger, running is high until the timer passes about 0.6 vdd
Xsch_n1 sch_n timer vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ l 1 keeps the crossbar current of the slow ramp to a few ua
Xsch_n2 running timer sch_n vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsch_nf vdd running sch_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsch_p1 sch_p timer vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsch_p2 running timer sch_p vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsch_pf vss running sch_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fsi is fs or running
Xnor_na request_b fs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_nb request_b running vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor_pa nor_x fs vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnor_pb request_b running nor_x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdrv_fsi_n fsi request_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ six switch gates and wire, about 150 ff
Xdrv_fsi_p fsi request_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrv_fsi_b_n fsi_b fsi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrv_fsi_b_p fsi_b fsi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends settle_ctl

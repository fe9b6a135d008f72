.subckt pga_net vdd vss top bot fb sel_1 sel_5 sel_10 sel_50 sel_100 sel_1_b sel_5_b sel_10_b sel_50_b sel_100_b

* string of 40 kohm strips, one width and length throughout so heads and edge bias cancel in every ratio
* bottom two 20 kohm units are strip pairs in parallel and sit at the array centre
* upper strips split evenly to both sides, one dummy strip at each end

Xdummy_left vss vss vss sky130_fd_pr__res_high_po w=1.41 l=172

* gain 100 and 50 units
Xunit_100_a bot tap_100 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xunit_100_b bot tap_100 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xunit_50_a tap_100 tap_50 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xunit_50_b tap_100 tap_50 vss sky130_fd_pr__res_high_po w=1.41 l=172

* tap 50 to tap 10
Xseg_10_1 tap_50 seg_10_1 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_10_2 seg_10_1 seg_10_2 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_10_3 seg_10_2 seg_10_3 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_10_4 seg_10_3 tap_10 vss sky130_fd_pr__res_high_po w=1.41 l=172

* tap 10 to tap 5
Xseg_5_1 tap_10 seg_5_1 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_5_2 seg_5_1 seg_5_2 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_5_3 seg_5_2 seg_5_3 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_5_4 seg_5_3 seg_5_4 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_5_5 seg_5_4 tap_5 vss sky130_fd_pr__res_high_po w=1.41 l=172

* tap 5 to top
Xseg_top_1 tap_5 seg_top_1 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_2 seg_top_1 seg_top_2 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_3 seg_top_2 seg_top_3 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_4 seg_top_3 seg_top_4 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_5 seg_top_4 seg_top_5 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_6 seg_top_5 seg_top_6 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_7 seg_top_6 seg_top_7 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_8 seg_top_7 seg_top_8 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_9 seg_top_8 seg_top_9 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_10 seg_top_9 seg_top_10 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_11 seg_top_10 seg_top_11 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_12 seg_top_11 seg_top_12 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_13 seg_top_12 seg_top_13 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_14 seg_top_13 seg_top_14 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_15 seg_top_14 seg_top_15 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_16 seg_top_15 seg_top_16 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_17 seg_top_16 seg_top_17 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_18 seg_top_17 seg_top_18 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_19 seg_top_18 seg_top_19 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_20 seg_top_19 seg_top_20 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_21 seg_top_20 seg_top_21 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_22 seg_top_21 seg_top_22 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_23 seg_top_22 seg_top_23 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_24 seg_top_23 seg_top_24 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_25 seg_top_24 seg_top_25 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_26 seg_top_25 seg_top_26 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_27 seg_top_26 seg_top_27 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_28 seg_top_27 seg_top_28 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_29 seg_top_28 seg_top_29 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_30 seg_top_29 seg_top_30 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_31 seg_top_30 seg_top_31 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_32 seg_top_31 seg_top_32 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_33 seg_top_32 seg_top_33 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_34 seg_top_33 seg_top_34 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_35 seg_top_34 seg_top_35 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_36 seg_top_35 seg_top_36 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_37 seg_top_36 seg_top_37 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_38 seg_top_37 seg_top_38 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_39 seg_top_38 seg_top_39 vss sky130_fd_pr__res_high_po w=1.41 l=172
Xseg_top_40 seg_top_39 top vss sky130_fd_pr__res_high_po w=1.41 l=172

Xdummy_right vss vss vss sky130_fd_pr__res_high_po w=1.41 l=172

* tap switches
* l=0.5 keeps off-state leakage at fb low, gain 1 pair wider since it sits inside the follower loop
Xsw_1_n fb sel_1 top vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsw_1_p fb sel_1_b top vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsw_5_n fb sel_5 tap_5 vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_5_p fb sel_5_b tap_5 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_10_n fb sel_10 tap_10 vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_10_p fb sel_10_b tap_10 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_50_n fb sel_50 tap_50 vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_50_p fb sel_50_b tap_50 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_100_n fb sel_100 tap_100 vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_100_p fb sel_100_b tap_100 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase lead
* 1.5 pF from top to fb balances the tap resistance against the op-amp input capacitance (about 6 pF).
* Without it the gain 5 loop, 320 kohm at the tap, keeps only about 23 degrees. Bottom plate on top.
Xlead fb top sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends pga_net

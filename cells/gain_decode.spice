.subckt gain_decode vdd vss g0 g1 g2 sel_1 sel_5 sel_10 sel_50 sel_100 sel_1_b sel_5_b sel_10_b sel_50_b sel_100_b

* inverters n 0.42 p 0.84 for balanced edges, nand3 pull-down 3x wide for the stack

* input inverters
* the g2 inverter output is sel_100_b itself
Xinv_g0_n g0_b g0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_g0_p g0_b g0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_g1_n g1_b g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_g1_p g1_b g1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_g2_n sel_100_b g2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_g2_p sel_100_b g2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select 1
Xnand_1_na sel_1_b sel_100_b nand_1_x vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_1_nb nand_1_x g1_b nand_1_y vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_1_nc nand_1_y g0_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_1_pa sel_1_b sel_100_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand_1_pb sel_1_b g1_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand_1_pc sel_1_b g0_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_1_n sel_1 sel_1_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_1_p sel_1 sel_1_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select 5
Xnand_5_na sel_5_b sel_100_b nand_5_x vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_5_nb nand_5_x g1_b nand_5_y vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_5_nc nand_5_y g0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_5_pa sel_5_b sel_100_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand_5_pb sel_5_b g1_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand_5_pc sel_5_b g0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_5_n sel_5 sel_5_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_5_p sel_5 sel_5_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select 10
Xnand_10_na sel_10_b sel_100_b nand_10_x vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_10_nb nand_10_x g1 nand_10_y vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_10_nc nand_10_y g0_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_10_pa sel_10_b sel_100_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand_10_pb sel_10_b g1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand_10_pc sel_10_b g0_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_10_n sel_10 sel_10_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_10_p sel_10 sel_10_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select 50
Xnand_50_na sel_50_b sel_100_b nand_50_x vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_50_nb nand_50_x g1 nand_50_y vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_50_nc nand_50_y g0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand_50_pa sel_50_b sel_100_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand_50_pb sel_50_b g1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand_50_pc sel_50_b g0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv_50_n sel_50 sel_50_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_50_p sel_50 sel_50_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select 100
Xinv_100_n sel_100 sel_100_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_100_p sel_100 sel_100_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends gain_decode

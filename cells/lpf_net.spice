.subckt lpf_net in m out vss

* input and feedback resistors
xr1_1 in r1_1 vss sky130_fd_pr__res_high_po W=0.35 L=2033  $ 2 Mohm units, R1 C2 of 0.743 ms centres the pole between corners
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr1_8 r1_7 r1_8 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr1_9 r1_8 r1_9 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr1_10 r1_9 r1_10 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr1_11 r1_10 r1_11 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr1_12 r1_11 x vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_1 x r2_1 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr2_12 r2_11 out vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr3_1 x r3_1 vss sky130_fd_pr__res_high_po W=0.35 L=2033  $ half of R1 for the minimum C1/C2 of 4
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr3_4 r3_3 r3_4 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr3_5 r3_4 r3_5 vss sky130_fd_pr__res_high_po W=0.35 L=2033
xr3_6 r3_5 m vss sky130_fd_pr__res_high_po W=0.35 L=2033

* shunt capacitor C1
xc1_1 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29  $ four times C2 for Q = 0.707
xc1_2 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_3 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_4 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_5 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_6 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_7 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_8 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_9 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_10 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_11 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_12 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_13 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_14 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_15 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_16 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_17 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_18 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_19 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_20 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_21 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_22 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_23 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_24 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_25 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_26 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_27 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_28 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_29 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_30 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_31 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_32 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_33 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_34 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_35 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_36 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_37 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_38 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_39 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_40 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_41 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_42 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_43 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_44 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_45 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_46 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_47 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_48 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_49 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_50 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_51 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_52 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_53 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_54 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_55 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_56 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_57 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_58 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_59 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_60 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_61 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_62 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_63 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_64 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_65 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_66 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_67 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_68 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_69 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_70 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_71 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc1_72 x vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29

* feedback capacitor C2
xc2_1 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29  $ 1.7 pF unit, bottom plate on the driven node
xc2_2 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_3 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_4 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_5 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_6 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_7 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_8 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_9 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_10 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_11 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_12 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_13 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_14 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_15 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_16 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_17 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2_18 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29

.ends lpf_net

bodia model fit: the servo's integrator by parts, one stack device and the capacitors each between held nodes
.include @HEADER@
.include @NETLIST@

* one pfet_01v8_lvt of a stack, as in servo_net, at zero bias about the settled level of p and m
vmid mid 0 {vref - 0.025}
vdev drain mid dc 0 ac 1
xdev drain mid mid mid sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* one side's integrating capacitors, 24 units as in servo_net
vint int 0 dc {vref} ac 1
xc1 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc2 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc3 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc4 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc5 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc6 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc7 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc8 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc9 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc10 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc11 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc12 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc13 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc14 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc15 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc16 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc17 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc18 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc19 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc20 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc21 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc22 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc23 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xc24 int 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29

* the lead capacitor across the stack
vlead lead 0 dc {vref} ac 1
xlead lead 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7

.control
set num_threads=1
op
ac lin 1 1 1
let device_current = -i(vdev)
let int_current = -i(vint)
let lead_current = -i(vlead)
wrdata parts_ac.txt device_current int_current lead_current
.endc
.end

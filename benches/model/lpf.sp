bodia model fit: low-pass with the servo's sense divider and the converter as its load
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vvref vref 0 {vref}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
xbias vdd 0 ibias pbias nbias pcas ncas bias

vin in vref dc 0 ac 1
xlpf vdd 0 in vref out pbias nbias pcas ncas lpf
cload out 0 {cload}

* The servo's sense divider (the same ten units as in servo_net) stands in for the servo as the
* load, because the servo's stacks have no operating point at ss_cold.
xatt1 out att1 0 sky130_fd_pr__res_high_po W=0.35 L=400
xatt2 att1 att2 0 sky130_fd_pr__res_high_po W=0.35 L=400
xatt3 att2 att3 0 sky130_fd_pr__res_high_po W=0.35 L=400
xatt4 att3 att4 0 sky130_fd_pr__res_high_po W=0.35 L=400
xatt5 att4 att5 0 sky130_fd_pr__res_high_po W=0.35 L=400
xatt6 att5 att6 0 sky130_fd_pr__res_high_po W=0.35 L=400
xatt7 att6 att7 0 sky130_fd_pr__res_high_po W=0.35 L=400
xatt8 att7 att8 0 sky130_fd_pr__res_high_po W=0.35 L=400
xatt9 att8 att9 0 sky130_fd_pr__res_high_po W=0.35 L=400
xatt10 att9 vref 0 sky130_fd_pr__res_high_po W=0.35 L=400

.csparam vdd_cs={vdd}
.csparam vref_cs={vref}

.control
set num_threads=1

op
let lpf_error = v(out) - v(vref)
wrdata lpf_op.txt lpf_error

ac dec 20 1 3k
wrdata lpf_ac.txt v(out)

* input swept a supply's width either side of vref, so the output reaches both rails
let sweep_low = -vdd_cs
let sweep_high = vdd_cs
dc vin $&sweep_low $&sweep_high 50m
wrdata lpf_swing.txt v(out)
.endc
.end

bodia model fit: servo in fast settle, from ina_out to ref, its loop closed through ina_out at DC only
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/servo.spice

vdd vdd 0 {vdd}
vvref vref 0 {vref}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
xbias vdd 0 ibias pbias nbias pcas ncas bias

* fsi high, the normal sense at vref
xservo vdd 0 vref ina_out vref ref vdd 0 pbias nbias pcas ncas servo

* its load, the INA's ref input, as in the servo's normal-mode run
xload1 ref load1 0 sky130_fd_pr__res_high_po w=11.1 l=542
xload2 load1 load2 0 sky130_fd_pr__res_high_po w=11.1 l=542
xload3 load2 o2 0 sky130_fd_pr__res_high_po w=11.1 l=542
vo2 o2 0 {vref - 2.5*vos_el}

* At DC ina_out follows ref as A3 makes it follow, which holds ref at its settled level (vref
* less 10 vos_el). The 1e24 H inductor is open at every analysed frequency, where ina_out is
* driven through 1 F instead, so the ac response is the open integrator's.
lhold ina_out hold 1e24
bhold hold 0 v = {vref} + v(ref) - ({vref - 10*vos_el})
cdrive ina_out drive 1
vdrive drive 0 dc 0 ac 1

* Newton fails on the stacks at ss_cold with gmin below 1e-14 S. In fast settle the switches hold
* p and m through R_on, so the default 1e-12 S moves them by microvolts, and tau_fs_s at tt
* agrees with the run at 1e-18 S.
.option gmin=1e-12

.csparam ref_target={vref - 10*vos_el}

.control
set num_threads=1
* no transient fallback, so that a failed operating point stops the run
optran 1 1 1 0 0 0
op
let ref_error = v(ref) - ref_target
wrdata servo_fs_op.txt ref_error
ac dec 10 10 1meg
let response = v(ref) / v(ina_out)
wrdata servo_fs_ac.txt response
.endc
.end

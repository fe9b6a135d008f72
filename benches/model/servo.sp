bodia model fit: servo from its sense to ref, its op-amp held at the settled ref through m at DC only
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/servo.spice

vdd vdd 0 {vdd}
vvref vref 0 {vref}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
xbias vdd 0 ibias pbias nbias pcas ncas bias

vsense sense vref dc 0 ac 1
xservo vdd 0 sense vref vref ref 0 vdd pbias nbias pcas ncas servo

* its load, the INA's ref input: three ina_rnet units to o2, which sits 2.5 vos_el from vref
xload1 ref load1 0 sky130_fd_pr__res_high_po w=11.1 l=542
xload2 load1 load2 0 sky130_fd_pr__res_high_po w=11.1 l=542
xload3 load2 o2 0 sky130_fd_pr__res_high_po w=11.1 l=542
vo2 o2 0 {vref - 2.5*vos_el}

* At DC, m follows p plus the op-amp output's distance from the settled ref (vref less 10 vos_el),
* which holds the op-amp in its linear range. The 1e24 H inductor is open at every analysed
* frequency, so the ac response is the free servo's.
lhold xservo.m mhold 1e24
bhold mhold 0 v = v(xservo.p) + v(ref) - ({vref - 10*vos_el})

.csparam ref_target={vref - 10*vos_el}

.control
set num_threads=1
* no transient fallback, so that a failed operating point stops the run
optran 1 1 1 0 0 0
op
let ref_error = v(ref) - ref_target
let servo_balance = v(xservo.p) - v(xservo.m)
wrdata servo_op.txt ref_error servo_balance
ac dec 10 1e-4 10
wrdata servo_ac.txt v(ref)
.endc
.end

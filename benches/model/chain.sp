bodia model fit: the chain's 10 Hz tone at setting 1000, as the main transient measures it, positive offset only
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/servo.spice
.include @ROOT@/cells/bodia.spice
.include @ROOT@/benches/include/channel.spice

vdd vdd 0 {vdd}
vsig sig body dc 0 sin(0 100u 10)
.param vsign=1
x1 vdd 0 sig body out 0 0 vdd channel vos={vsign*vos_el} fs_len={settle_fs}

.param settle_guess={-10*vsign*vos_el} settle_time=5000 settle_fs=50m settle_fast=0
* begin settle x1
* settled servo state, typed out by benches/settle.py
* Newton fails on the chain with the pseudo-resistor stacks free (doc/failures.rst). ref, p
* and m are held by conductances for the operating point. For the settled state ref is
* searched until the output sits at vref, the holds are released for a transient of settle_time
* seconds, and the end state, once stationary, is held through 1e24 H inductors, which are open
* at every analysed frequency and carry no noise. Transients that start from the held state
* instead begin with settle_fs seconds of the chain's own fast settle from the fs pin (both
* times set by the deck).
.param settle_hold=1 settle_lhold=1e30 settle_ru=0 settle_pu=-30000 settle_mu=-30000
.csparam settle_time={settle_time}
.csparam settle_fs={settle_fs}
.csparam settle_fast={settle_fast}
.csparam settle_target={vref + settle_guess}
.csparam settle_vref={vref}
bsettle_ref x1.xdut.ref 0 i={settle_hold} * (time <= 0) * 100 * (v(x1.xdut.ref) - ({vref + settle_guess + settle_ru*1e-6}))
bsettle_p x1.xdut.xservo.p 0 i={settle_hold} * (time <= 0) * 100 * (v(x1.xdut.xservo.p) - ({vref + settle_pu*1e-6}))
bsettle_m x1.xdut.xservo.m 0 i={settle_hold} * (time <= 0) * 100 * (v(x1.xdut.xservo.m) - ({vref + settle_mu*1e-6}))
lsettle_ref x1.xdut.ref settle_ref1 1e24
rsettle_ref settle_ref1 settle_ref2 {settle_lhold}
vsettle_ref settle_ref2 0 {vref + settle_guess + settle_ru*1e-6}
lsettle_p x1.xdut.xservo.p settle_p1 1e24
rsettle_p settle_p1 settle_p2 {settle_lhold}
vsettle_p settle_p2 0 {vref + settle_pu*1e-6}
lsettle_m x1.xdut.xservo.m settle_m1 1e24
rsettle_m settle_m1 settle_m2 {settle_lhold}
vsettle_m settle_m2 0 {vref + settle_mu*1e-6}
* end settle

.control
set num_threads=1
* begin held x1
* held start, typed out by benches/settle.py
* The operating point holds ref at its guess and p and m 30 mV under vref, with the transient
* fallback where Newton fails (ss_cold). The deck's transient releases the holds at its first
* step and begins with settle_fs seconds of fast settle from the fs pin.
alterparam settle_hold = 1
alterparam settle_lhold = 1e30
alterparam settle_ru = 0
alterparam settle_pu = -30000
alterparam settle_mu = -30000
reset
optran 1 1 1 10u 10m 0
* end held

save out sig body
tran 100u 1.2 0 100u
meas tran out_max max v(out) from=0.9 to=1.2
meas tran out_min min v(out) from=0.9 to=1.2
if out_max > 1.35
  echo "Error: output clipped high at $&out_max V"
end
if out_min < 0.15
  echo "Error: output clipped low at $&out_min V"
end
let source = v(sig) - v(body)
wrdata tran_pos.txt source v(out)
.endc
.end

bodia phase margin of the fast-settle loop, setting 1000
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p
.param code0=0 code1=0 code2=1

* the chain in its system, shared with the stability bench
.include include/loop_system.spice

* fs held high through 10 kohm, so fast settle is on throughout
vfs fs_drive 0 {vdd}

.param settle_guess={-10*vos_el} settle_time=5000 settle_fs=0 settle_fast=0
* begin settle top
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
bsettle_ref ref 0 i={settle_hold} * (time <= 0) * 100 * (v(ref) - ({vref + settle_guess + settle_ru*1e-6}))
bsettle_p xservo.p 0 i={settle_hold} * (time <= 0) * 100 * (v(xservo.p) - ({vref + settle_pu*1e-6}))
bsettle_m xservo.m 0 i={settle_hold} * (time <= 0) * 100 * (v(xservo.m) - ({vref + settle_mu*1e-6}))
lsettle_ref ref settle_ref1 1e24
rsettle_ref settle_ref1 settle_ref2 {settle_lhold}
vsettle_ref settle_ref2 0 {vref + settle_guess + settle_ru*1e-6}
lsettle_p xservo.p settle_p1 1e24
rsettle_p settle_p1 settle_p2 {settle_lhold}
vsettle_p settle_p2 0 {vref + settle_pu*1e-6}
lsettle_m xservo.m settle_m1 1e24
rsettle_m settle_m1 settle_m2 {settle_lhold}
vsettle_m settle_m2 0 {vref + settle_mu*1e-6}
* end settle

* The loop is measured at the state that 15 ms of fast settle from the held start leaves, with
* ref, p and m held there through the inductors alone, which are open at every analysed
* frequency. Newton fails on the stacks at ss_cold, where ngspice's transient fallback gives
* that operating point.
.control
set num_threads=1
* begin held top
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
save ref xservo.p xservo.m ina_out vref
tran 10u 15m 0 100u
let fs_last = length(v(ref)) - 1
let fs_ina_dev = v(ina_out)[fs_last] - v(vref)[fs_last]
echo "fs_ina_dev_v = $&fs_ina_dev"
if abs(fs_ina_dev) > 10m
  echo "Error: fast settle holds ina_out $&fs_ina_dev V from vref"
  quit
end
let fs_ru = (v(ref)[fs_last] - settle_target) * 1e6
let fs_pu = (v(xservo.p)[fs_last] - settle_vref) * 1e6
let fs_mu = (v(xservo.m)[fs_last] - settle_vref) * 1e6
set fs_ru = "$&fs_ru"
set fs_pu = "$&fs_pu"
set fs_mu = "$&fs_mu"
alterparam settle_hold = 0
alterparam settle_lhold = 1
alterparam settle_ru = $fs_ru
alterparam settle_pu = $fs_pu
alterparam settle_mu = $fs_mu
reset
optran 1 1 1 10u 10m 0

* Tian's method: voltage injection, then current injection
alter @vinjs[acmag]=1
ac dec 20 1 100meg
let tv = -v(ref_s) / v(ref)
set first = $curplot
alter @vinjs[acmag]=0
alter @iinjs[acmag]=1
ac dec 20 1 100meg
let iy = i(vinjs)
let ti = -iy / (iy + 1)
let tv = {$first}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
let fc = 0
meas ac fc when loop_db=0 fall=last
if fc <= 0
  echo "Error: no unity-gain crossing of the fast-settle loop"
  quit
end
meas ac ph find loop_ph at=$&fc
let pm = 180 + ph
let pm = pm - 360 * floor((pm + 180) / 360)
echo "pm_fs_deg = $&pm"
echo "fc_fs_hz = $&fc"
.endc
.end

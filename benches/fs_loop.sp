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
.param settle_pin=0
* Pinned decks and held starts also hold every inner node of the servo's two stacks, at
* even steps from vref to the held p or m, while settle_pin is 1 and only at the operating
* point. Each stack carries femtoamperes at most, so these holds move no node that the
* analyses see, and they let Newton solve the held state at ss_cold, where the stacks
* alone defeat it (doc/failures.rst).
bpin_s_mid1 xservo.xnet.s_mid1 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid1) - ({vref + settle_pu*1e-6*1/32}))
bpin_s1 xservo.xnet.s1 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s1) - ({vref + settle_pu*1e-6*1/16}))
bpin_s_mid2 xservo.xnet.s_mid2 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid2) - ({vref + settle_pu*1e-6*3/32}))
bpin_s2 xservo.xnet.s2 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s2) - ({vref + settle_pu*1e-6*2/16}))
bpin_s_mid3 xservo.xnet.s_mid3 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid3) - ({vref + settle_pu*1e-6*5/32}))
bpin_s3 xservo.xnet.s3 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s3) - ({vref + settle_pu*1e-6*3/16}))
bpin_s_mid4 xservo.xnet.s_mid4 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid4) - ({vref + settle_pu*1e-6*7/32}))
bpin_s4 xservo.xnet.s4 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s4) - ({vref + settle_pu*1e-6*4/16}))
bpin_s_mid5 xservo.xnet.s_mid5 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid5) - ({vref + settle_pu*1e-6*9/32}))
bpin_s5 xservo.xnet.s5 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s5) - ({vref + settle_pu*1e-6*5/16}))
bpin_s_mid6 xservo.xnet.s_mid6 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid6) - ({vref + settle_pu*1e-6*11/32}))
bpin_s6 xservo.xnet.s6 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s6) - ({vref + settle_pu*1e-6*6/16}))
bpin_s_mid7 xservo.xnet.s_mid7 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid7) - ({vref + settle_pu*1e-6*13/32}))
bpin_s7 xservo.xnet.s7 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s7) - ({vref + settle_pu*1e-6*7/16}))
bpin_s_mid8 xservo.xnet.s_mid8 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid8) - ({vref + settle_pu*1e-6*15/32}))
bpin_s8 xservo.xnet.s8 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s8) - ({vref + settle_pu*1e-6*8/16}))
bpin_s_mid9 xservo.xnet.s_mid9 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid9) - ({vref + settle_pu*1e-6*17/32}))
bpin_s9 xservo.xnet.s9 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s9) - ({vref + settle_pu*1e-6*9/16}))
bpin_s_mid10 xservo.xnet.s_mid10 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid10) - ({vref + settle_pu*1e-6*19/32}))
bpin_s10 xservo.xnet.s10 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s10) - ({vref + settle_pu*1e-6*10/16}))
bpin_s_mid11 xservo.xnet.s_mid11 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid11) - ({vref + settle_pu*1e-6*21/32}))
bpin_s11 xservo.xnet.s11 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s11) - ({vref + settle_pu*1e-6*11/16}))
bpin_s_mid12 xservo.xnet.s_mid12 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid12) - ({vref + settle_pu*1e-6*23/32}))
bpin_s12 xservo.xnet.s12 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s12) - ({vref + settle_pu*1e-6*12/16}))
bpin_s_mid13 xservo.xnet.s_mid13 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid13) - ({vref + settle_pu*1e-6*25/32}))
bpin_s13 xservo.xnet.s13 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s13) - ({vref + settle_pu*1e-6*13/16}))
bpin_s_mid14 xservo.xnet.s_mid14 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid14) - ({vref + settle_pu*1e-6*27/32}))
bpin_s14 xservo.xnet.s14 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s14) - ({vref + settle_pu*1e-6*14/16}))
bpin_s_mid15 xservo.xnet.s_mid15 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid15) - ({vref + settle_pu*1e-6*29/32}))
bpin_s15 xservo.xnet.s15 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s15) - ({vref + settle_pu*1e-6*15/16}))
bpin_s_mid16 xservo.xnet.s_mid16 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.s_mid16) - ({vref + settle_pu*1e-6*31/32}))
bpin_r_mid1 xservo.xnet.r_mid1 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid1) - ({vref + settle_mu*1e-6*1/32}))
bpin_r1 xservo.xnet.r1 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r1) - ({vref + settle_mu*1e-6*1/16}))
bpin_r_mid2 xservo.xnet.r_mid2 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid2) - ({vref + settle_mu*1e-6*3/32}))
bpin_r2 xservo.xnet.r2 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r2) - ({vref + settle_mu*1e-6*2/16}))
bpin_r_mid3 xservo.xnet.r_mid3 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid3) - ({vref + settle_mu*1e-6*5/32}))
bpin_r3 xservo.xnet.r3 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r3) - ({vref + settle_mu*1e-6*3/16}))
bpin_r_mid4 xservo.xnet.r_mid4 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid4) - ({vref + settle_mu*1e-6*7/32}))
bpin_r4 xservo.xnet.r4 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r4) - ({vref + settle_mu*1e-6*4/16}))
bpin_r_mid5 xservo.xnet.r_mid5 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid5) - ({vref + settle_mu*1e-6*9/32}))
bpin_r5 xservo.xnet.r5 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r5) - ({vref + settle_mu*1e-6*5/16}))
bpin_r_mid6 xservo.xnet.r_mid6 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid6) - ({vref + settle_mu*1e-6*11/32}))
bpin_r6 xservo.xnet.r6 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r6) - ({vref + settle_mu*1e-6*6/16}))
bpin_r_mid7 xservo.xnet.r_mid7 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid7) - ({vref + settle_mu*1e-6*13/32}))
bpin_r7 xservo.xnet.r7 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r7) - ({vref + settle_mu*1e-6*7/16}))
bpin_r_mid8 xservo.xnet.r_mid8 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid8) - ({vref + settle_mu*1e-6*15/32}))
bpin_r8 xservo.xnet.r8 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r8) - ({vref + settle_mu*1e-6*8/16}))
bpin_r_mid9 xservo.xnet.r_mid9 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid9) - ({vref + settle_mu*1e-6*17/32}))
bpin_r9 xservo.xnet.r9 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r9) - ({vref + settle_mu*1e-6*9/16}))
bpin_r_mid10 xservo.xnet.r_mid10 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid10) - ({vref + settle_mu*1e-6*19/32}))
bpin_r10 xservo.xnet.r10 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r10) - ({vref + settle_mu*1e-6*10/16}))
bpin_r_mid11 xservo.xnet.r_mid11 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid11) - ({vref + settle_mu*1e-6*21/32}))
bpin_r11 xservo.xnet.r11 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r11) - ({vref + settle_mu*1e-6*11/16}))
bpin_r_mid12 xservo.xnet.r_mid12 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid12) - ({vref + settle_mu*1e-6*23/32}))
bpin_r12 xservo.xnet.r12 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r12) - ({vref + settle_mu*1e-6*12/16}))
bpin_r_mid13 xservo.xnet.r_mid13 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid13) - ({vref + settle_mu*1e-6*25/32}))
bpin_r13 xservo.xnet.r13 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r13) - ({vref + settle_mu*1e-6*13/16}))
bpin_r_mid14 xservo.xnet.r_mid14 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid14) - ({vref + settle_mu*1e-6*27/32}))
bpin_r14 xservo.xnet.r14 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r14) - ({vref + settle_mu*1e-6*14/16}))
bpin_r_mid15 xservo.xnet.r_mid15 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid15) - ({vref + settle_mu*1e-6*29/32}))
bpin_r15 xservo.xnet.r15 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r15) - ({vref + settle_mu*1e-6*15/16}))
bpin_r_mid16 xservo.xnet.r_mid16 0 i={settle_pin} * (time <= 0) * 100 * (v(xservo.xnet.r_mid16) - ({vref + settle_mu*1e-6*31/32}))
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
alterparam settle_pin = 1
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

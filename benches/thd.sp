bodia THD, 1 Vpp output at 10 Hz, setting 100
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}

* 5 mV peak at gain 100; the interference is off because 60 Hz is the sixth harmonic
vsig sig body dc 0 sin(0 5m 10)
x1 vdd 0 sig body out 0 vdd 0 channel vos={vsign*vos_el} cm=0 fs_len={settle_fs}
.param vsign=1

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
.param settle_pin=0
* Pinned decks and held starts also hold every inner node of the servo's two stacks, at
* even steps from vref to the held p or m, while settle_pin is 1 and only at the operating
* point. Each stack carries femtoamperes at most, so these holds move no node that the
* analyses see, and they let Newton solve the held state at ss_cold, where the stacks
* alone defeat it (doc/failures.rst).
bpin_s_mid1 x1.xdut.xservo.xnet.s_mid1 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid1) - ({vref + settle_pu*1e-6*1/32}))
bpin_s1 x1.xdut.xservo.xnet.s1 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s1) - ({vref + settle_pu*1e-6*1/16}))
bpin_s_mid2 x1.xdut.xservo.xnet.s_mid2 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid2) - ({vref + settle_pu*1e-6*3/32}))
bpin_s2 x1.xdut.xservo.xnet.s2 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s2) - ({vref + settle_pu*1e-6*2/16}))
bpin_s_mid3 x1.xdut.xservo.xnet.s_mid3 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid3) - ({vref + settle_pu*1e-6*5/32}))
bpin_s3 x1.xdut.xservo.xnet.s3 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s3) - ({vref + settle_pu*1e-6*3/16}))
bpin_s_mid4 x1.xdut.xservo.xnet.s_mid4 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid4) - ({vref + settle_pu*1e-6*7/32}))
bpin_s4 x1.xdut.xservo.xnet.s4 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s4) - ({vref + settle_pu*1e-6*4/16}))
bpin_s_mid5 x1.xdut.xservo.xnet.s_mid5 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid5) - ({vref + settle_pu*1e-6*9/32}))
bpin_s5 x1.xdut.xservo.xnet.s5 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s5) - ({vref + settle_pu*1e-6*5/16}))
bpin_s_mid6 x1.xdut.xservo.xnet.s_mid6 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid6) - ({vref + settle_pu*1e-6*11/32}))
bpin_s6 x1.xdut.xservo.xnet.s6 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s6) - ({vref + settle_pu*1e-6*6/16}))
bpin_s_mid7 x1.xdut.xservo.xnet.s_mid7 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid7) - ({vref + settle_pu*1e-6*13/32}))
bpin_s7 x1.xdut.xservo.xnet.s7 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s7) - ({vref + settle_pu*1e-6*7/16}))
bpin_s_mid8 x1.xdut.xservo.xnet.s_mid8 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid8) - ({vref + settle_pu*1e-6*15/32}))
bpin_s8 x1.xdut.xservo.xnet.s8 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s8) - ({vref + settle_pu*1e-6*8/16}))
bpin_s_mid9 x1.xdut.xservo.xnet.s_mid9 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid9) - ({vref + settle_pu*1e-6*17/32}))
bpin_s9 x1.xdut.xservo.xnet.s9 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s9) - ({vref + settle_pu*1e-6*9/16}))
bpin_s_mid10 x1.xdut.xservo.xnet.s_mid10 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid10) - ({vref + settle_pu*1e-6*19/32}))
bpin_s10 x1.xdut.xservo.xnet.s10 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s10) - ({vref + settle_pu*1e-6*10/16}))
bpin_s_mid11 x1.xdut.xservo.xnet.s_mid11 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid11) - ({vref + settle_pu*1e-6*21/32}))
bpin_s11 x1.xdut.xservo.xnet.s11 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s11) - ({vref + settle_pu*1e-6*11/16}))
bpin_s_mid12 x1.xdut.xservo.xnet.s_mid12 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid12) - ({vref + settle_pu*1e-6*23/32}))
bpin_s12 x1.xdut.xservo.xnet.s12 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s12) - ({vref + settle_pu*1e-6*12/16}))
bpin_s_mid13 x1.xdut.xservo.xnet.s_mid13 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid13) - ({vref + settle_pu*1e-6*25/32}))
bpin_s13 x1.xdut.xservo.xnet.s13 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s13) - ({vref + settle_pu*1e-6*13/16}))
bpin_s_mid14 x1.xdut.xservo.xnet.s_mid14 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid14) - ({vref + settle_pu*1e-6*27/32}))
bpin_s14 x1.xdut.xservo.xnet.s14 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s14) - ({vref + settle_pu*1e-6*14/16}))
bpin_s_mid15 x1.xdut.xservo.xnet.s_mid15 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid15) - ({vref + settle_pu*1e-6*29/32}))
bpin_s15 x1.xdut.xservo.xnet.s15 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s15) - ({vref + settle_pu*1e-6*15/16}))
bpin_s_mid16 x1.xdut.xservo.xnet.s_mid16 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.s_mid16) - ({vref + settle_pu*1e-6*31/32}))
bpin_r_mid1 x1.xdut.xservo.xnet.r_mid1 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid1) - ({vref + settle_mu*1e-6*1/32}))
bpin_r1 x1.xdut.xservo.xnet.r1 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r1) - ({vref + settle_mu*1e-6*1/16}))
bpin_r_mid2 x1.xdut.xservo.xnet.r_mid2 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid2) - ({vref + settle_mu*1e-6*3/32}))
bpin_r2 x1.xdut.xservo.xnet.r2 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r2) - ({vref + settle_mu*1e-6*2/16}))
bpin_r_mid3 x1.xdut.xservo.xnet.r_mid3 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid3) - ({vref + settle_mu*1e-6*5/32}))
bpin_r3 x1.xdut.xservo.xnet.r3 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r3) - ({vref + settle_mu*1e-6*3/16}))
bpin_r_mid4 x1.xdut.xservo.xnet.r_mid4 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid4) - ({vref + settle_mu*1e-6*7/32}))
bpin_r4 x1.xdut.xservo.xnet.r4 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r4) - ({vref + settle_mu*1e-6*4/16}))
bpin_r_mid5 x1.xdut.xservo.xnet.r_mid5 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid5) - ({vref + settle_mu*1e-6*9/32}))
bpin_r5 x1.xdut.xservo.xnet.r5 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r5) - ({vref + settle_mu*1e-6*5/16}))
bpin_r_mid6 x1.xdut.xservo.xnet.r_mid6 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid6) - ({vref + settle_mu*1e-6*11/32}))
bpin_r6 x1.xdut.xservo.xnet.r6 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r6) - ({vref + settle_mu*1e-6*6/16}))
bpin_r_mid7 x1.xdut.xservo.xnet.r_mid7 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid7) - ({vref + settle_mu*1e-6*13/32}))
bpin_r7 x1.xdut.xservo.xnet.r7 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r7) - ({vref + settle_mu*1e-6*7/16}))
bpin_r_mid8 x1.xdut.xservo.xnet.r_mid8 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid8) - ({vref + settle_mu*1e-6*15/32}))
bpin_r8 x1.xdut.xservo.xnet.r8 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r8) - ({vref + settle_mu*1e-6*8/16}))
bpin_r_mid9 x1.xdut.xservo.xnet.r_mid9 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid9) - ({vref + settle_mu*1e-6*17/32}))
bpin_r9 x1.xdut.xservo.xnet.r9 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r9) - ({vref + settle_mu*1e-6*9/16}))
bpin_r_mid10 x1.xdut.xservo.xnet.r_mid10 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid10) - ({vref + settle_mu*1e-6*19/32}))
bpin_r10 x1.xdut.xservo.xnet.r10 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r10) - ({vref + settle_mu*1e-6*10/16}))
bpin_r_mid11 x1.xdut.xservo.xnet.r_mid11 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid11) - ({vref + settle_mu*1e-6*21/32}))
bpin_r11 x1.xdut.xservo.xnet.r11 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r11) - ({vref + settle_mu*1e-6*11/16}))
bpin_r_mid12 x1.xdut.xservo.xnet.r_mid12 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid12) - ({vref + settle_mu*1e-6*23/32}))
bpin_r12 x1.xdut.xservo.xnet.r12 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r12) - ({vref + settle_mu*1e-6*12/16}))
bpin_r_mid13 x1.xdut.xservo.xnet.r_mid13 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid13) - ({vref + settle_mu*1e-6*25/32}))
bpin_r13 x1.xdut.xservo.xnet.r13 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r13) - ({vref + settle_mu*1e-6*13/16}))
bpin_r_mid14 x1.xdut.xservo.xnet.r_mid14 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid14) - ({vref + settle_mu*1e-6*27/32}))
bpin_r14 x1.xdut.xservo.xnet.r14 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r14) - ({vref + settle_mu*1e-6*14/16}))
bpin_r_mid15 x1.xdut.xservo.xnet.r_mid15 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid15) - ({vref + settle_mu*1e-6*29/32}))
bpin_r15 x1.xdut.xservo.xnet.r15 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r15) - ({vref + settle_mu*1e-6*15/16}))
bpin_r_mid16 x1.xdut.xservo.xnet.r_mid16 0 i={settle_pin} * (time <= 0) * 100 * (v(x1.xdut.xservo.xnet.r_mid16) - ({vref + settle_mu*1e-6*31/32}))
* end settle

.control
set num_threads=1
foreach sign 1 -1
  alterparam vsign = $sign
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
  alterparam settle_pin = 1
  reset
  optran 1 1 1 10u 10m 0
  * end held

  save out
  tran 100u 1.2 0 100u
  meas tran out_max max v(out) from=0.9 to=1.2
  meas tran out_min min v(out) from=0.9 to=1.2
  if out_max > 1.35
    echo "Error: output clipped high at $&out_max V"
  end
  if out_min < 0.15
    echo "Error: output clipped low at $&out_min V"
  end
  if $sign > 0
    wrdata thd_pos.txt v(out)
  else
    wrdata thd_neg.txt v(out)
  end
end
.endc
.end

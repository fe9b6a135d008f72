bodia output range at the five settings, or at range_only alone, both offset signs, output driven to 1.6 Vpp
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

* gain pins, tone and offset sign follow the run; the interference is off
.param code0=0 code1=0 code2=0 amp=80m vsign=1 range_only=0
.csparam range_only={range_only}
vsel0 gsel0 0 {code0*vdd}
vsel1 gsel1 0 {code1*vdd}
vsel2 gsel2 0 {code2*vdd}
vdd vdd 0 {vdd}
vsig sig body dc 0 sin(0 {amp} 10)
x1 vdd 0 sig body out gsel0 gsel1 gsel2 channel vos={vsign*vos_el} cm=0 fs_len={settle_fs}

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
foreach sign 1 -1
  alterparam vsign = $sign
  foreach setting 10 50 100 500 1000
    if $setting = 10
      alterparam code0 = 0
      alterparam code1 = 0
      alterparam code2 = 0
    end
    if $setting = 50
      alterparam code0 = 1
    end
    if $setting = 100
      alterparam code0 = 0
      alterparam code1 = 1
    end
    if $setting = 500
      alterparam code0 = 1
    end
    if $setting = 1000
      alterparam code0 = 0
      alterparam code1 = 0
      alterparam code2 = 1
    end
    * the codes above follow from the setting before, so a skipped setting still sets them
    if range_only > 0
      if range_only <> $setting
        continue
      end
    end
    let amp = 0.8 / $setting
    alterparam amp = $&amp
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
    * the last three cycles are read, 0.3 s after the fast-settle pulse ends
    tran 100u 0.65 0 100u
    let source = v(sig) - v(body)
    if $sign > 0
      wrdata range_pos_g{$setting}.txt source v(out)
    else
      wrdata range_neg_g{$setting}.txt source v(out)
    end
  end
end
.endc
.end

bodia in-band response and noise with the servo pinned at its held state
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}

* gain pins follow the setting
.param code0=0 code1=0 code2=0
vsel0 gsel0 0 {code0*vdd}
vsel1 gsel1 0 {code1*vdd}
vsel2 gsel2 0 {code2*vdd}
vsig sig body dc 0 ac 1
* the interference has no part in the small-signal response
x1 vdd 0 sig body out gsel0 gsel1 gsel2 channel vos={vos_el} cm=0 fs_len={settle_fs}

.param settle_guess={-10*vos_el} settle_time=5000 settle_fs=10m settle_fast=0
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

* A stand-in for the small-signal rows where no settled servo state can be simulated. ref, p
* and m stay held by their conductances through the analysis, so the servo loop is open and
* its corner and noise are left out. The band starts at 2 Hz, where the servo corner is five
* decades lower at ss_cold.
.control
set num_threads=1
set worst_dev = 0
set worst_att = 1000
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
  * begin pinned x1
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

  * run the fast settle, then hold ref, p and m where it left them for the analyses that follow
  save out x1.xdut.ref x1.xdut.xservo.p x1.xdut.xservo.m
  let settle_stop = settle_fs + 5m
  set settle_stop = "$&settle_stop"
  tran 10u $settle_stop 0 100u
  let settle_last = length(v(out)) - 1
  let settle_off = v(out)[settle_last] - settle_vref
  let settle_ru = (v(x1.xdut.ref)[settle_last] - settle_target) * 1e6
  let settle_pu = (v(x1.xdut.xservo.p)[settle_last] - settle_vref) * 1e6
  let settle_mu = (v(x1.xdut.xservo.m)[settle_last] - settle_vref) * 1e6
  set settle_ru = "$&settle_ru"
  set settle_pu = "$&settle_pu"
  set settle_mu = "$&settle_mu"
  echo "settle: fast settle leaves the output $&settle_off V from vref"
  if abs(settle_off) > 0.25
    echo "Error: fast settle left the output $&settle_off V from vref"
    quit
  end
  delete all
  alterparam settle_ru = $settle_ru
  alterparam settle_pu = $settle_pu
  alterparam settle_mu = $settle_mu
  reset
  * end pinned

  ac dec 20 1 2k
  let gdb = vdb(out)
  meas ac g10db find gdb at=10
  meas ac g500db find gdb at=500
  let rel = gdb - g10db
  meas ac relmax max rel from=2 to=70
  meas ac relmin min rel from=2 to=70
  let gain = 10^(g10db/20)
  let dev = abs(relmax)
  if abs(relmin) > dev
    let dev = abs(relmin)
  end
  let att = g10db - g500db
  echo "gain_g$setting = $&gain"
  if dev > $worst_dev
    set worst_dev = "$&dev"
  end
  if att < $worst_att
    set worst_att = "$&att"
  end
end
echo "passband_dev_db = $worst_dev"
echo "att_500hz_db = $worst_att"

* the last setting is 1000
noise v(out) vsig dec 50 0.4 125
* the spectrum is the plot before the integrated noise
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end

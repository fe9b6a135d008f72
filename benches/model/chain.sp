bodia model fit: the chain's 10 Hz tone at setting 1000, as the main transient measures it, positive offset only
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/pga.spice
.include @ROOT@/cells/lpf.spice
.include @ROOT@/cells/servo.spice
.include @ROOT@/cells/bodia.spice
.include @ROOT@/benches/include/channel.spice

vdd vdd 0 {vdd}
vsig sig body dc 0 sin(0 100u 10)
.param vsign=1
x1 vdd 0 sig body out 0 0 vdd channel vos={vsign*vos_el}

.param settle_guess={-10*vsign*vos_el} settle_time=5000
* begin settle x1
* settled servo state, typed out by benches/settle.py
* Newton fails on the chain with the pseudo-resistor stacks free (doc/failures.rst). ref, p
* and m are held by conductances while ref is searched to centre the output, released for a
* transient of settle_time seconds (set by the deck), and the end state, once stationary,
* is held through 1e24 H inductors, which are open at every analysed frequency and carry no
* noise.
.param settle_hold=1 settle_lhold=1e30 settle_ru=0 settle_pu=-30000 settle_mu=-30000
.csparam settle_time={settle_time}
.csparam settle_target={vref + settle_guess}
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
* held search, typed out by benches/settle.py
* optran is given again after each reset, so that the fallback never depends on what reset keeps
alterparam settle_hold = 1
alterparam settle_lhold = 1e30
alterparam settle_pu = -30000
alterparam settle_mu = -30000

* search the held ref, in uV from the guess, until the output sits at vref: secant
* steps once the output is off the rails, halving the bracket while it is on them
set settle_lo = -150000
set settle_hi = 150000
set settle_trial = 0
set settle_have = 0
foreach settle_k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alterparam settle_ru = $settle_trial
  reset
  optran 1 1 1 10u 10m 0
  op
  let settle_err = v(out) - v(x1.vref)
  let settle_base = v(x1.xdut.ref) - $settle_trial * 1u
  set settle_base = "$&settle_base"
  if abs(settle_err) < 1m
    break
  end
  if settle_err > 0
    set settle_lo = $settle_trial
  else
    set settle_hi = $settle_trial
  end
  let settle_next = ($settle_lo + $settle_hi) / 2
  if abs(settle_err) < 0.3
    if $settle_have = 1
      let settle_next = $settle_trial - settle_err * ($settle_trial - $settle_tp) / (settle_err - $settle_ep)
    else
      let settle_next = $settle_trial + settle_err * 1e4
    end
    set settle_tp = $settle_trial
    set settle_ep = "$&settle_err"
    set settle_have = 1
  end
  if settle_next <= $settle_lo
    let settle_next = ($settle_lo + $settle_hi) / 2
  end
  if settle_next >= $settle_hi
    let settle_next = ($settle_lo + $settle_hi) / 2
  end
  set settle_trial = "$&settle_next"
end
if abs(settle_err) > 5m
  echo "Error: no held state with the output at vref, $&settle_err V off"
  quit
end

* move m until the servo op-amp's output carries no hold current, so that nothing kicks ref
* when the holds are released
set settle_mb = -30000
* The hold current falls as m rises and saturates at the op-amp's output limits, where a plain
* secant stalls. m is stepped the way the current points, by 200 uV and then doubling, until
* the current changes sign (at most eight steps), then false-position steps follow, halving the
* current of the end that stays when the other end has moved twice running (Illinois).
let settle_hold_i = 100 * (v(x1.xdut.ref) - settle_target - $settle_trial * 1u)
set settle_ilo = 0
set settle_ihi = 0
set settle_side = 0
set settle_step = 200
foreach settle_k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  if abs(settle_hold_i) < 20n
    break
  end
  if settle_hold_i > 0
    set settle_mlo = "$settle_mb"
    set settle_ilo = "$&settle_hold_i"
    if $settle_side = 1
      let settle_ihi = ($settle_ihi) / 2
      set settle_ihi = "$&settle_ihi"
    end
    set settle_side = 1
  else
    set settle_mhi = "$settle_mb"
    set settle_ihi = "$&settle_hold_i"
    if $settle_side = -1
      let settle_ilo = ($settle_ilo) / 2
      set settle_ilo = "$&settle_ilo"
    end
    set settle_side = -1
  end
  let settle_mc = ($settle_mb) + ($settle_side) * ($settle_step)
  let settle_bracket = 0
  if ($settle_ilo) > 0
    if ($settle_ihi) < 0
      let settle_bracket = 1
      let settle_mc = ($settle_mhi) - ($settle_ihi) * (($settle_mhi) - ($settle_mlo)) / (($settle_ihi) - ($settle_ilo))
    end
  end
  if settle_bracket = 0
    if $settle_k > 8
      break
    end
    let settle_step = 2 * ($settle_step)
    set settle_step = "$&settle_step"
  end
  * $& prints six digits, which stalls the search a few tenths of a microvolt from the root
  * (3 uA per uV at tt), so m is written as whole microvolts plus a fraction
  let settle_whole = floor(settle_mc)
  let settle_part = settle_mc - settle_whole
  set settle_mb = "$&settle_whole+$&settle_part"
  alterparam settle_mu = $settle_mb
  reset
  optran 1 1 1 10u 10m 0
  op
  let settle_hold_i = 100 * (v(x1.xdut.ref) - settle_target - $settle_trial * 1u)
end
echo "settle: held state carries $&settle_hold_i A of hold current at ref"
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

bodia CMRR at 60 Hz, setting 1000, from two transients of the same sample
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

* the 60 Hz interference of the body network drives the common mode; the differential
* source takes over in the second run
.param cmon=1 dmamp=0
vdd vdd 0 {vdd}
vsig sig body dc 0 sin(0 {dmamp} 60)
x1 vdd 0 sig body out 0 0 vdd channel vos={vos_el} cm={cmon}

* servo held for the operating point only, released at the first time step: its output
* at the trial value, and both integrator inputs at the stacks' usual level so that no
* weak node is left floating
.param delta=0 vsign=1
bhold x1.xdut.ref 0 i=(time <= 0) * 100 * (v(x1.xdut.ref) - ({vref - 10*vsign*vos_el + delta}))
bholdp x1.xdut.xservo.p 0 i=(time <= 0) * 100 * (v(x1.xdut.xservo.p) - ({vref - 0.03}))
bholdm x1.xdut.xservo.m 0 i=(time <= 0) * 100 * (v(x1.xdut.xservo.m) - ({vref - 0.03}))

* The small-signal CMRR needs the chain's operating point, which ngspice does not find at
* tt and ss_cold (doc/failures.rst). The same ratio is taken from two transients of one
* mismatch sample instead: body against vref with the interference alone, then the
* differential source alone, each read over the last six cycles of 60 Hz.
.control
set num_threads=1
optran 1 1 1 10u 10m 0
* servo state: the chain's operating point does not converge with the pseudo-resistors
* at tt and ss_cold, so the servo output is held at trial values and bisected until the
* output sits at vref; the transient then starts from that operating point
let lo = -0.15
let hi = 0.15
let step = 0
while step < 14
  let trial = (lo + hi) / 2
  alterparam delta = $&trial
  reset
  tran 1n 2n
  let err = v(out)[0] - v(x1.vref)[0]
  if err > 0
    let lo = trial
  else
    let hi = trial
  end
  let step = step + 1
end
let trial = (lo + hi) / 2

* the held chain now and then lands on a second solution; retry with a nudge
let gain2 = 100
let attempt = 0
while attempt < 4
  alterparam delta = $&trial
  reset
  tran 1n 2n
  let err = v(out)[0] - v(x1.vref)[0]
  if abs(err) < 5m
    break
  end
  if abs(err) < 0.2
    let trial = trial + err / gain2
  else
    let trial = trial + 2u
  end
  let attempt = attempt + 1
end
if abs(err) > 5m
  echo "Error: no settled servo state, output $&err V from vref"
end

* the servo op-amp's own offset kicks ref by its value once released, which the gain
* stage multiplies by 100; move the hold against the kick seen 5 ms after release
set trial_value = "$&trial"
tran 10u 5m
let kick = v(out)[length(v(out)) - 1] - v(x1.vref)[length(v(out)) - 1]
let trial = $trial_value + kick / 100
alterparam delta = $&trial
reset
set trial_value = "$&trial"
tran 10u 5m
let kick = v(out)[length(v(out)) - 1] - v(x1.vref)[length(v(out)) - 1]
let trial = $trial_value + kick / 100
alterparam delta = $&trial
reset


save out body sig x1.vref
tran 50u 0.2 0 50u
let common = v(body) - v(x1.vref)
wrdata common.txt common v(out)
meas tran common_max max v(out) from=0.1 to=0.2
meas tran common_min min v(out) from=0.1 to=0.2
if common_max > 1.35
  echo "Error: output clipped high at $&common_max V"
end
if common_min < 0.15
  echo "Error: output clipped low at $&common_min V"
end

alterparam cmon = 0
alterparam dmamp = 10u
reset
save out body sig x1.vref
tran 50u 0.2 0 50u
let source = v(sig) - v(body)
wrdata differential.txt source v(out)
meas tran differential_max max v(out) from=0.1 to=0.2
meas tran differential_min min v(out) from=0.1 to=0.2
if differential_max > 1.35
  echo "Error: output clipped high at $&differential_max V"
end
if differential_min < 0.15
  echo "Error: output clipped low at $&differential_min V"
end
.endc
.end

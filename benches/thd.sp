bodia THD, 1 Vpp output at 10 Hz, setting 100
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}

* 5 mV peak at gain 100; the interference is off because 60 Hz is the sixth harmonic
vsig sig body dc 0 sin(0 5m 10)
x1 vdd 0 sig body out 0 vdd 0 channel vos={vos_el} cm=0

* servo held for the operating point only, released at the first time step: its output
* at the trial value, and both integrator inputs at the stacks' usual level so that no
* weak node is left floating
.param delta=0 vsign=1
bhold x1.xdut.ref 0 i=(time <= 0) * 100 * (v(x1.xdut.ref) - ({vref - 10*vsign*vos_el + delta}))
bholdp x1.xdut.xservo.p 0 i=(time <= 0) * 100 * (v(x1.xdut.xservo.p) - ({vref - 0.03}))
bholdm x1.xdut.xservo.m 0 i=(time <= 0) * 100 * (v(x1.xdut.xservo.m) - ({vref - 0.03}))

.control
set num_threads=1
* where Newton fails on the held operating point (ss_cold), a 10 ms pseudo-transient with
* the holds in place lets the bias start and the low-pass settle before the run starts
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
let gain2 = 10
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
wrdata thd.txt v(out)
.endc
.end

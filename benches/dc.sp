bodia output DC with electrode offset of either sign, setting 1000
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}
vsig sig body dc 0
x1 vdd 0 sig body out 0 0 vdd channel vos={vsign*vos_el}

* servo output hold for the operating point only, released at the first time step
.param delta=0 vsign=1
bhold x1.xdut.ref 0 i=(time <= 0) * 100 * (v(x1.xdut.ref) - ({vref - 10*vsign*vos_el + delta}))

* each sign in turn, read 20 ms after the hold is released
.control
set num_threads=1
set out_dev = 0
foreach sign 1 -1
  alterparam vsign = $sign
  * servo state: the chain's operating point does not converge with the pseudo-resistors
  * at tt and ss_cold, so the servo output is held at trial values and bisected until its
  * op-amp's inputs agree; the transient then starts from that operating point
  let lo = -0.05
  let hi = 0.05
  let step = 0
  while step < 10
    let trial = (lo + hi) / 2
    alterparam delta = $&trial
    reset
    tran 1n 2n
    let err = v(x1.xdut.xservo.p)[0] - v(x1.xdut.xservo.m)[0]
    if err > 0
      let lo = trial
    else
      let hi = trial
    end
    let step = step + 1
  end
  let trial = (lo + hi) / 2
  alterparam delta = $&trial
  reset

  save out x1.vref x1.xdut.ref x1.xdut.xservo.p x1.xdut.xservo.m
  tran 20u 20m 0 20u
  let last = length(time) - 1
  let dev = abs(v(out)[last] - v(x1.vref)[last])
  let ref_end = v(x1.xdut.ref)[last]
  if dev > $out_dev
    set out_dev = "$&dev"
  end
  if $sign > 0
    echo "ref_pos_v = $&ref_end"
    set ref_pos = "$&ref_end"
  else
    echo "ref_neg_v = $&ref_end"
    let ref_shift = abs(ref_end - $ref_pos)
    echo "ref_shift_v = $&ref_shift"
  end
end
echo "out_dev_v = $out_dev"
.endc
.end

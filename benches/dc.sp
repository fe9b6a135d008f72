bodia output DC with electrode offset of either sign, setting 1000
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}
vsig sig body dc 0
x1 vdd 0 sig body out 0 0 vdd channel vos={vsign*vos_el}

* servo held for the operating point: its output at the trial value, and while pmhold
* is set, both integrator inputs at the stacks' usual level
.param delta=0 vsign=1 pmhold=1
bhold x1.xdut.ref 0 i=(time <= 0) * 100 * (v(x1.xdut.ref) - ({vref - 10*vsign*vos_el + delta}))
bholdp x1.xdut.xservo.p 0 i=(time <= 0) * {pmhold} * 100 * (v(x1.xdut.xservo.p) - ({vref - 0.03}))
bholdm x1.xdut.xservo.m 0 i=(time <= 0) * {pmhold} * 100 * (v(x1.xdut.xservo.m) - ({vref - 0.03}))

* The chain's operating point does not converge with the pseudo-resistors at tt and
* ss_cold. For each sign, ref is bisected with p and m held until the output sits at vref;
* then p and m are freed and settle on the stacks' leakage drops with ref still held. The
* servo would move the output until p and m agree, by the sense division (10) times their
* difference, which is the figure. The servo op-amp's own offset is not included.
.control
set num_threads=1
set out_dev = 0
foreach sign 1 -1
  alterparam vsign = $sign
  alterparam pmhold = 1
  let lo = -0.05
  let hi = 0.05
  let step = 0
  while step < 11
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
  alterparam delta = $&trial
  alterparam pmhold = 0
  reset
  tran 1n 2n
  let offset = abs(v(out)[0] - v(x1.vref)[0])
  let imbalance = v(x1.xdut.xservo.p)[0] - v(x1.xdut.xservo.m)[0]
  if offset > 5m
    echo "Error: held state not found, output $&offset V from vref"
  end
  if abs(imbalance) > 20m
    echo "Error: no settled stacks, servo inputs $&imbalance V apart"
  end
  let dev = 10 * abs(imbalance)
  let ref_value = v(x1.xdut.ref)[0]
  if dev > $out_dev
    set out_dev = "$&dev"
  end
  if $sign > 0
    echo "ref_pos_v = $&ref_value"
    set ref_pos = "$&ref_value"
  else
    echo "ref_neg_v = $&ref_value"
    let ref_shift = abs(ref_value - $ref_pos)
    echo "ref_shift_v = $&ref_shift"
  end
end
echo "out_dev_v = $out_dev"
.endc
.end

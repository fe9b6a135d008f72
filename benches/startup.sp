bodia bias start-up, supply ramps of 1 us and 1 ms from 0 V
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

* each copy has its own supply ramp, starting at 10 us
vdd1 vdd1 0 pwl(0 0 10u 0 11u {vdd})
x1 vdd1 0 sig1 body1 out1 0 0 vdd1 channel vos={vos_el}
vs1 sig1 body1 dc 0
vdd2 vdd2 0 pwl(0 0 10u 0 1.01m {vdd})
x2 vdd2 0 sig2 body2 out2 0 0 vdd2 channel vos={vos_el}
vs2 sig2 body2 dc 0

.control
set num_threads=1
save x1.xdut.pbias x1.xdut.nbias x1.xdut.pcas x1.xdut.ncas x2.xdut.pbias x2.xdut.nbias x2.xdut.pcas x2.xdut.ncas vdd1#branch vdd2#branch
tran 0.2u 1.5m 0 0.5u uic
let settle = 0
foreach k 1 2
  if $k = 1
    let ramp_end = 11u
  else
    let ramp_end = 1.01m
  end
  foreach node pbias nbias pcas ncas
    let wave = v(x{$k}.xdut.{$node})
    let final = wave[length(wave) - 1]
    let err = abs(wave - final) / abs(final)
    let late = (err gt 0.05) * (time gt ramp_end)
    let last = vecmax(late * time) - ramp_end
    if last > settle
      let settle = last
    end
    echo "final_{$node}_{$k} = $&final"
  end
  let idd_end = -1e6 * i(vdd{$k})[length(time) - 1]
  echo "idd_end_ua_{$k} = $&idd_end"
end
let settle_us = 1e6 * settle
echo "settle_us = $&settle_us"
.endc
.end

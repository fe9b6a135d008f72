bodia power-up from p and m held at either rail, setting 1000
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

* the servo's inputs start at 0 V or at vdd (pstart, mstart as fractions of vdd) while the
* supply ramps from 0 V in 1 ms, with vref present from the start so that the integrating
* capacitors hold those levels against it; only the power-on pulse acts
.param pstart=0 mstart=0
vdd vdd 0 pwl(0 0 1m {vdd})
vsig sig body dc 0
x1 vdd 0 sig body out 0 0 vdd channel vos={vos_el}
.ic v(x1.xdut.xservo.p)={pstart*vdd} v(x1.xdut.xservo.m)={mstart*vdd} v(x1.vref)={vref} v(x1.vref_buf)={vref}

.control
set num_threads=1
save out vdd x1.vref x1.xdut.ref x1.xdut.xservo.p x1.xdut.xservo.m x1.xdut.fsi
set worst = 0
foreach start 0 1 2 3
  if $start = 0
    alterparam pstart = 0
    alterparam mstart = 0
  end
  if $start = 1
    alterparam pstart = 1
    alterparam mstart = 1
  end
  if $start = 2
    alterparam pstart = 0
    alterparam mstart = 1
  end
  if $start = 3
    alterparam pstart = 1
    alterparam mstart = 0
  end
  reset
  tran 10u 150m 0 200u uic
  let dev = abs(v(out) - v(x1.vref))
  let p_first = v(x1.xdut.xservo.p)[0]
  let m_first = v(x1.xdut.xservo.m)[0]
  let end_dev = dev[length(dev) - 1]
  let last_out = vecmax((dev gt 0.25) * time)
  let settle_ms = 1000 * (last_out - 1m)
  let p_end = v(x1.xdut.xservo.p)[length(dev) - 1]
  let m_end = v(x1.xdut.xservo.m)[length(dev) - 1]
  let ref_end = v(x1.xdut.ref)[length(dev) - 1]
  echo "start_{$start}_p_first_v = $&p_first"
  echo "start_{$start}_m_first_v = $&m_first"
  echo "start_{$start}_end_dev_v = $&end_dev"
  echo "start_{$start}_p_end_v = $&p_end"
  echo "start_{$start}_m_end_v = $&m_end"
  echo "start_{$start}_ref_end_v = $&ref_end"
  if end_dev > 0.25
    echo "Error: from start $start the output ends $&end_dev V from vref"
    quit
  end
  if last_out > 100m
    echo "Error: from start $start the output is outside 0.25 V of vref too late to show that it stays"
    quit
  end
  echo "start_{$start}_ms = $&settle_ms"
  if settle_ms > $worst
    set worst = "$&settle_ms"
  end
  destroy all
end
echo "worst_ms = $worst"
.endc
.end

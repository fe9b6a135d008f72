bodia fast settle after power-up, a gain change and an electrode pop
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

* one case a run: power-up at setting 1000 (case 1), power-up at setting 10 and a change to
* 1000 at event_at (case 2), power-up at setting 1000 and a 30 mV pop towards zero offset at
* event_at with 5 ms of fs from the pin (case 3); vsign is the electrode offset's sign, and
* only, where not zero, runs that case alone
.param case=1 vsign=1 event_at=60m tstop=150m only=0
.csparam event_at={event_at}
.csparam tstop={tstop}
.csparam only={only}

* 1 ms supply ramp from 0 V, the gain pins from the supply through 10 kohm, and g2 from its
* own source so that it can step with a 10 ns edge
vdd vdd 0 pwl(0 0 1m {vdd})
vg2 gsel2 0 pwl(0 {case == 2 ? 0 : vdd} {event_at} {case == 2 ? 0 : vdd} {event_at + 10n} {vdd})
vsig sig body dc 0
x1 vdd 0 sig body out 0 0 gsel2 channel vos={vsign*vos_el}
+ fs_at={event_at} fs_len={case == 3 ? 5m : 0} pop_at={event_at} pop={case == 3 ? -vsign*0.03 : 0}

.control
set num_threads=1
save out vdd x1.vref x1.xdut.fsi
set kinds = ( 1 2 3 )
if only > 0
  set kinds = ( $&only )
end
foreach kind $kinds
  alterparam case = $kind
  if $kind = 1
    set name = powerup
  end
  if $kind = 2
    set name = code
  end
  if $kind = 3
    set name = pop
  end
  set worse = 0
  foreach vs 1 -1
    alterparam vsign = $vs
    if $vs > 0
      set sign = pos
    else
      set sign = neg
    end
    reset

    * the supply starts at 0 V, so each run starts from a dead circuit
    tran 10u $&tstop 0 200u uic
    let dev = abs(v(out) - v(x1.vref))
    let start = event_at
    if $kind = 1
      let start = 1m
    end

    * the last time outside the 0.25 V band after start; the output must then stay inside to
    * the end of the run, at least 50 ms later, or the figure is the whole run from start, a
    * lower bound on a settling that was not seen
    let last_out = vecmax((dev gt 0.25) * (time ge start) * time)
    let end_dev = dev[length(dev) - 1]
    let peak = vecmax((time ge start) * dev)
    echo "{$name}_{$sign}_peak_v = $&peak"
    echo "{$name}_{$sign}_end_dev_v = $&end_dev"
    let settle_ms = 0
    if last_out > start
      let settle_ms = 1000 * (last_out - start)
    end
    if last_out > tstop - 50m
      let settle_ms = 1000 * (tstop - start)
      echo "{$name} run with $sign offset: not within 0.25 V of vref for the last 50 ms, so the figure is the run's length"
    end
    let fsi_high = vecmax((v(x1.xdut.fsi) gt 0.5 * v(vdd)) * time)
    let fsi_ms = 1000 * (fsi_high - start)
    wrdata fast_{$name}_{$sign}.txt v(out) v(x1.vref) v(x1.xdut.fsi)
    echo "{$name}_{$sign}_ms = $&settle_ms"
    echo "{$name}_{$sign}_fsi_end_ms = $&fsi_ms"
    if settle_ms > $worse
      set worse = "$&settle_ms"
    end
    destroy all
  end
  echo "{$name}_ms = $worse"
end
.endc
.end

bodia power-up recovery at setting 1000 with the electrode offset
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

* the run's length, which make sets for each corner with --at
.param tstop=1e6
.csparam tstop={tstop}

* supply ramp of 1 ms from 0 V with vref present from the start; the interference is off,
* since it would hold a run of hours to 60 Hz steps
vdd vdd 0 pwl(0 0 1m {vdd})
vsig sig body dc 0
x1 vdd 0 sig body out 0 0 vdd channel vos={vos_el} cm=0

.control
set num_threads=1
save out x1.vref x1.xdut.ref x1.xdut.xservo.p x1.xdut.xservo.m
let tmax = tstop / 5000
tran 10u $&tstop 0 $&tmax uic
let dev = abs(v(out) - v(x1.vref))
let end_dev = dev[length(dev) - 1]
echo "end_dev_v = $&end_dev"
if end_dev > 0.25
  echo "Error: output still $&end_dev V from vref at the end of the run"
  quit
end
meas tran recover_s when dev=0.25 fall=last
wrdata recovery.txt v(out) v(x1.xdut.ref) v(x1.xdut.xservo.p) v(x1.xdut.xservo.m)
.endc
.end

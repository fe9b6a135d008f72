bodia CMRR at 60 Hz, setting 1000
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}
vsig sig body dc 0 ac 1
x1 vdd 0 sig body out 0 0 vdd channel vos={vos_el} cmac=0

* differential run, then the same sample with the body driven
.control
set num_threads=1
save out x1.vref x1.xdut.xservo.p x1.xdut.xservo.m x1.xdut.ref x1.xdut.ncas x1.xdut.pcas
* the operating point is valid only where the servo balances and centres the output;
* where Newton fails, ngspice falls back on an unsettled pseudo-transient, which must
* not pass for a figure
op
let balance = abs(v(x1.xdut.xservo.p) - v(x1.xdut.xservo.m))
let offset = abs(v(out) - v(x1.vref))
if balance > 10m
  echo "Error: no operating point, servo inputs $&balance V apart"
  quit
end
if offset > 0.25
  echo "Error: no operating point, output $&offset V from vref"
  quit
end
* a true operating point stays put; the fallback state is still starting up
tran 1u 200u
let drift = 0
foreach node out x1.xdut.ref x1.xdut.ncas x1.xdut.pcas
  let wave = v($node)
  let change = abs(wave[length(wave) - 1] - wave[0])
  if change > drift
    let drift = change
  end
end
if drift > 5m
  echo "Error: no operating point, nodes move by $&drift V within 200 us"
  quit
end
ac lin 1 60 60
wrdata diff.txt v(out)
alter @vsig[acmag]=0
alter @v.x1.vcm[acmag]=1
ac lin 1 60 60
wrdata common.txt v(out)
.endc
.end

bodia ac response at the five settings in turn
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}

* gain pins follow the setting
.param code0=0 code1=0 code2=0
vsel0 gsel0 0 {code0*vdd}
vsel1 gsel1 0 {code1*vdd}
vsel2 gsel2 0 {code2*vdd}
vsig sig body dc 0 ac 1
x1 vdd 0 sig body out gsel0 gsel1 gsel2 channel vos={vos_el}

.control
set num_threads=1
set worst_dev = 0
set worst_att = 1000
foreach setting 10 50 100 500 1000
  if $setting = 10
    alterparam code0 = 0
    alterparam code1 = 0
    alterparam code2 = 0
  end
  if $setting = 50
    alterparam code0 = 1
  end
  if $setting = 100
    alterparam code0 = 0
    alterparam code1 = 1
  end
  if $setting = 500
    alterparam code0 = 1
  end
  if $setting = 1000
    alterparam code0 = 0
    alterparam code1 = 0
    alterparam code2 = 1
  end
  reset
  save out x1.vref x1.xdut.xservo.p x1.xdut.xservo.m x1.xdut.ref x1.xdut.ncas x1.xdut.pcas

  * the operating point is valid only where the servo balances and centres the output;
  * where Newton fails, ngspice falls back on an unsettled pseudo-transient, which must
  * not pass for a figure
  op
  let balance = abs(v(x1.xdut.xservo.p) - v(x1.xdut.xservo.m))
  let offset = abs(v(out) - v(x1.vref))
  if balance > 10m
    echo "Error: no operating point at setting $setting, servo inputs $&balance V apart"
    quit
  end
  if offset > 0.25
    echo "Error: no operating point at setting $setting, output $&offset V from vref"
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

  ac dec 20 1u 2k
  let gdb = vdb(out)
  meas ac g10db find gdb at=10
  meas ac g500db find gdb at=500
  let rel = gdb - g10db
  meas ac relmax max rel from=2 to=70
  meas ac relmin min rel from=2 to=70
  let gain = 10^(g10db/20)
  let dev = abs(relmax)
  if abs(relmin) > dev
    let dev = abs(relmin)
  end
  let att = g10db - g500db
  echo "gain_g$setting = $&gain"
  echo "passband_dev_g$setting = $&dev"
  echo "att_500hz_g$setting = $&att"
  if dev > $worst_dev
    set worst_dev = "$&dev"
  end
  if att < $worst_att
    set worst_att = "$&att"
  end

  * servo corner at setting 1000: the first rise through 3 dB below the 10 Hz gain
  if $setting = 1000
    let target = g10db - 3
    meas ac fhp when gdb=$&target rise=1
    echo "fhp_g1000_hz = $&fhp"
  end
end
echo "passband_dev_db = $worst_dev"
echo "att_500hz_db = $worst_att"
.endc
.end

bodia ac response, five gain settings
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}

* settings 10, 50, 100, 500, 1000 (g2 g1 g0 = 000 001 010 011 100)
vs1 sig1 body1 dc 0 ac 1
x1 vdd 0 sig1 body1 out1 0 0 0 channel vos={vos_el}
vs2 sig2 body2 dc 0 ac 1
x2 vdd 0 sig2 body2 out2 vdd 0 0 channel vos={vos_el}
vs3 sig3 body3 dc 0 ac 1
x3 vdd 0 sig3 body3 out3 0 vdd 0 channel vos={vos_el}
vs4 sig4 body4 dc 0 ac 1
x4 vdd 0 sig4 body4 out4 vdd vdd 0 channel vos={vos_el}
vs5 sig5 body5 dc 0 ac 1
x5 vdd 0 sig5 body5 out5 0 0 vdd channel vos={vos_el}

.control
set num_threads=1
save out1 out2 out3 out4 out5
op
ac dec 20 1u 2k
let nominal = vector(5)
let nominal[0] = 10
let nominal[1] = 50
let nominal[2] = 100
let nominal[3] = 500
let nominal[4] = 1000
let worst_dev = 0
let worst_att = 1000
foreach k 1 2 3 4 5
  let gdb = vdb(out$k)
  meas ac g10db find gdb at=10
  meas ac g500db find gdb at=500
  let rel = gdb - g10db
  meas ac relmax max rel from=2 to=70
  meas ac relmin min rel from=2 to=70
  let gain = 10^(g10db/20)
  let dev = max(abs(relmax), abs(relmin))
  let att = g10db - g500db
  if dev > worst_dev
    let worst_dev = dev
  end
  if att < worst_att
    let worst_att = att
  end
  let idx = $k - 1
  let nom = nominal[idx]
  echo "gain_g$&nom = $&gain"
  echo "passband_dev_g$&nom = $&dev"
  echo "att_500hz_g$&nom = $&att"
end
echo "passband_dev_db = $&worst_dev"
echo "att_500hz_db = $&worst_att"

* servo corner at setting 1000: the first rise through 3 dB below the 10 Hz gain
let gdb = vdb(out5)
meas ac g10db find gdb at=10
let target = g10db - 3
meas ac fhp when gdb=$&target rise=1
echo "fhp_g1000_hz = $&fhp"
.endc
.end

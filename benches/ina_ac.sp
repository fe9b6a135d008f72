bodia instrumentation amplifier alone, differential gain at 10 Hz at both electrode-offset signs

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}
vref vref 0 {vref}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
xbias vdd 0 ibias pbias nbias pcas ncas bias

* electrodes as in the channel, the offset on inp
vsig sig vref dc 0 ac 1
vhalf sig halfcell dc {vos_el}
rp_p halfcell p_a {rel_p}
cp_p halfcell p_a {cel_p}
rp_s p_a inp {rel_s}
rn_p vref n_a {rel_p}
cn_p vref n_a {cel_p}
rn_s n_a inn {rel_s}

* ref from the servo's output at its settled level, which cancels the offset at the output
vserv ref 0 {vref - 10*vos_el}
xdut vdd 0 inp inn ref out pbias nbias pcas ncas ina

* the gain stage's input: its op-amp's gate as a follower at setting 1
xload vdd 0 out load load pbias nbias pcas ncas opamp

.csparam offset={vos_el}
.csparam centre={vref}

.control
set num_threads=1
foreach sign 1 -1
  let half_now = $sign * offset
  let ref_now = centre - 10 * half_now
  alter vhalf dc = $&half_now
  alter vserv dc = $&ref_now
  op
  print v(out) - v(ref)
  ac lin 1 10 10
  let gain_now = mag(v(out))
  print gain_now
  if $sign = 1
    set gain_pos = "$&gain_now"
  else
    set gain_neg = "$&gain_now"
  end
end

* the sign farther from 10
let gain_pos = $gain_pos
let gain_neg = $gain_neg
let gain = gain_pos
if abs(gain_neg - 10) > abs(gain_pos - 10)
  let gain = gain_neg
end
echo "gain = $&gain"
.endc
.end

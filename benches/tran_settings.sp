bodia main transient at the five settings, 100 mV peak at each output
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}
vs1 sig1 body1 dc 0 sin(0 10m 10)
x1 vdd 0 sig1 body1 out1 0 0 0 channel vos={vos_el}
vs2 sig2 body2 dc 0 sin(0 2m 10)
x2 vdd 0 sig2 body2 out2 vdd 0 0 channel vos={vos_el}
vs3 sig3 body3 dc 0 sin(0 1m 10)
x3 vdd 0 sig3 body3 out3 0 vdd 0 channel vos={vos_el}
vs4 sig4 body4 dc 0 sin(0 200u 10)
x4 vdd 0 sig4 body4 out4 vdd vdd 0 channel vos={vos_el}
vs5 sig5 body5 dc 0 sin(0 100u 10)
x5 vdd 0 sig5 body5 out5 0 0 vdd channel vos={vos_el}

.control
set num_threads=1
save out1 out2 out3 out4 out5 sig1 sig2 sig3 sig4 sig5 body1 body2 body3 body4 body5
tran 100u 1.2 0 100u
let s1 = v(sig1) - v(body1)
let s2 = v(sig2) - v(body2)
let s3 = v(sig3) - v(body3)
let s4 = v(sig4) - v(body4)
let s5 = v(sig5) - v(body5)
wrdata tran_settings.txt s1 v(out1) s2 v(out2) s3 v(out3) s4 v(out4) s5 v(out5)
.endc
.end

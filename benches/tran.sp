bodia main transient, 10 Hz tone at setting 1000 with interference and offset
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}
vsig sig body dc 0 sin(0 100u 10)
x1 vdd 0 sig body out 0 0 vdd channel vos={vos_el}

.control
set num_threads=1
save out sig body
tran 100u 1.2 0 100u
let source = v(sig) - v(body)
wrdata tran.txt source v(out)
.endc
.end

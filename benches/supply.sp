bodia supply current, setting 1000, electrode offset applied
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}
vsig sig body dc 0 sin(0 100u 10)
x1 vdd 0 sig body out 0 0 vdd channel vos={vos_el}

* the ibias source hangs on the same supply, so its 1 uA is counted too
.control
set num_threads=1
save out vdd#branch
tran 20u 20m 0 20u
meas tran iavg avg i(vdd) from=0 to=20m
let idd = -1e6 * iavg
echo "idd_ua = $&idd"
.endc
.end

bodia output 50 ms after fast settle at power-up, setting 1000
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

* 1 ms supply ramp from 0 V, no pin action: the power-on pulse alone settles the chain
vdd vdd 0 pwl(0 0 1m {vdd})
vsig sig body dc 0
x1 vdd 0 sig body out 0 0 vdd channel vos={vos_el} cm=0

.control
set num_threads=1
save out vdd x1.vref x1.xdut.fsi
tran 10u 120m 0 200u uic
let fsi_end = vecmax((v(x1.xdut.fsi) gt 0.5 * v(vdd)) * time)
let fsi_ms = 1000 * fsi_end
echo "fsi_end_ms = $&fsi_ms"
if fsi_end > 70m
  echo "Error: fast settle still on at $&fsi_ms ms, too late to read the output 50 ms after"
  quit
end
let read_at = fsi_end + 50m
meas tran out_at find v(out) at=$&read_at
meas tran vref_at find v(x1.vref) at=$&read_at
let out_dev = abs(out_at - vref_at)
let out_off = out_at - vref_at
echo "out_off_v = $&out_off"
echo "out_dev_v = $&out_dev"
.endc
.end

bodia output DC with electrode offset of either sign, setting 1000
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}
vs1 sig1 body1 dc 0
x1 vdd 0 sig1 body1 out1 0 0 vdd channel vos={vos_el}
vs2 sig2 body2 dc 0
x2 vdd 0 sig2 body2 out2 0 0 vdd channel vos={-vos_el}

.control
set num_threads=1
op
let dev1 = abs(v(out1) - v(x1.vref))
let dev2 = abs(v(out2) - v(x2.vref))
let out_dev = dev1
if dev2 > dev1
  let out_dev = dev2
end
let ref_pos = v(x1.xdut.ref)
let ref_neg = v(x2.xdut.ref)
let ref_shift = abs(ref_pos - ref_neg)
echo "out_dev_v = $&out_dev"
echo "ref_pos_v = $&ref_pos"
echo "ref_neg_v = $&ref_neg"
echo "ref_shift_v = $&ref_shift"
.endc
.end

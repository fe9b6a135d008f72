bodia THD, 1 Vpp output at 10 Hz, setting 100
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}

* 5 mV peak at gain 100; the interference is off because 60 Hz is the sixth harmonic
vsig sig body dc 0 sin(0 5m 10)
x1 vdd 0 sig body out 0 vdd 0 channel vos={vos_el} cm=0

.control
set num_threads=1
save out
tran 100u 1.2 0 100u
wrdata thd.txt v(out)
.endc
.end

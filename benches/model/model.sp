bodia model fit: the fitted model's 10 Hz tone at setting 1000 through the channel fixture, positive offset only
.include @HEADER@
.include @CARD@
.include @ROOT@/benches/include/channel_model.spice

vdd vdd 0 {vdd}
vsig sig body dc 0 sin(0 100u 10)
x1 vdd 0 sig body out 0 0 vdd channel vos={vos_el}

.control
set num_threads=1
pre_osdi @OSDI@
save out sig body
tran 100u 1.2 0 100u
let source = v(sig) - v(body)
wrdata model_pos.txt source v(out)
.endc
.end

bodia op-amp input common-mode sweep as a unity follower, and the noise of A1 device by device
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
xbias vdd 0 ibias pbias nbias pcas ncas bias

* follower, unloaded
vcm cm 0 {vref}
xfollow vdd 0 cm fout fout pbias nbias pcas ncas opamp

* A1 in its place, with the electrode offset on inp and ref at the servo's settled level
vinp inp 0 dc {vref + vos_el} ac 1
vinn inn 0 {vref}
vserv ref 0 {vref - 10*vos_el}
xina vdd 0 inp inn ref ina_out pbias nbias pcas ncas ina

.csparam top={vdd}

.control
set num_threads=1
set filetype=ascii

* common-mode sweep over the rails
save cm fout @m.xfollow.xminp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfollow.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xfollow.xminn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfollow.xminn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xfollow.xmtail.msky130_fd_pr__pfet_01v8[vds] @m.xfollow.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xfollow.xmsink1.msky130_fd_pr__nfet_01v8[vds] @m.xfollow.xmsink1.msky130_fd_pr__nfet_01v8[vdsat] @m.xfollow.xmsink2.msky130_fd_pr__nfet_01v8[vds] @m.xfollow.xmsink2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xfollow.xmncas1.msky130_fd_pr__nfet_01v8[vds] @m.xfollow.xmncas1.msky130_fd_pr__nfet_01v8[vdsat] @m.xfollow.xmncas2.msky130_fd_pr__nfet_01v8[vds] @m.xfollow.xmncas2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xfollow.xmpcas1.msky130_fd_pr__pfet_01v8[vds] @m.xfollow.xmpcas1.msky130_fd_pr__pfet_01v8[vdsat] @m.xfollow.xmpcas2.msky130_fd_pr__pfet_01v8[vds] @m.xfollow.xmpcas2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xfollow.xmload1.msky130_fd_pr__pfet_01v8[vds] @m.xfollow.xmload1.msky130_fd_pr__pfet_01v8[vdsat] @m.xfollow.xmload2.msky130_fd_pr__pfet_01v8[vds] @m.xfollow.xmload2.msky130_fd_pr__pfet_01v8[vdsat]
dc vcm 0 $&top 5m

* saturation margin, |vds| less |vdsat|, the smaller of each pair
let margin_pair = abs(@m.xfollow.xminp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfollow.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_pair_b = abs(@m.xfollow.xminn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfollow.xminn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_pair = margin_pair * (margin_pair le margin_pair_b) + margin_pair_b * (margin_pair gt margin_pair_b)
let margin_tail = abs(@m.xfollow.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfollow.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let margin_sink = abs(@m.xfollow.xmsink1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfollow.xmsink1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_sink_b = abs(@m.xfollow.xmsink2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfollow.xmsink2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_sink = margin_sink * (margin_sink le margin_sink_b) + margin_sink_b * (margin_sink gt margin_sink_b)
let margin_ncas = abs(@m.xfollow.xmncas1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfollow.xmncas1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_ncas_b = abs(@m.xfollow.xmncas2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfollow.xmncas2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_ncas = margin_ncas * (margin_ncas le margin_ncas_b) + margin_ncas_b * (margin_ncas gt margin_ncas_b)
let margin_pcas = abs(@m.xfollow.xmpcas1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfollow.xmpcas1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pcas_b = abs(@m.xfollow.xmpcas2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfollow.xmpcas2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pcas = margin_pcas * (margin_pcas le margin_pcas_b) + margin_pcas_b * (margin_pcas gt margin_pcas_b)
let margin_load = abs(@m.xfollow.xmload1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfollow.xmload1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_load_b = abs(@m.xfollow.xmload2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfollow.xmload2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_load = margin_load * (margin_load le margin_load_b) + margin_load_b * (margin_load gt margin_load_b)
let follow_err = fout - cm
wrdata sweep.txt follow_err margin_pair margin_tail margin_sink margin_ncas margin_pcas margin_load

* the sweep's saves would otherwise hide the noise vectors
delete all

* noise at o1 referred to inp, device by device, for each one's share over 0.5 to 100 Hz
noise v(xina.o1) vinp dec 20 0.1 1k 1
setplot noise1
write noise.raw all
.endc
.end

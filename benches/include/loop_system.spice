* the chain wired at the top level in the channel fixture's system, for the loop benches
* The deck sets the gain code (code0 to code2) and drives the fs pin through rfs.

* reference buffer, bias electrode and body
vref_src vref_buf 0 dc {vref}
rvref_src vref_buf vref 10
rbias_s vref bias_a {rel_s}
rbias_p bias_a body {rel_p}
cbias_p bias_a body {cel_p}

* electrodes, the inp half-cell carrying the offset
vhalf body halfcell dc {vos_el}
rp_p halfcell p_a {rel_p}
cp_p halfcell p_a {cel_p}
rp_s p_a inp {rel_s}
rn_p body n_a {rel_p}
cn_p body n_a {cel_p}
rn_s n_a inn_s {rel_s}
vinn inn_s inn dc 0 ac 0

* bias current, gain pins and converter load
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
vsel0 gsel0 0 {code0*vdd}
vsel1 gsel1 0 {code1*vdd}
vsel2 gsel2 0 {code2*vdd}
rg0 gsel0 g0 10k
rg1 gsel1 g1 10k
rg2 gsel2 g2 10k
cconv out 0 {cload}
vdd vdd 0 {vdd}
rfs fs_drive fs 10k

* the chain as in bodia, with a probe in the servo loop between ref_s and ref
xbias vdd 0 ibias pbias nbias pcas ncas bias
xina vdd 0 inp inn ref ina_out pbias nbias pcas ncas ina
xpga vdd 0 ina_out vref pga_out g0 g1 g2 pbias nbias pcas ncas pga
xlpf vdd 0 pga_out vref out pbias nbias pcas ncas lpf
xservo vdd 0 out ina_out vref ref_s fsi fsi_b pbias nbias pcas ncas servo
xsettle vdd 0 fs g0 g1 g2 pbias nbias fsi fsi_b settle_ctl
vinjs ref_s ref dc 0 ac 0
iinjs 0 ref dc 0 ac 0
cw_ina_out ina_out 0 20f
cw_pga_out pga_out 0 20f
cw_ref ref 0 30f
cw_out out 0 30f
cw_fsi fsi 0 30f
cw_fsi_b fsi_b 0 30f

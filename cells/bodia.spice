.subckt bodia vdd vss inp inn vref ibias g0 g1 g2 fs out
xbias vdd vss ibias pbias nbias pcas ncas bias
xina vdd vss inp inn ref ina_out pbias nbias pcas ncas ina
xpga vdd vss ina_out vref pga_out g0 g1 g2 pbias nbias pcas ncas pga
xlpf vdd vss pga_out vref out pbias nbias pcas ncas lpf
xservo vdd vss out ina_out vref ref fsi fsi_b pbias nbias pcas ncas servo
xsettle vdd vss fs g0 g1 g2 pbias nbias fsi fsi_b settle_ctl

* wire load estimates between blocks
cw_ina_out ina_out vss 20f
cw_pga_out pga_out vss 20f
cw_ref ref vss 30f
cw_out out vss 30f
cw_fsi fsi vss 30f
cw_fsi_b fsi_b vss 30f
cw_bias1 pbias vss 40f
cw_bias2 nbias vss 40f
cw_bias3 pcas vss 40f
cw_bias4 ncas vss 40f
.ends

.subckt bodia vdd vss inp inn vref ibias g0 g1 g2 out
xbias vdd vss ibias pbias nbias pcas ncas bias
xina vdd vss inp inn ref ina_out pbias nbias pcas ncas ina
xpga vdd vss ina_out vref pga_out g0 g1 g2 pbias nbias pcas ncas pga
xlpf vdd vss pga_out vref out pbias nbias pcas ncas lpf
xservo vdd vss out vref ref pbias nbias pcas ncas servo

* wire load estimates between blocks
cw_ina_out ina_out vss 20f
cw_pga_out pga_out vss 20f
cw_ref ref vss 30f
cw_out out vss 30f
cw_bias1 pbias vss 40f
cw_bias2 nbias vss 40f
cw_bias3 pcas vss 40f
cw_bias4 ncas vss 40f
.ends

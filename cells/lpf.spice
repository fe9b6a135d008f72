.subckt lpf vdd vss in vref out pbias nbias pcas ncas

xamp vdd vss vref m out pbias nbias pcas ncas opamp
xnet in m out vss lpf_net

* wire load estimates
cwire_in in vss 20f
cwire_m m vss 10f
cwire_out out vss 30f

.ends lpf

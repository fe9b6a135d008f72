.subckt lpf vdd vss in vref out pbias nbias pcas ncas

xamp vdd vss vref m out pbias nbias pcas ncas opamp
xnet in m out vss lpf_net

.ends lpf

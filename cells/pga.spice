.subckt pga vdd vss in vref out g0 g1 g2 pbias nbias pcas ncas

Xamp vdd vss in fb out pbias nbias pcas ncas opamp
Xnet vdd vss out vref fb sel_1 sel_5 sel_10 sel_50 sel_100 sel_1_b sel_5_b sel_10_b sel_50_b sel_100_b pga_net
Xdecode vdd vss g0 g1 g2 sel_1 sel_5 sel_10 sel_50 sel_100 sel_1_b sel_5_b sel_10_b sel_50_b sel_100_b gain_decode

.ends pga

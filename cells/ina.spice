.subckt ina vdd vss inp inn ref out pbias nbias pcas ncas

Xa1 vdd vss inp f1 o1 pbias nbias pcas ncas opamp
Xa2 vdd vss inn f2 o2 pbias nbias pcas ncas opamp
Xa3 vdd vss p m out pbias nbias pcas ncas opamp
Xnet o1 f1 f2 o2 m p ref out vss ina_rnet

* wire load estimates
Cw_o1 o1 vss 40f
Cw_o2 o2 vss 40f
Cw_f1 f1 vss 20f
Cw_f2 f2 vss 20f
Cw_m m vss 20f
Cw_p p vss 20f
Cw_out out vss 50f

.ends ina

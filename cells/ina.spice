.subckt ina vdd vss inp inn ref out pbias nbias pcas ncas

Xa1 vdd vss inp f1 o1 pbias nbias pcas ncas opamp
Xa2 vdd vss inn f2 o2 pbias nbias pcas ncas opamp
Xa3 vdd vss p m out pbias nbias pcas ncas opamp
Xnet o1 f1 f2 o2 m p ref out vss ina_rnet

.ends ina

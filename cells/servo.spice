.subckt servo vdd vss sense ina_out vref out fsi fsi_b pbias nbias pcas ncas

xamp vdd vss p m out pbias nbias pcas ncas opamp
xnet vdd vss sense ina_out vref p m out fsi fsi_b servo_net

* wire load estimates
cwire_sense sense vss 30f
cwire_p p vss 5f
cwire_m m vss 5f
cwire_out out vss 20f

.ends servo

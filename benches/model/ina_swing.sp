bodia model fit: instrumentation amplifier output swing
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vvref vref 0 {vref}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
xbias vdd 0 ibias pbias nbias pcas ncas bias

* the gain stage's input is a gate, so at DC the INA needs no load here
vinp inp vref dc 0
vinn inn vref dc 0
xina vdd 0 inp inn vref ina_out pbias nbias pcas ncas ina

.control
set num_threads=1

* ten times the input reaches both rails well inside 0.12 V
dc vinp -0.12 0.12 10m
wrdata ina_swing.txt v(ina_out)
.endc
.end

bodia gain stage alone, gain at 10 Hz at setting 1000 (stage gain 100)

.param vdd=1.8 vref=0.75 ibias=1u cload=10p

vdd vdd 0 {vdd}
vvref vref 0 {vref}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
xbias vdd 0 ibias pbias nbias pcas ncas bias

* g2 high through the pins' source resistance
vin in vref dc 0 ac 1
vgsel0 gsel0 0 0
vgsel1 gsel1 0 0
vgsel2 gsel2 0 {vdd}
rg0 gsel0 g0 10k
rg1 gsel1 g1 10k
rg2 gsel2 g2 10k
xdut vdd 0 in vref out g0 g1 g2 pbias nbias pcas ncas pga
cload out 0 {cload}

.control
set num_threads=1
op
print v(out) - v(vref)
ac lin 1 10 10
let gain = mag(v(out))
echo "gain = $&gain"
.endc
.end

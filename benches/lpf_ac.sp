bodia low-pass alone, pole frequency and stopband attenuation

.param vdd=1.8 vref=0.75 ibias=1u cload=10p

vdd vdd 0 {vdd}
vref vref 0 {vref}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
xbias vdd 0 ibias pbias nbias pcas ncas bias

vin in vref dc 0 ac 1
xdut vdd 0 in vref out pbias nbias pcas ncas lpf
cload out 0 {cload}

.control
set num_threads=1
op
print v(out) - v(vref)
ac dec 200 1 3k
let gdb = db(v(out))
meas ac g10db find gdb at=10
meas ac g500db find gdb at=500
let target = g10db - 3.0103
meas ac f3db when gdb=$&target fall=1
let f3db_hz = f3db
let att_500hz_db = g10db - g500db
echo "f3db_hz = $&f3db_hz"
echo "att_500hz_db = $&att_500hz_db"
.endc
.end

bodia model fit: gain stage with its decoder at every setting, loaded by the low-pass
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vvref vref 0 {vref}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
xbias vdd 0 ibias pbias nbias pcas ncas bias

vin in vref dc 0 ac 1
vgsel0 gsel0 0 0
vgsel1 gsel1 0 0
vgsel2 gsel2 0 0
rg0 gsel0 g0 10k
rg1 gsel1 g1 10k
rg2 gsel2 g2 10k
xpga vdd 0 in vref pga_out g0 g1 g2 pbias nbias pcas ncas pga
xlpf vdd 0 pga_out vref out pbias nbias pcas ncas lpf
cload out 0 {cload}

.csparam vdd_cs={vdd}

.control
set num_threads=1

* codes 000 001 010 011 100 for stage gains 1 5 10 50 100
compose bit0 values 0 1 0 1 0
compose bit1 values 0 0 1 1 0
compose bit2 values 0 0 0 0 1
foreach code 0 1 2 3 4
  let level0 = vdd_cs * bit0[$code]
  let level1 = vdd_cs * bit1[$code]
  let level2 = vdd_cs * bit2[$code]
  alter vgsel0 dc = $&level0
  alter vgsel1 dc = $&level1
  alter vgsel2 dc = $&level2
  op
  let pga_error = v(pga_out) - v(vref)
  wrdata pga_op_{$code}.txt pga_error
  ac lin 1 10 10
  wrdata pga_ac_{$code}.txt v(pga_out)
end

* output swing at stage gain 100, where 20 mV either side of vref reaches both rails
dc vin -20m 20m 2m
wrdata pga_swing.txt v(pga_out)
.endc
.end

bodia model fit: instrumentation amplifier loaded by the gain stage at setting 1000
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vvref vref 0 {vref}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
xbias vdd 0 ibias pbias nbias pcas ncas bias

* inputs at vref, ref set from the control block
vinp inp vref dc 0 ac 1
vinn inn vref dc 0 ac 0
vref_hold ref 0 {vref}
xina vdd 0 inp inn ref ina_out pbias nbias pcas ncas ina

* next stages at setting 1000, as in the chain
xpga vdd 0 ina_out vref pga_out 0 0 vdd pbias nbias pcas ncas pga
xlpf vdd 0 pga_out vref out pbias nbias pcas ncas lpf
cload out 0 {cload}

.csparam vref_cs={vref}

.control
set num_threads=1

* ref, which reaches the gain stage's output times 100, moves that output to vref, so that the
* offsets keep the low-pass off its rails
let ref_level = vref_cs
foreach pass 1 2 3
  alter vref_hold dc = $&ref_level
  op
  let ref_level = ref_level - (v(pga_out) - vref_cs) / 100
end
alter vref_hold dc = $&ref_level
op
let ina_error = v(ina_out) - v(ref)
let pga_centre = v(pga_out) - vref_cs
let ibias_level = v(ibias)
wrdata ina_op.txt ina_error pga_centre ibias_level
if abs(pga_centre) > 10m
  echo "Error: gain stage output $&pga_centre V from vref"
  quit
end

* differential gain at 10 Hz, inp alone
ac lin 1 10 10
wrdata ina_dm.txt v(ina_out)

* common-mode gain at 60 Hz
alter vinn ac = 1
ac lin 1 60 60
wrdata ina_cm.txt v(ina_out)

* noise of the INA and the gain stage at setting 1000, referred to inp
alter vinn ac = 0
noise v(pga_out, vref) vinp dec 10 0.1 1k
setplot previous
wrdata ina_noise.txt inoise_spectrum
.endc
.end

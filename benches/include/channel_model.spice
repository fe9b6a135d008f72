* the channel fixture with the fitted Verilog-A model in place of the transistor chain
* the deck includes the model card (bodia_fit) and loads the compiled model with pre_osdi
.subckt bodia vdd vss inp inn vref ibias g0 g1 g2 fs out
nmodel vdd vss inp inn vref ibias g0 g1 g2 fs out bodia_fit
.ends

.include channel.spice

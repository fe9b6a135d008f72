* block files above the leaf cells, which the sign-off tool supplies
.include ../../cells/ina.spice
.include ../../cells/pga.spice
.include ../../cells/lpf.spice
.include ../../cells/servo.spice
.include ../../cells/bodia.spice
.include channel.spice

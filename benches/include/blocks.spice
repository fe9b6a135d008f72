* block files above the cells that the sign-off tool supplies
.include ../../cells/servo.spice
.include ../../cells/bodia.spice
.include channel.spice

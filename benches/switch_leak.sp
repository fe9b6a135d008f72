servo_net open fast-settle switches, leakage into p and m at the servo's working point
.include include/blocks.spice

.param vdd=1.8 vref=0.75
.param drop=0.025

* p and m sit below vref by the stacks' own leakage drop (25 mV at tt). Every stack node is held at
* the level of its open end, so no stack device carries current and the ammeters on p and m read the
* open switches alone. servo_net is referred to a ground at that level (sub and netdd stand for its
* vss and vdd), so that its nodes sit near 0 V and the currents resolve below 1e-20 A.
vsub 0 sub {vref - drop}
vnetdd netdd sub {vdd}
vr vr 0 {drop}
vpl pl 0 0
vml ml 0 0
vsense sense 0 {-9 * drop}
vina ina 0 {drop}
vout out 0 {drop}
xnet netdd sub sense ina vr p m out sub netdd servo_net
vp p pl 0
vm m ml 0

* sense stack
vtap xnet.tap pl 0
vs1 xnet.s1 pl 0
vs2 xnet.s2 pl 0
vs3 xnet.s3 pl 0
vs4 xnet.s4 pl 0
vs5 xnet.s5 pl 0
vs6 xnet.s6 pl 0
vs7 xnet.s7 pl 0
vs8 xnet.s8 pl 0
vs9 xnet.s9 pl 0
vs10 xnet.s10 pl 0
vs11 xnet.s11 pl 0
vs12 xnet.s12 pl 0
vs13 xnet.s13 pl 0
vs14 xnet.s14 pl 0
vs15 xnet.s15 pl 0
vsw1 xnet.s_mid1 pl 0
vsw2 xnet.s_mid2 pl 0
vsw3 xnet.s_mid3 pl 0
vsw4 xnet.s_mid4 pl 0
vsw5 xnet.s_mid5 pl 0
vsw6 xnet.s_mid6 pl 0
vsw7 xnet.s_mid7 pl 0
vsw8 xnet.s_mid8 pl 0
vsw9 xnet.s_mid9 pl 0
vsw10 xnet.s_mid10 pl 0
vsw11 xnet.s_mid11 pl 0
vsw12 xnet.s_mid12 pl 0
vsw13 xnet.s_mid13 pl 0
vsw14 xnet.s_mid14 pl 0
vsw15 xnet.s_mid15 pl 0
vsw16 xnet.s_mid16 pl 0

* reference stack
vr1 xnet.r1 ml 0
vr2 xnet.r2 ml 0
vr3 xnet.r3 ml 0
vr4 xnet.r4 ml 0
vr5 xnet.r5 ml 0
vr6 xnet.r6 ml 0
vr7 xnet.r7 ml 0
vr8 xnet.r8 ml 0
vr9 xnet.r9 ml 0
vr10 xnet.r10 ml 0
vr11 xnet.r11 ml 0
vr12 xnet.r12 ml 0
vr13 xnet.r13 ml 0
vr14 xnet.r14 ml 0
vr15 xnet.r15 ml 0
vrw1 xnet.r_mid1 ml 0
vrw2 xnet.r_mid2 ml 0
vrw3 xnet.r_mid3 ml 0
vrw4 xnet.r_mid4 ml 0
vrw5 xnet.r_mid5 ml 0
vrw6 xnet.r_mid6 ml 0
vrw7 xnet.r_mid7 ml 0
vrw8 xnet.r_mid8 ml 0
vrw9 xnet.r_mid9 ml 0
vrw10 xnet.r_mid10 ml 0
vrw11 xnet.r_mid11 ml 0
vrw12 xnet.r_mid12 ml 0
vrw13 xnet.r_mid13 ml 0
vrw14 xnet.r_mid14 ml 0
vrw15 xnet.r_mid15 ml 0
vrw16 xnet.r_mid16 ml 0

.csparam drop_cs={drop}

.control
set num_threads=1
* every node is held, so gmin acts only across the junctions on p and m; a thousandfold lower, it
* adds 2.5e-23 A at the working drop
let gmin_here = $gmin / 1000
option gmin = $&gmin_here

* one stack's current with 50 mV across it, from its last device at a 32nd of the drop, which is
* what that device carries in the series stack while it stays linear
op
let current = i(vp)
set zero_p = "$&current"
alter vsw16 dc = 0.05 / 32
op
let stack_50mv_a = i(vp) - $zero_p
print stack_50mv_a
set stack = "$&stack_50mv_a"
alter vsw16 dc = 0

* open switches, ina_out at vref and at the ends of the swing at setting 10; the output shift is the
* two sides' difference through the stack's conductance and the attenuator
set names = ( mid high low )
set offsets = ( 0 0.5 -0.5 )
set index = 1
while $index <= 3
  set name = $names[$index]
  set offset = $offsets[$index]
  let ina_level = drop_cs + $offset
  alter vina dc = $&ina_level
  op
  let leak_p = i(vp)
  let leak_m = i(vm)
  let leak_diff = leak_p - leak_m
  let out_shift = 10 * abs(leak_diff) * 0.05 / $stack
  let middle = v(xnet.t_m) - v(vr)
  echo "leak_p_{$name}_a = $&leak_p"
  echo "leak_m_{$name}_a = $&leak_m"
  echo "leak_diff_{$name}_a = $&leak_diff"
  echo "out_shift_{$name}_v = $&out_shift"
  echo "middle_{$name}_v = $&middle"
  let next = $index + 1
  set index = "$&next"
end
let gate_open_v = v(xnet.gate_in) - v(vr)
print gate_open_v
.endc
.end

bodia output DC bound from the servo's DC errors, for corners where no settled servo state can be simulated
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

* At the settled state no current flows in the servo's capacitors, so the servo op-amp balances its
* inputs with p at tap less the sense stack's leakage drop and m at vref less the reference stack's,
* and tap sits a tenth of the way from vref to out:
*   out - vref = 10 (vos + drop_sense - drop_ref)
* where vos is p - m at the op-amp's balance. This deck measures vos, every stack device and every
* well diode, each between held nodes, which Newton solves at every corner. The post script solves
* each stack from its open end, where the op-amp's gate draws no current (the kit's models carry
* no gate current) and the open fast-settle switch adds its leakage, read here with vref 25 mV
* above p and m. Left out: each well's own level (all are taken at vref less 25 mV, where the
* diodes' reverse current is flat), and the transient's current errors of the settled benches.

vdd vdd 0 {vdd}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
xbias vdd 0 ibias pbias nbias pcas ncas bias

* servo op-amp with its inputs at the servo's level (vref less 25 mV, the settled p and m at tt)
* and its output at ref: the level shift holds m at out less the shift, as the servo's loop does.
* The control block sets the shift for ref at vref -+ 10 vos_el, the two offset signs.
vp ap 0 {vref - 0.025}
xamp vdd 0 ap am aout pbias nbias pcas ncas opamp
eshift am 0 aout ashift 1
vshift ashift 0 0
* its load, the INA's ref input: three ina_rnet units to o2, which sits 2.5 vos_el from vref
rload aout aload 47.7k
vload aload 0 {vref}

* servo_net with every node held. Outer nodes of both stacks at d through ammeters, wells of odd
* pairs at c1 and of even pairs at c2. Sweeping c1 with c2 at d puts the sweep across every device
* of the odd pairs alone, so each outer node's ammeter reads one device; then the even pairs.
* servo_net is referred to a ground at its own level, sub and netdd standing for its vss and vdd, so
* that its nodes sit near 0 V. The kit's 50 ohm body resistors of the switch devices on vref would
* otherwise round the currents on rv to 3e-17 A, coarser than a stack device's 1 mV step at ss_cold.
vsub 0 sub {vref - 0.025}
vnetdd netdd sub {vdd}
vd d 0 0
vc1 c1 0 0
vc2 c2 0 0
xnet netdd sub d d rv pp mm d sub netdd servo_net
vtap xnet.tap d 0
vs1 xnet.s1 d 0
vs2 xnet.s2 d 0
vs3 xnet.s3 d 0
vs4 xnet.s4 d 0
vs5 xnet.s5 d 0
vs6 xnet.s6 d 0
vs7 xnet.s7 d 0
vs8 xnet.s8 d 0
vs9 xnet.s9 d 0
vs10 xnet.s10 d 0
vs11 xnet.s11 d 0
vs12 xnet.s12 d 0
vs13 xnet.s13 d 0
vs14 xnet.s14 d 0
vs15 xnet.s15 d 0
vsp pp d 0
vrv rv d 0
vr1 xnet.r1 d 0
vr2 xnet.r2 d 0
vr3 xnet.r3 d 0
vr4 xnet.r4 d 0
vr5 xnet.r5 d 0
vr6 xnet.r6 d 0
vr7 xnet.r7 d 0
vr8 xnet.r8 d 0
vr9 xnet.r9 d 0
vr10 xnet.r10 d 0
vr11 xnet.r11 d 0
vr12 xnet.r12 d 0
vr13 xnet.r13 d 0
vr14 xnet.r14 d 0
vr15 xnet.r15 d 0
vrm mm d 0
vsw1 xnet.s_mid1 c1 0
vsw2 xnet.s_mid2 c2 0
vsw3 xnet.s_mid3 c1 0
vsw4 xnet.s_mid4 c2 0
vsw5 xnet.s_mid5 c1 0
vsw6 xnet.s_mid6 c2 0
vsw7 xnet.s_mid7 c1 0
vsw8 xnet.s_mid8 c2 0
vsw9 xnet.s_mid9 c1 0
vsw10 xnet.s_mid10 c2 0
vsw11 xnet.s_mid11 c1 0
vsw12 xnet.s_mid12 c2 0
vsw13 xnet.s_mid13 c1 0
vsw14 xnet.s_mid14 c2 0
vsw15 xnet.s_mid15 c1 0
vsw16 xnet.s_mid16 c2 0
vrw1 xnet.r_mid1 c1 0
vrw2 xnet.r_mid2 c2 0
vrw3 xnet.r_mid3 c1 0
vrw4 xnet.r_mid4 c2 0
vrw5 xnet.r_mid5 c1 0
vrw6 xnet.r_mid6 c2 0
vrw7 xnet.r_mid7 c1 0
vrw8 xnet.r_mid8 c2 0
vrw9 xnet.r_mid9 c1 0
vrw10 xnet.r_mid10 c2 0
vrw11 xnet.r_mid11 c1 0
vrw12 xnet.r_mid12 c2 0
vrw13 xnet.r_mid13 c1 0
vrw14 xnet.r_mid14 c2 0
vrw15 xnet.r_mid15 c1 0
vrw16 xnet.r_mid16 c2 0

.csparam vref_cs={vref}
.csparam vos_cs={vos_el}

.control
set num_threads=1
set filetype=ascii

* With every node held, gmin acts only across the junctions, where the benches' gmin would add a
* third to a well's current at ss_cold (0.0029 fA at 1e-18 S against 0.0022 fA at 1e-19 S), so this
* deck runs a thousand times lower; make gmin still lowers it tenfold.
let gmin_here = $gmin / 1000
option gmin = $&gmin_here

* op-amp balance at both offset signs
foreach sign 1 -1
  let ref_level = vref_cs - 10 * $sign * vos_cs
  let shift = ref_level - (vref_cs - 0.025)
  alter vshift dc = $&shift
  let o2_level = vref_cs - 2.5 * $sign * vos_cs
  alter vload dc = $&o2_level
  op
  let vos = v(ap) - v(am)
  if abs(v(aout) - ref_level) > 10m
    echo "Error: servo op-amp output $&v(aout) V, not at the servo's ref"
    quit
  end
  if $sign > 0
    wrdata vos_pos.txt vos
  else
    wrdata vos_neg.txt vos
  end
end

* well diodes at the stacks' level, as the model computes them
save @d.xnet.ds1w[id] @d.xnet.ds2w[id] @d.xnet.ds3w[id] @d.xnet.ds4w[id] @d.xnet.ds5w[id] @d.xnet.ds6w[id] @d.xnet.ds7w[id] @d.xnet.ds8w[id]
save @d.xnet.ds9w[id] @d.xnet.ds10w[id] @d.xnet.ds11w[id] @d.xnet.ds12w[id] @d.xnet.ds13w[id] @d.xnet.ds14w[id] @d.xnet.ds15w[id] @d.xnet.ds16w[id]
save @d.xnet.dr1w[id] @d.xnet.dr2w[id] @d.xnet.dr3w[id] @d.xnet.dr4w[id] @d.xnet.dr5w[id] @d.xnet.dr6w[id] @d.xnet.dr7w[id] @d.xnet.dr8w[id]
save @d.xnet.dr9w[id] @d.xnet.dr10w[id] @d.xnet.dr11w[id] @d.xnet.dr12w[id] @d.xnet.dr13w[id] @d.xnet.dr14w[id] @d.xnet.dr15w[id] @d.xnet.dr16w[id]
save i(vsp) i(vrm)
op
write wells.raw

* open fast-settle switches, with vref (rv) back at its own level above p and m; the readings of the
* op above, where the switches sit at zero bias, are the zero
save v(pp) v(rv) v(xnet.gate_in)
alter vrv dc = 0.025
op
write switches.raw
alter vrv dc = 0

* every device from +30 to -30 mV, drain less well
save v(d) i(vtap) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8)
save i(vs9) i(vs10) i(vs11) i(vs12) i(vs13) i(vs14) i(vs15) i(vsp) i(vrv)
save i(vr1) i(vr2) i(vr3) i(vr4) i(vr5) i(vr6) i(vr7) i(vr8) i(vr9)
save i(vr10) i(vr11) i(vr12) i(vr13) i(vr14) i(vr15) i(vrm)
dc vc1 -0.03 0.03 1m
write odd.raw
alter vc1 dc = 0
dc vc2 -0.03 0.03 1m
write even.raw
.endc
.end

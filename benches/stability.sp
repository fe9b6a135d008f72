bodia loop gain of every op-amp in its place and of the servo loop, Tian's method
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

* Each copy is the whole chain with one loop broken by a probe: vinj in series from the driver
* (node ty) to the load (node tx), and iinj into tx. The probed blocks below repeat the block
* files with the probe added, so they must follow any change to ina, pga, lpf and servo.

.subckt ina_t1 vdd vss inp inn ref out pbias nbias pcas ncas
xa1 vdd vss inp f1 ty pbias nbias pcas ncas opamp
vinj ty tx dc 0 ac 0
iinj 0 tx dc 0 ac 0
xa2 vdd vss inn f2 o2 pbias nbias pcas ncas opamp
xa3 vdd vss p m out pbias nbias pcas ncas opamp
xnet tx f1 f2 o2 m p ref out vss ina_rnet
cw_o1 tx vss 40f
cw_o2 o2 vss 40f
cw_f1 f1 vss 20f
cw_f2 f2 vss 20f
cw_m m vss 20f
cw_p p vss 20f
cw_out out vss 50f
.ends

.subckt ina_t2 vdd vss inp inn ref out pbias nbias pcas ncas
xa1 vdd vss inp f1 o1 pbias nbias pcas ncas opamp
xa2 vdd vss inn f2 ty pbias nbias pcas ncas opamp
vinj ty tx dc 0 ac 0
iinj 0 tx dc 0 ac 0
xa3 vdd vss p m out pbias nbias pcas ncas opamp
xnet o1 f1 f2 tx m p ref out vss ina_rnet
cw_o1 o1 vss 40f
cw_o2 tx vss 40f
cw_f1 f1 vss 20f
cw_f2 f2 vss 20f
cw_m m vss 20f
cw_p p vss 20f
cw_out out vss 50f
.ends

.subckt ina_t3 vdd vss inp inn ref out pbias nbias pcas ncas
xa1 vdd vss inp f1 o1 pbias nbias pcas ncas opamp
xa2 vdd vss inn f2 o2 pbias nbias pcas ncas opamp
xa3 vdd vss p m ty pbias nbias pcas ncas opamp
vinj ty out dc 0 ac 0
iinj 0 out dc 0 ac 0
xnet o1 f1 f2 o2 m p ref out vss ina_rnet
cw_o1 o1 vss 40f
cw_o2 o2 vss 40f
cw_f1 f1 vss 20f
cw_f2 f2 vss 20f
cw_m m vss 20f
cw_p p vss 20f
cw_out out vss 50f
.ends

.subckt pga_t vdd vss in vref out g0 g1 g2 pbias nbias pcas ncas
xamp vdd vss in fb ty pbias nbias pcas ncas opamp
vinj ty out dc 0 ac 0
iinj 0 out dc 0 ac 0
xnet vdd vss out vref fb sel_1 sel_5 sel_10 sel_50 sel_100 sel_1_b sel_5_b sel_10_b sel_50_b sel_100_b pga_net
xdecode vdd vss g0 g1 g2 sel_1 sel_5 sel_10 sel_50 sel_100 sel_1_b sel_5_b sel_10_b sel_50_b sel_100_b gain_decode
cw_fb fb vss 20f
cw_out out vss 50f
.ends

.subckt lpf_t vdd vss in vref out pbias nbias pcas ncas
xamp vdd vss vref m ty pbias nbias pcas ncas opamp
vinj ty out dc 0 ac 0
iinj 0 out dc 0 ac 0
xnet in m out vss lpf_net
cwire_in in vss 20f
cwire_m m vss 10f
cwire_out out vss 30f
.ends

.subckt servo_t vdd vss sense vref out pbias nbias pcas ncas
xamp vdd vss p m ty pbias nbias pcas ncas opamp
vinj ty out dc 0 ac 0
iinj 0 out dc 0 ac 0
xnet vdd vss sense vref p m out servo_net
cwire_sense sense vss 30f
cwire_p p vss 5f
cwire_m m vss 5f
cwire_out out vss 20f
.ends

* the servo loop, broken at the servo output, around the unchanged servo block
.subckt servo_g vdd vss sense vref out pbias nbias pcas ncas
xservo vdd vss sense vref ty pbias nbias pcas ncas servo
vinj ty out dc 0 ac 0
iinj 0 out dc 0 ac 0
.ends

* system around each copy, as in the channel fixture
.subckt env vdd vss inp inn vref ibias params: vos=0
vref_src vref_buf vss dc {vref}
rvref_src vref_buf vref 10
rbias_s vref bias_a {rel_s}
rbias_p bias_a body {rel_p}
cbias_p bias_a body {cel_p}
vhalf body halfcell dc {vos}
rp_p halfcell p_a {rel_p}
cp_p halfcell p_a {cel_p}
rp_s p_a inp {rel_s}
rn_p body n_a {rel_p}
cn_p body n_a {cel_p}
rn_s n_a inn {rel_s}
iibias vdd ibias {ibias}
ribias vdd ibias 100meg
.ends

vdd vdd 0 {vdd}

* copies 1 to 3: A1, A2, A3 at setting 1000
xe1 vdd 0 inp1 inn1 vref1 ib1 env vos={vos_el}
xb1 vdd 0 ib1 pb1 nb1 pc1 nc1 bias
xt1 vdd 0 inp1 inn1 ref1 ia1 pb1 nb1 pc1 nc1 ina_t1
xp1 vdd 0 ia1 vref1 po1 r10k_0 r10k_0 r10k_1 pb1 nb1 pc1 nc1 pga
xl1 vdd 0 po1 vref1 out1 pb1 nb1 pc1 nc1 lpf
xs1 vdd 0 out1 vref1 ref1 pb1 nb1 pc1 nc1 servo
cl1 out1 0 {cload}

xe2 vdd 0 inp2 inn2 vref2 ib2 env vos={vos_el}
xb2 vdd 0 ib2 pb2 nb2 pc2 nc2 bias
xt2 vdd 0 inp2 inn2 ref2 ia2 pb2 nb2 pc2 nc2 ina_t2
xp2 vdd 0 ia2 vref2 po2 r10k_0 r10k_0 r10k_1 pb2 nb2 pc2 nc2 pga
xl2 vdd 0 po2 vref2 out2 pb2 nb2 pc2 nc2 lpf
xs2 vdd 0 out2 vref2 ref2 pb2 nb2 pc2 nc2 servo
cl2 out2 0 {cload}

xe3 vdd 0 inp3 inn3 vref3 ib3 env vos={vos_el}
xb3 vdd 0 ib3 pb3 nb3 pc3 nc3 bias
xt3 vdd 0 inp3 inn3 ref3 tx3 pb3 nb3 pc3 nc3 ina_t3
xp3 vdd 0 tx3 vref3 po3 r10k_0 r10k_0 r10k_1 pb3 nb3 pc3 nc3 pga
xl3 vdd 0 po3 vref3 out3 pb3 nb3 pc3 nc3 lpf
xs3 vdd 0 out3 vref3 ref3 pb3 nb3 pc3 nc3 servo
cl3 out3 0 {cload}

* copies 4 to 8: the gain stage at settings 10, 50, 100, 500, 1000
xe4 vdd 0 inp4 inn4 vref4 ib4 env vos={vos_el}
xb4 vdd 0 ib4 pb4 nb4 pc4 nc4 bias
xi4 vdd 0 inp4 inn4 ref4 ia4 pb4 nb4 pc4 nc4 ina
xt4 vdd 0 ia4 vref4 tx4 r10k_0 r10k_0 r10k_0 pb4 nb4 pc4 nc4 pga_t
xl4 vdd 0 tx4 vref4 out4 pb4 nb4 pc4 nc4 lpf
xs4 vdd 0 out4 vref4 ref4 pb4 nb4 pc4 nc4 servo
cl4 out4 0 {cload}

xe5 vdd 0 inp5 inn5 vref5 ib5 env vos={vos_el}
xb5 vdd 0 ib5 pb5 nb5 pc5 nc5 bias
xi5 vdd 0 inp5 inn5 ref5 ia5 pb5 nb5 pc5 nc5 ina
xt5 vdd 0 ia5 vref5 tx5 r10k_1 r10k_0 r10k_0 pb5 nb5 pc5 nc5 pga_t
xl5 vdd 0 tx5 vref5 out5 pb5 nb5 pc5 nc5 lpf
xs5 vdd 0 out5 vref5 ref5 pb5 nb5 pc5 nc5 servo
cl5 out5 0 {cload}

xe6 vdd 0 inp6 inn6 vref6 ib6 env vos={vos_el}
xb6 vdd 0 ib6 pb6 nb6 pc6 nc6 bias
xi6 vdd 0 inp6 inn6 ref6 ia6 pb6 nb6 pc6 nc6 ina
xt6 vdd 0 ia6 vref6 tx6 r10k_0 r10k_1 r10k_0 pb6 nb6 pc6 nc6 pga_t
xl6 vdd 0 tx6 vref6 out6 pb6 nb6 pc6 nc6 lpf
xs6 vdd 0 out6 vref6 ref6 pb6 nb6 pc6 nc6 servo
cl6 out6 0 {cload}

xe7 vdd 0 inp7 inn7 vref7 ib7 env vos={vos_el}
xb7 vdd 0 ib7 pb7 nb7 pc7 nc7 bias
xi7 vdd 0 inp7 inn7 ref7 ia7 pb7 nb7 pc7 nc7 ina
xt7 vdd 0 ia7 vref7 tx7 r10k_1 r10k_1 r10k_0 pb7 nb7 pc7 nc7 pga_t
xl7 vdd 0 tx7 vref7 out7 pb7 nb7 pc7 nc7 lpf
xs7 vdd 0 out7 vref7 ref7 pb7 nb7 pc7 nc7 servo
cl7 out7 0 {cload}

xe8 vdd 0 inp8 inn8 vref8 ib8 env vos={vos_el}
xb8 vdd 0 ib8 pb8 nb8 pc8 nc8 bias
xi8 vdd 0 inp8 inn8 ref8 ia8 pb8 nb8 pc8 nc8 ina
xt8 vdd 0 ia8 vref8 tx8 r10k_0 r10k_0 r10k_1 pb8 nb8 pc8 nc8 pga_t
xl8 vdd 0 tx8 vref8 out8 pb8 nb8 pc8 nc8 lpf
xs8 vdd 0 out8 vref8 ref8 pb8 nb8 pc8 nc8 servo
cl8 out8 0 {cload}

* copy 9: the low-pass, driving the converter load
xe9 vdd 0 inp9 inn9 vref9 ib9 env vos={vos_el}
xb9 vdd 0 ib9 pb9 nb9 pc9 nc9 bias
xi9 vdd 0 inp9 inn9 ref9 ia9 pb9 nb9 pc9 nc9 ina
xp9 vdd 0 ia9 vref9 po9 r10k_0 r10k_0 r10k_1 pb9 nb9 pc9 nc9 pga
xt9 vdd 0 po9 vref9 tx9 pb9 nb9 pc9 nc9 lpf_t
xs9 vdd 0 tx9 vref9 ref9 pb9 nb9 pc9 nc9 servo
cl9 tx9 0 {cload}

* copy 10: the servo op-amp's own loop
xe10 vdd 0 inp10 inn10 vref10 ib10 env vos={vos_el}
xb10 vdd 0 ib10 pb10 nb10 pc10 nc10 bias
xi10 vdd 0 inp10 inn10 tx10 ia10 pb10 nb10 pc10 nc10 ina
xp10 vdd 0 ia10 vref10 po10 r10k_0 r10k_0 r10k_1 pb10 nb10 pc10 nc10 pga
xl10 vdd 0 po10 vref10 out10 pb10 nb10 pc10 nc10 lpf
xt10 vdd 0 out10 vref10 tx10 pb10 nb10 pc10 nc10 servo_t
cl10 out10 0 {cload}

* copy 11: the servo loop through the whole chain at setting 1000
xe11 vdd 0 inp11 inn11 vref11 ib11 env vos={vos_el}
xb11 vdd 0 ib11 pb11 nb11 pc11 nc11 bias
xi11 vdd 0 inp11 inn11 tx11 ia11 pb11 nb11 pc11 nc11 ina
xp11 vdd 0 ia11 vref11 po11 r10k_0 r10k_0 r10k_1 pb11 nb11 pc11 nc11 pga
xl11 vdd 0 po11 vref11 out11 pb11 nb11 pc11 nc11 lpf
xt11 vdd 0 out11 vref11 tx11 pb11 nb11 pc11 nc11 servo_g
cl11 out11 0 {cload}

* gain pins through 10 kohm
rpin0 r10k_0 0 10k
rpin1 r10k_1 vdd 10k

.control
set num_threads=1
save xt1.ty xt1.tx xt2.ty xt2.tx xt3.ty xt4.ty xt5.ty xt6.ty xt7.ty xt8.ty xt9.ty xt10.ty xt11.ty
save tx3 tx4 tx5 tx6 tx7 tx8 tx9 tx10 tx11 xs1.p xs1.m xt11.xservo.p xt11.xservo.m
save v.xt1.vinj#branch v.xt2.vinj#branch v.xt3.vinj#branch v.xt4.vinj#branch v.xt5.vinj#branch v.xt6.vinj#branch v.xt7.vinj#branch v.xt8.vinj#branch v.xt9.vinj#branch v.xt10.vinj#branch v.xt11.vinj#branch
* the operating point is only valid where the servo's inputs balance; ngspice falls back on
* an unsettled pseudo-transient where Newton fails, which must not pass for a figure
op
let balance = abs(v(xs1.p) - v(xs1.m))
if balance > 10m
  echo "Error: no operating point, servo inputs $&balance V apart in xs1"
  quit
end
let balance = abs(v(xt11.xservo.p) - v(xt11.xservo.m))
if balance > 10m
  echo "Error: no operating point, servo inputs $&balance V apart in xt11.xservo"
  quit
end

* voltage injection
foreach k 1 2 3 4 5 6 7 8 9 10 11
  alter @v.xt{$k}.vinj[acmag]=1
end
ac dec 20 1u 100meg
foreach k 1 2 3 4 5 6 7 8 9 10 11
  if $k < 3
    let tv{$k} = -v(xt{$k}.ty) / v(xt{$k}.tx)
  else
    let tv{$k} = -v(xt{$k}.ty) / v(tx{$k})
  end
end

* current injection
foreach k 1 2 3 4 5 6 7 8 9 10 11
  alter @v.xt{$k}.vinj[acmag]=0
  alter @i.xt{$k}.iinj[acmag]=1
end
ac dec 20 1u 100meg

let pm_min = 1000
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let tv = ac1.tv{$k}
  let iy = i(v.xt{$k}.vinj)
  let ti = -iy / (iy + 1)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  meas ac fc when loop_db=0 fall=last
  meas ac ph find loop_ph at=$&fc
  let pm = 180 + ph
  let pm = pm - 360 * floor((pm + 180) / 360)
  echo "pm_loop{$k}_deg = $&pm"
  echo "fc_loop{$k}_hz = $&fc"
  if pm < pm_min
    let pm_min = pm
  end
end
echo "pm_min_deg = $&pm_min"
.endc
.end

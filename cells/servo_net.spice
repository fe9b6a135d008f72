.subckt servo_net vdd vss sense ina_out vref p m out fsi fsi_b

* nwell to substrate junction
* The combined library has no nwell junction, and its deep nwell one leaks 15 to 160 times
* more and would collapse the stacks. The kit's ps2nw card is copied here at unit multipliers.
.model nwell_psub d level=3 tlevc=1 area=1e12
+ cj=9.155e-17 mj=0.4509 pb=0.5348 cjsw=5.822e-16 mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ js=4.21e-18 jsw=4.94e-18 n=1.0791 rs=900 ik=2.08e3 bv=16.848 ibv=0.00106
+ trs=0 eg=1.17 xti=5.2 tref=30 gap1=0.000473 gap2=1110

* sense attenuator
* The stacks reach only about 64 Gohm at ff_hot before their well leakage
* takes over, so the sense is divided by 10 to hold the corner below 1 Hz.
xatt1 sense att1 vss sky130_fd_pr__res_high_po W=0.35 L=400  $ 4 Mohm string keeps the output load light
xatt2 att1 att2 vss sky130_fd_pr__res_high_po W=0.35 L=400
xatt3 att2 att3 vss sky130_fd_pr__res_high_po W=0.35 L=400
xatt4 att3 att4 vss sky130_fd_pr__res_high_po W=0.35 L=400
xatt5 att4 att5 vss sky130_fd_pr__res_high_po W=0.35 L=400
xatt6 att5 att6 vss sky130_fd_pr__res_high_po W=0.35 L=400
xatt7 att6 att7 vss sky130_fd_pr__res_high_po W=0.35 L=400
xatt8 att7 att8 vss sky130_fd_pr__res_high_po W=0.35 L=400
xatt9 att8 tap vss sky130_fd_pr__res_high_po W=0.35 L=400
xatt10 tap vref vss sky130_fd_pr__res_high_po W=0.35 L=400

* sense stack
xs1a tap s_mid1 s_mid1 s_mid1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ longest lvt channel for the most resistance per well
xs1b s1 s_mid1 s_mid1 s_mid1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds1w vss s_mid1 nwell_psub area=42 pj=48  $ pair well drawn 1.9 x 22 um
xs2a s1 s_mid2 s_mid2 s_mid2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2b s2 s_mid2 s_mid2 s_mid2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds2w vss s_mid2 nwell_psub area=42 pj=48
xs3a s2 s_mid3 s_mid3 s_mid3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3b s3 s_mid3 s_mid3 s_mid3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds3w vss s_mid3 nwell_psub area=42 pj=48
xs4a s3 s_mid4 s_mid4 s_mid4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4b s4 s_mid4 s_mid4 s_mid4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds4w vss s_mid4 nwell_psub area=42 pj=48
xs5a s4 s_mid5 s_mid5 s_mid5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5b s5 s_mid5 s_mid5 s_mid5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds5w vss s_mid5 nwell_psub area=42 pj=48
xs6a s5 s_mid6 s_mid6 s_mid6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6b s6 s_mid6 s_mid6 s_mid6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds6w vss s_mid6 nwell_psub area=42 pj=48
xs7a s6 s_mid7 s_mid7 s_mid7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7b s7 s_mid7 s_mid7 s_mid7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds7w vss s_mid7 nwell_psub area=42 pj=48
xs8a s7 s_mid8 s_mid8 s_mid8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8b s8 s_mid8 s_mid8 s_mid8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds8w vss s_mid8 nwell_psub area=42 pj=48
xs9a s8 s_mid9 s_mid9 s_mid9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9b s9 s_mid9 s_mid9 s_mid9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds9w vss s_mid9 nwell_psub area=42 pj=48
xs10a s9 s_mid10 s_mid10 s_mid10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10b s10 s_mid10 s_mid10 s_mid10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds10w vss s_mid10 nwell_psub area=42 pj=48
xs11a s10 s_mid11 s_mid11 s_mid11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11b s11 s_mid11 s_mid11 s_mid11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds11w vss s_mid11 nwell_psub area=42 pj=48
xs12a s11 s_mid12 s_mid12 s_mid12 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12b s12 s_mid12 s_mid12 s_mid12 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds12w vss s_mid12 nwell_psub area=42 pj=48
xs13a s12 s_mid13 s_mid13 s_mid13 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13b s13 s_mid13 s_mid13 s_mid13 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds13w vss s_mid13 nwell_psub area=42 pj=48
xs14a s13 s_mid14 s_mid14 s_mid14 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14b s14 s_mid14 s_mid14 s_mid14 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds14w vss s_mid14 nwell_psub area=42 pj=48
xs15a s14 s_mid15 s_mid15 s_mid15 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15b s15 s_mid15 s_mid15 s_mid15 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds15w vss s_mid15 nwell_psub area=42 pj=48
xs16a s15 s_mid16 s_mid16 s_mid16 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs16b p s_mid16 s_mid16 s_mid16 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ds16w vss s_mid16 nwell_psub area=42 pj=48

* reference stack
xr1a vref r_mid1 r_mid1 r_mid1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1b r1 r_mid1 r_mid1 r_mid1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr1w vss r_mid1 nwell_psub area=42 pj=48
xr2a r1 r_mid2 r_mid2 r_mid2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2b r2 r_mid2 r_mid2 r_mid2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr2w vss r_mid2 nwell_psub area=42 pj=48
xr3a r2 r_mid3 r_mid3 r_mid3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3b r3 r_mid3 r_mid3 r_mid3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr3w vss r_mid3 nwell_psub area=42 pj=48
xr4a r3 r_mid4 r_mid4 r_mid4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4b r4 r_mid4 r_mid4 r_mid4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr4w vss r_mid4 nwell_psub area=42 pj=48
xr5a r4 r_mid5 r_mid5 r_mid5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr5b r5 r_mid5 r_mid5 r_mid5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr5w vss r_mid5 nwell_psub area=42 pj=48
xr6a r5 r_mid6 r_mid6 r_mid6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr6b r6 r_mid6 r_mid6 r_mid6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr6w vss r_mid6 nwell_psub area=42 pj=48
xr7a r6 r_mid7 r_mid7 r_mid7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr7b r7 r_mid7 r_mid7 r_mid7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr7w vss r_mid7 nwell_psub area=42 pj=48
xr8a r7 r_mid8 r_mid8 r_mid8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr8b r8 r_mid8 r_mid8 r_mid8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr8w vss r_mid8 nwell_psub area=42 pj=48
xr9a r8 r_mid9 r_mid9 r_mid9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr9b r9 r_mid9 r_mid9 r_mid9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr9w vss r_mid9 nwell_psub area=42 pj=48
xr10a r9 r_mid10 r_mid10 r_mid10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr10b r10 r_mid10 r_mid10 r_mid10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr10w vss r_mid10 nwell_psub area=42 pj=48
xr11a r10 r_mid11 r_mid11 r_mid11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr11b r11 r_mid11 r_mid11 r_mid11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr11w vss r_mid11 nwell_psub area=42 pj=48
xr12a r11 r_mid12 r_mid12 r_mid12 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr12b r12 r_mid12 r_mid12 r_mid12 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr12w vss r_mid12 nwell_psub area=42 pj=48
xr13a r12 r_mid13 r_mid13 r_mid13 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr13b r13 r_mid13 r_mid13 r_mid13 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr13w vss r_mid13 nwell_psub area=42 pj=48
xr14a r13 r_mid14 r_mid14 r_mid14 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr14b r14 r_mid14 r_mid14 r_mid14 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr14w vss r_mid14 nwell_psub area=42 pj=48
xr15a r14 r_mid15 r_mid15 r_mid15 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr15b r15 r_mid15 r_mid15 r_mid15 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr15w vss r_mid15 nwell_psub area=42 pj=48
xr16a r15 r_mid16 r_mid16 r_mid16 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr16b m r_mid16 r_mid16 r_mid16 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr16w vss r_mid16 nwell_psub area=42 pj=48

* lead across each stack
xleads p tap sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7  $ cancels half the wells' delay, splitting the 10 Hz error between ff_hot and tt
xleadr m vref sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7

* fast-settle switches
* While fsi is high, ina_out drives m and p is tied to vref, so the integrator inverts and holds
* ina_out at vref through A3's reference. Each side is a T: an outer transmission gate, an inner
* lvt PMOS on p or m in its own well at vref, and a hold device that keeps the middle at vref
* while the T is open, so the inner device sees only the working drop of p or m. A side measures
* 0.79 Mohm at tt, 1.5 at ss_cold and 0.56 at ff_hot.

* m side
xfmop ina_out fsi_b t_m vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ well at vdd, so no ina_out level forward-biases it
xfmon ina_out fsi t_m vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ without it the body-biased pmos gives 15 Mohm at ss_cold
xfmin t_m gate_in m vref sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ smallest channel charge that keeps the side under 2 Mohm
xfmhold t_m fsi vref vref sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds t_m within 0.3 uV of vref against the outer gate's leakage

* p side, a copy of the m side for equal charge at release
xfpop vref fsi_b t_p vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfpon vref fsi t_p vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfpin t_p gate_in p vref sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfphold t_p fsi vref vref sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inner gates
* The open level of gate_in is a follower's output clamped near vref + 0.37 V, not vdd, so the
* inner devices never see a gate-drain field near 1 V. The kit's lvt card carries no gate-induced
* drain leakage, and the regular card's formula allows up to 0.5 pA at 1.05 V at the ss corner,
* against 17 aA in a stack at ss_cold; at 0.4 V it allows under 1e-23 A.
xgup vdd fsi_b gate_in vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak follower, 53 nA at most (ff_hot) through the clamp
xgdown gate_in fsi vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgclamp vss vref gate_in gate_in sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sinks the follower's current to vss, so vref carries none

* switch wells
dfmin vss vref nwell_psub area=20 pj=18  $ 4.4 x 4.5 um each
dfmhold vss vref nwell_psub area=20 pj=18
dfpin vss vref nwell_psub area=20 pj=18
dfphold vss vref nwell_psub area=20 pj=18
dgclamp vss gate_in nwell_psub area=20 pj=18
doutw vss vdd nwell_psub area=30 pj=22  $ both outer pmos

* integrating capacitors
xcp1 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29  $ 24 units of 1.7 pF set the corner with the attenuator
xcp2 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp3 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp4 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp5 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp6 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp7 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp8 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp9 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp10 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp11 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp12 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp13 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp14 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp15 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp16 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp17 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp18 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp19 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp20 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp21 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp22 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp23 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcp24 p vref sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm1 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm2 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm3 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm4 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm5 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm6 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm7 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm8 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm9 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm10 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm11 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm12 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm13 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm14 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm15 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm16 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm17 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm18 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm19 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm20 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm21 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm22 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm23 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
xcm24 m out sky130_fd_pr__cap_mim_m3_1 W=29 L=29

.ends servo_net

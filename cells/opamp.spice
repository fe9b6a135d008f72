.subckt opamp vdd vss inp inn out pbias nbias pcas ncas

* input pair
XMtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 ua, weak inversion for headroom at 0.85 v in
XMinn fold1 inn tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=500 nf=20 ad=72.5 as=79.75 pd=505.8 ps=556.4 $ 2000 um2 for flicker
XMinp fold2 inp tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=500 nf=20 ad=72.5 as=79.75 pd=505.8 ps=556.4 $ 2000 um2 for flicker

* fold sinks, degenerated for flicker
XMsink1 fold1 nbias deg1 vss sky130_fd_pr__nfet_01v8 L=20 W=60 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 2.5 ua, long and wide for flicker
XMsink2 fold2 nbias deg2 vss sky130_fd_pr__nfet_01v8 L=20 W=60 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 2.5 ua, long and wide for flicker
XRsink1 deg1 vss vss sky130_fd_pr__res_high_po W=0.69 L=126.8 $ 60k, 0.15 v drop keeps the sink saturated at ss_cold
XRsink2 deg2 vss vss sky130_fd_pr__res_high_po W=0.69 L=126.8 $ 60k, 0.15 v drop keeps the sink saturated at ss_cold

* cascodes
XMncas1 mirror ncas fold1 vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 ua branch
XMncas2 gaten ncas fold2 vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 ua branch
XMpcas1 mirror pcas top1 vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 ua branch
XMpcas2 gatep pcas top2 vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 ua branch

* top mirror, degenerated for flicker
XMload1 top1 mirror src1 vdd sky130_fd_pr__pfet_01v8 L=10 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ big area puts the mirror pole far below unity gain
XMload2 top2 mirror src2 vdd sky130_fd_pr__pfet_01v8 L=10 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ big area puts the mirror pole far below unity gain
XRload1 vdd src1 vss sky130_fd_pr__res_high_po W=0.69 L=275.3 $ 130k, its 65 mv drop keeps the mirror saturated at ss_cold
XRload2 vdd src2 vss sky130_fd_pr__res_high_po W=0.69 L=275.3 $ 130k, its 65 mv drop keeps the mirror saturated at ss_cold

* class-ab control
XMabp gaten abp gatep gatep sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of 0.5 ua
XMabn gatep abn gaten vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of 0.5 ua

* class-ab bias, pmos side
* two lvt diodes are stacked here, which leaves about 0.4 v for the sink at ss_cold
XMrepp outrep outrep vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/8 of output pmos
XMrepabp abp abp outrep outrep sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the floating pmos at 2x current
XMsinkabp abp repn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ copies repn

* class-ab bias, nmos side
XMsrcabn abn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 ua
XMrepabn abn abn repn vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the floating nmos at 2x current
XMrepn repn repn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 1/8 of output nmos

* output stage
XMoutp out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4 ua quiescent, lvt with l=2 keeps vsg near 0.6 to 0.8 v
XMoutn out gaten vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 4 ua quiescent

* miller compensation, 3.3 pf each side
XCcp1 zp gatep sky130_fd_pr__cap_mim_m3_1 W=30 L=27.5
XCcp2 zp gatep sky130_fd_pr__cap_mim_m3_1 W=30 L=27.5
XRzp out zp vss sky130_fd_pr__res_high_po W=1 L=120 $ 40k zero resistor
XCcn1 zn gaten sky130_fd_pr__cap_mim_m3_1 W=30 L=27.5
XCcn2 zn gaten sky130_fd_pr__cap_mim_m3_1 W=30 L=27.5
XRzn out zn vss sky130_fd_pr__res_high_po W=1 L=120 $ 40k zero resistor

.ends opamp

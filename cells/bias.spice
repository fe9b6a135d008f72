.subckt bias vdd vss ibias pbias nbias pcas ncas

* ibias input, degenerated like the fold sinks
XMref ibias ibias refdeg vss sky130_fd_pr__nfet_01v8 L=20 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1 ua, 1/2.5 of a fold sink
XRref refdeg vss vss sky130_fd_pr__res_high_po W=0.69 L=317.8 $ 150k, 0.15 v drop like the sinks

* nbias filter
XRnfilt ibias nbias vss sky130_fd_pr__res_high_po W=0.69 L=100 $ about 48k
XCnfilt nbias vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* pbias
XMpsink pbias nbias pdeg vss sky130_fd_pr__nfet_01v8 L=20 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1 ua
XRpsink pdeg vss vss sky130_fd_pr__res_high_po W=0.69 L=317.8 $ 150k
XMpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 ua unit for every pmos source
XCpfilt vdd pbias sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* beta multiplier, weak inversion
XMbeta1 core core vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion
XMbeta2 ptop core rbeta vss sky130_fd_pr__nfet_01v8 L=2 W=64 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ ratio 8
XRbeta rbeta vss vss sky130_fd_pr__res_high_po W=0.35 L=301 $ 300k for about 0.23 ua
XMbetap1 core ptop vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbetap2 ptop ptop vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
XMkick ptop kick core vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once core is up
XMsense kick core vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks 0.23 ua against the pull-up
XMpull kick pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 30 na

* ncas, ptat above a cascode replica
XMnsrc ncas ptop vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x the core current
XMnrep ncas ncas nptat vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the fold cascodes
XRnptat nptat vss vss sky130_fd_pr__res_high_po W=0.35 L=904.5 $ 900k puts the fold nodes near 0.4 v

* pcas, ptat below a cascode replica
XRpptat vdd pptat vss sky130_fd_pr__res_high_po W=0.35 L=502.3 $ 500k gives 0.23 v across the top mirror
XMprep pcas pcas pptat vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the top cascodes
XMpsnk pcas core vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x the core current

.ends bias

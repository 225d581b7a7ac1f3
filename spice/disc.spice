.subckt disc in hit peak vth ib vdd vss

* BIAS
Xnb ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; 10 uA from a bias tap
Xnp pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2.5 uA into the PMOS reference
Xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; PMOS reference, 2.5 uA
Xns ps ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; slew reference, narrow, so above its W/L share
Xps ps ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; wide, weak inversion

* BASELINE FOLLOWER
* A preamplifier ahead of a transconductor whose nA tail is the whole current into the hold
* capacitor, so the hold node slews at the same rate up and down. A 60 fC pulse pulls it about
* 25 mV down, and between pulses it settles on the resting level and not on the average.
Xfa1 fa1 in fs vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2  ; weak inversion at 1 uA, gm about 30 uS
Xfa2 fa2 base fs vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2  ; matches Xfa1
Xfat fs ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.8 ps=3.8  ; 2 uA
Xfl1 fd1 fd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; low Vsg, so the pair stays saturated at fast
Xfr1 fd1 fa1 vss sky130_fd_pr__res_xhigh_po_0p69 l=63.5  ; 200 kohm on the diode, gain about 6
Xfl2 fd2 fd2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; matches Xfl1
Xfr2 fd2 fa2 vss sky130_fd_pr__res_xhigh_po_0p69 l=63.5  ; matches Xfr1
Xft ft ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; 9 nA at tt, the slew current
Xfb1 base fa1 ft ft sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long against the drain mismatch with Xfb2, small junction on the hold node
Xfb2 fm fa2 ft ft sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matches Xfb1
Xfm1 base fm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; nA mirror, long against DIBL at fast
Xfm2 fm fm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; matches Xfm1
Xch base vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF hold, slews about 8 mV/us

* THRESHOLD STEP
* The two sides have their own sinks and a resistor between the sources. The vth current
* sinks from the signal side only, so the pair balances when in is R I/2 below base.
Xrv vth nv vss sky130_fd_pr__res_xhigh_po_0p69 l=111  ; 350 kohm, 1.7 uA at 1.2 V
Xnv nv nv vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; Vgs about 0.6 V
Xhv hs1 nv vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; copies the vth current
Xrh hs1 hs2 vss sky130_fd_pr__res_xhigh_po_0p69 l=3  ; 9.5 kohm, low, since it divides the pair gm that the load mismatch sees

* HIT COMPARATOR
Xh1 he1 in hs1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  ; as the opamp pair, fits the resting level at slow
Xh2 he2 base hs2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  ; matches Xh1
Xht1 hs1 ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6  ; 5 uA, large, since a tail imbalance flows through Xrh and moves the threshold
Xht2 hs2 ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6  ; matches Xht1
Xhl1 he1 he1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  ; 6 uA at the trip point, wide for a low Vsg at fast, large against offset
Xhl2 he2 he1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  ; matches Xhl1
Xhc hf he2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7  ; twice the load density against a 5 uA sink
Xhk hf ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 5 uA
Xhi1 hb hf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi2 hb hf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhi3 hit hb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi4 hit hb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PEAK COMPARATOR
* The output is differentiated onto x around a fixed level v0, so the comparator sees the
* slope at a constant common mode and changes state where the pulse turns.
Xcd in x sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  ; 1 pF
Xrd x v0 vss sky130_fd_pr__res_xhigh_po_0p69 l=63.5  ; 200 kohm, 0.2 us with Xcd
Xv0s v0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2.5 uA
Xv0d v0 v0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; strong inversion, v0 near 0.9 V
Xcv0 v0 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  ; 1 pF, holds v0 against the current through Xrd
* Xp1 is 10 % wider, so the idle state is high and a turn must bring x back within about
* 3 mV of v0 after the slope has pulled it lower.
Xp1 pg1 x ps0 vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=4 ad=3.19 as=4.79 pd=23.2 ps=34.8  ; 10 % wider than Xp2
Xp2 pg2 v0 ps0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
Xpt ps0 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 5 uA
Xpl2 pg2 pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; 2.5 uA
Xpl1 pg1 pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; matches Xpl2
Xpc pf pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5  ; twice the load density against a 5 uA sink
Xpk pf ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 5 uA
Xpi1 pb2 pf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpi2 pb2 pf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpi3 peak pb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpi4 peak pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends disc

.subckt disc in hit peak vth trim4 trim3 trim2 trim1 trim0 ib vdd vss

* Every resistor is res_high_po, whose kit model is linear. The body of res_xhigh_po is an
* expression of its own voltage that fails outside its range, and a far Newton iterate at a
* comparator edge then stopped the array transient on a time step too small (design notes).

* BIAS
Xnb ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; 10 uA from a bias tap
Xnp pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2.5 uA into the PMOS reference
Xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; PMOS reference, 2.5 uA
Xns ps ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; slew reference, narrow, so above its W/L share
Xps ps ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; wide, weak inversion

* BASELINE FOLLOWER
* A preamplifier ahead of a transconductor whose nA tail is the whole current into the hold
* capacitor, so the hold node slews at the same rate up and down and settles on the resting
* level between pulses, not on the average. The loop closes through fo, and the hold opens
* Xsn and Xsp, so the follower keeps following the input on fo alone and is back at the
* resting level when the switch closes again. Stopping the tail instead would leave the nA
* mirror's gate charge to drain into the hold node.
Xfa1 fa1 in fs vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2  ; weak inversion at 1 uA, gm about 30 uS
Xfa2 fa2 fo fs vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2  ; matches Xfa1
Xfat fs ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.8 ps=3.8  ; 2 uA
Xfl1 fd1 fd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; low Vsg, so the pair stays saturated at fast
Xfr1 fd1 fa1 vss sky130_fd_pr__res_high_po_0p35 l=200.35  ; 200 kohm on the diode, gain about 6
Xfl2 fd2 fd2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; matches Xfl1
Xfr2 fd2 fa2 vss sky130_fd_pr__res_high_po_0p35 l=200.35  ; matches Xfr1
Xft ft ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; 9 nA at tt, the slew current
Xfb1 fo fa1 ft ft sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long against the drain mismatch with Xfb2, small junction on the follower output
Xfb2 fm fa2 ft ft sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matches Xfb1
Xfm1 fo fm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; nA mirror, long against DIBL at fast
Xfm2 fm fm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; matches Xfm1
Xch base vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF hold, slews about 8 mV/us
Xsn fo holdb base vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; hold switch, small against injection
Xsp fo hold base vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* THRESHOLD STEP
* The two sides have their own sinks and a resistor between the sources. The vth current
* sinks from the signal side only, so the pair balances when in is R I/2 below base.
Xrv vth nv vss sky130_fd_pr__res_high_po_0p69 l=514.7  ; 243 kohm, 2.5 uA at 1.2 V; the width of Xrh, so the step's ratio holds at the corners
Xnv nv nv vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; Vgs about 0.6 V
Xhv hs1 nv vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; copies the vth current
Xrh hs1 hs2 vss sky130_fd_pr__res_high_po_0p69 l=19.05  ; 9.5 kohm, low, since it divides the pair gm that the load mismatch sees

* HIT COMPARATOR
Xh1 he1 in hs1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  ; as the opamp pair, fits the resting level at slow
Xh2 he2 base hs2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  ; matches Xh1
Xht1 hs1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6  ; 6.25 uA, of which about 1.3 uA returns the trim and hysteresis currents
Xht2 hs2 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6  ; matches Xht1
Xhl1 he1 he1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  ; 6 uA at the trip point, wide for a low Vsg at fast, large against offset
Xhl2 he2 he1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  ; matches Xhl1
Xhc hf he2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7  ; twice the load density against a 5 uA sink
Xhk hf ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 5 uA
Xhi1 hb hf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi2 hb hf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhi3 hit hb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhi4 hit hb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD TIMER
* A rising hit sets the hold latch, which opens the hold switch and charges Xct from Xtc. At the trip of
* Xti the latch resets, and Xtk pulls the timer to vdd, so it stays done until hit has fallen.
* A hold therefore lasts one timer period and never restarts while hit stays high.
Xtc tsrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; about 65 nA, the longest that the bins hold at ss
Xtw tcap holdb tsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtr tcap clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; empties the timer once hit and hold are low
Xtk tcap doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; weak, so Xtr wins
Xct tcap vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18  ; 0.65 pF, about 7 us with Xtc
Xtin doneb tcap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long, against the crowbar current on a slow ramp
Xtip doneb tcap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtdn done doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdp done doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtsn1 set hb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; set while hit is high and the timer is empty
Xtsn2 set done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsp1 set_p hb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtsp2 set done set_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtln1 hold done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; hold latch
Xtln2 hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtlp1 hold_p done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtlp2 hold holdb hold_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtmn1 holdb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtmn2 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtmp1 holdb_p set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtmp2 holdb hold holdb_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* The timer is cleared from the latch's far side, so a reset has flipped the latch before
* done falls again.
Xtxn holdx holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtxp holdx holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtzn1 clear hit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtzn2 clear holdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtzp1 clear_p hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtzp2 clear holdx clear_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* TRIM CODE
Xb0n tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xb0p tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xa0n ta0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa0p ta0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xb1n tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xb1p tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xa1n ta1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa1p ta1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xb2n tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xb2p tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xa2n ta2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa2p ta2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xb3n tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xb3p tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xa3n ta3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa3p ta3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xb4n tb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xb4p tb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xa4n ta4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xa4p ta4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* TRIM DAC
* Binary-weighted sources from the PMOS reference, each steered into one side of the
* threshold resistor, so the code moves the threshold and never the pair's common current.
* The trim word is two's complement, -16 to +15, so all pins low is the middle code and
* the MSB's sources feed hs2 while trim4 is low. Otherwise a set bit feeds hs2 and raises
* the threshold. Every weight is made of 0.42/16 um fingers, because at this length the
* kit's bins do not scale a wider finger by its width, and fingers near 1 um wide fail the
* model check at ss.
Xd0 dk0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; 75 nA at tt
Xu0 dk0 ta0 hs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl0 dk0 tb0 hs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd1 dk1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=16 nf=2 ad=0.24 as=0.24 pd=2.84 ps=2.84
Xu1 dk1 ta1 hs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl1 dk1 tb1 hs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd2 dk2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=16 nf=4 ad=0.48 as=0.48 pd=5.68 ps=5.68
Xu2 dk2 ta2 hs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl2 dk2 tb2 hs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd3 dk3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=16 nf=8 ad=0.96 as=0.96 pd=11.36 ps=11.36
Xu3 dk3 ta3 hs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl3 dk3 tb3 hs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd4 dk4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=16 nf=16 ad=1.92 as=1.92 pd=22.72 ps=22.72
Xu4 dk4 tb4 hs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl4 dk4 ta4 hs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HYSTERESIS
* Six fingers leave hs2 for hs1 while hit is high, which lowers the trip by six code steps.
Xy dy pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=16 nf=6 ad=0.72 as=0.72 pd=8.52 ps=8.52
Xyh dy hit hs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; lowers the threshold while hit is high
Xyl dy hb hs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PEAK COMPARATOR
* The output is differentiated onto x around a fixed level v0, so the comparator sees the
* slope at a constant common mode and changes state where the pulse turns.
Xcd in x sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  ; 1 pF
Xrd x v0 vss sky130_fd_pr__res_high_po_0p35 l=200.35  ; 200 kohm, 0.2 us with Xcd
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

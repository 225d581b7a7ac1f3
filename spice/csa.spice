.subckt csa in out pz vref ib vdd vddp vss

Xcore in out vref vbn vbcf vddp vss csa_core

* BIAS FILTERS
* The folding source mirrors the 10 uA reference up 32 times, and the load source eight times,
* so the reference's own noise would dominate the ENC. All four gates are fed through
* low-passes (250 Hz on vbn, 1 kHz on the others), which the power-on bypass shorts
* while the supply comes up.
Xrfn vbnd vbn vss sky130_fd_pr__res_xhigh_po_0p35 l=2712  ; 20 Mohm, since the folding source carries 32 times its reference's noise
Xcfn vbn vss sky130_fd_pr__cap_mim_m3_1 w=126 l=126  ; 32 pF, corner 250 Hz
Xrfp vbp vbpf vss sky130_fd_pr__res_xhigh_po_0p35 l=1356  ; 10 Mohm
Xcfp vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=89 l=89  ; 16 pF to the load source
Xrfq vbpc vbpcf vss sky130_fd_pr__res_xhigh_po_0p35 l=1356  ; 10 Mohm
Xcfq vbpcf vdd sky130_fd_pr__cap_mim_m3_1 w=89 l=89  ; 16 pF to the load cascode
* The cascode gate sets the replica's drain, and DIBL turns its noise into vref noise.
Xrfc vbc vbcf vss sky130_fd_pr__res_xhigh_po_0p35 l=1356  ; 10 Mohm
Xcfc vbcf vss sky130_fd_pr__cap_mim_m3_1 w=89 l=89  ; 16 pF

* POWER-ON BYPASS
* por is high while the supply rises and for about 60 us after a 10 us ramp stops (35 us after a
* 1 ms ramp). It shorts the filter resistors and Cf1. After the ramp the sense diode discharges Cs
* with a current that falls as n UT Cs / t, so the delay does not depend on the ramp speed. The
* thresholds come from the Mf scale chain and are zero until the bias cell has started.
* vgf is held low by a second comparator at twice the threshold, which lets go earlier, so that the
* replica has charged vgf up from below before Cf1 is released. It must hold through the bias
* start on a 1 ms ramp at slow, where vref overshoots and would charge vgf high.

* SLOPE SENSE
* Cs is a PMOS in accumulation, which stays within 1 % of 10 pF over the corners where a MIM
* moves 12 %. Its well sits on sense, and the well junction is not in the model.
Xcs sense vdd sense sense sky130_fd_pr__pfet_01v8 w=120 l=10 nf=12  ; 10 pF, carries Cs dVdd/dt
Xsd sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; diode, weak inversion at the threshold
Xsm trip sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; mirrors Xsd, large for matching
Xsg tripg sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as Xsm

* THRESHOLDS
* Four copies of Xmf2 in series give about a quarter of its current, two about half.
Xth1 nth1 nm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20  ; as Xmf2
Xth2 nth2 nm1 nth1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
Xth3 nth3 nm1 nth2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
Xth4 trip nm1 nth3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20
Xtg1 ntg1 nm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20  ; as Xmf2
Xtg2 tripg nm1 ntg1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20

* INVERTERS
Xpi1 por trip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long, to limit the crossing current
Xni1 por trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matches Xpi1
Xpi2 porb por vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; gates only
Xni2 porb por vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6  ; gates only
Xpi3 holdg tripg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as Xpi1
Xni3 holdg tripg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as Xni1

* SWITCHES
* Transmission gates, as the filtered gates sit between 0.6 V and 1.2 V over the corners.
Xswn vbnd porb vbn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; gates only, minimum length
Xswnn vbnd por vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NMOS half, for the gates near 0.6 V
Xswp vbp porb vbpf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as Xswn
Xswpn vbp por vbpf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as Xswnn
Xswc vbc porb vbcf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as Xswn
Xswcn vbc por vbcf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as Xswnn
Xswq vbpc porb vbpcf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as Xswn
Xswqn vbpc por vbpcf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as Xswnn
Xswg vgf holdg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4  ; long, its leakage stays far below the scale current at 70 C
* Cf1 reset, since Mf1 alone charges 50 pF too slowly at slow. The NMOS half carries it
* at slow, where the input sits too close to VDD for the PMOS half.
Xswf out porb in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; gates only
Xswfn out por in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; minimum length, Cf1 is 1 pF

* REFERENCE MIRRORS
Xnref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6  ; 10 uA diode, unit of the folding source
Xnp0 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6  ; 10 uA for vbp
Xnp1 vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6  ; 10 uA for vbpc
Xnp2 nfd ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6  ; 10 uA for the folding-source diode
Xpfd nfd nfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  ; turns it round
Xpfm vbnd nfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  ; mirrors Xpfd, 10 uA into Xnfd
Xnfd vbnd vbnd snfd vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6  ; degenerated like one finger of the folding source
Xrnfd snfd vss vss sky130_fd_pr__res_xhigh_po_0p69 l=12.12  ; 38.2 kohm, 4 % above 32 times Xrsf, which sets the input branch at 257 uA

* PMOS LOAD BIAS
Xpb0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  ; unit of the load source
Xpb1 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6  ; quarter width sets the source's Vsd

* CASCODE BIAS
Xpc0 vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  ; 10 uA into the stack
Xcb1 vbc vbc ncs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6  ; cascode density, body effect included
Xcb2 ncs vbc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.6 ad=0.15 as=0.15 pd=1.6 ps=1.6  ; triode, sets x near 0.68 V for the folding source's drop

* CASCODE LOAD
Xload n5 vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=43  ; 74 uA, eight units, so the cascode branch keeps 50 uA at slow
Xlcas out vbpcf n5 vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=9.86 pd=68.6 ps=73  ; cascode, long for output resistance
Xloadr n5r vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=1.42 l=1 ad=0.5 as=0.5 pd=4.3 ps=4.3  ; replica branch share, tuned for vref at the input level of the drawn core
Xlcasr vref vbpcf n5r vdd sky130_fd_pr__pfet_01v8 w=2.84 l=1 ad=0.55 as=0.55 pd=4.5 ps=4.5  ; replica of the load cascode

* LOADS
Xcl out vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28  ; 1.6 pF, CSA loop compensation, 79 deg on a bare input
Xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  ; 5 pF, replica loop and noise

* FEEDBACK SCALE CURRENT
Xmf0 nm1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.9  ; about 0.5 uA
Xmf1 nm1 nm1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4  ; PMOS diode of the first step down
Xmf2 nm2 nm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20  ; about 40 nA
Xmf3 nm2 nm2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2  ; wide diode, so Xmf4 copies a small share
Xmf4 vgf nm2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20  ; scale current, 0.46 to 0.67 nA; narrower long devices fall in a bin whose ss pclm is negative
Xmfr vgf vgf vref vref sky130_fd_pr__pfet_01v8 w=4 l=1  ; Mf replica, source and well on vref
* The Mf gates couple vgf up with v1 at power-up, and 0.5 nA takes tens of us to pull it back,
* so the CSA stays unlocked. 2 pF to vss holds vgf low while the replica charges it up quickly.
Xcgf vgf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  ; 2 pF

* FEEDBACK
Xcf out in sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  ; Cf1 = 1 pF
Xmf in vgf out out sky130_fd_pr__pfet_01v8 w=4 l=1  ; Mf1, well on its source so that it conducts at slow

* COPY DRIVER
* The copies take five times the feedback charge, and on the CSA output their 5 pF made the
* CSA's rise, and with it the ballistic deficit, follow the input capacitance. A follower
* drives them instead, and its own pole stands in for the delay that the slow CSA gave.
Xdrv out outc vbp vdd vss copy_driver

* N-FOLD COPIES
* Mf1's copies sit on outc with the capacitors. The follower's offset puts outc 1 mV to 3 mV
* below out, which took the rate droop at slow from 2.1 % with the copies on out to 1.1 %.
Xcn1 outc pz sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  ; copy of Cf1
Xcn2 outc pz sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcn3 outc pz sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcn4 outc pz sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcn5 outc pz sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xmn1 pz vgf outc outc sky130_fd_pr__pfet_01v8 w=4 l=1  ; copy of Mf1
Xmn2 pz vgf outc outc sky130_fd_pr__pfet_01v8 w=4 l=1
Xmn3 pz vgf outc outc sky130_fd_pr__pfet_01v8 w=4 l=1
Xmn4 pz vgf outc outc sky130_fd_pr__pfet_01v8 w=4 l=1
Xmn5 pz vgf outc outc sky130_fd_pr__pfet_01v8 w=4 l=1
.ends csa

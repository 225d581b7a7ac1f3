.subckt csa_core in outn vref vbn vbc vddp vss

* INPUT DEVICE
* 40 units of 28 fingers x 15 um x 0.35 um, 5880 um2 of gate at 6.25 uA each.
* The shaping time is fixed, so the weak-inversion optimum is the largest gate
* area that the area limit allows at the input branch's current. One unit reads
* gm/Id of 18 /V at tt and 23 /V at a tenth of its current (model bench), so it
* sits in moderate inversion (IC near 0.4), where gm/Id is still within a quarter
* of its weak-inversion limit. L = 0.35 um keeps vin low enough for the cascode
* load at fast and high enough for the opamp pairs at slow.
Xin00 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin01 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin02 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin03 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin04 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin05 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin06 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin07 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin08 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin09 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin10 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin11 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin12 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin13 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin14 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin15 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin16 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin17 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin18 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin19 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin20 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin21 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin22 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin23 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin24 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin25 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin26 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin27 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin28 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin29 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin30 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin31 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin32 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin33 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin34 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin35 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin36 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin37 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin38 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856
Xin39 x in vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856

* VREF REPLICA
* One more unit at the same density, its drain held at the folding-node level by
* a scaled folding source and cascode, and its gate tied to its own cascode output,
* as the main amplifier sits at DC through Mf1.
Xrep xr vref vddp vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856

* DUMMIES
* The corner slots of the grid and the ring around it hold single fingers with every
* terminal on vddp. The ten beside the rows have the unit's finger width, and the 22
* above and below the grid are short, so that the ring adds few extracted devices.
Xdum00 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum01 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum02 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum03 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum04 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum05 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum06 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum07 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum08 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum09 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum10 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum11 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum12 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum13 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=15 l=0.35
Xdum14 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum15 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum16 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum17 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum18 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum19 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum20 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum21 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum22 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum23 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum24 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum25 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum26 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum27 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum28 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum29 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum30 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum31 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum32 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum33 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum34 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xdum35 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.35

* FOLDING SOURCE
* A low Vdsat lets the degeneration take 0.37 V, so the source's noise current falls
* toward 4kT/R and its flicker is cut by (1 + gm R)^2.
Xfold x vbn sf vss sky130_fd_pr__nfet_01v8 w=512 l=4 nf=32 ad=148.5 as=153.6 pd=1028 ps=1060  ; 320 uA, 32 fingers of 10 uA, Vdsat 0.14 V, 2048 um2 against flicker
Xrsf sf vss vss sky130_fd_pr__res_xhigh_po_5p73 l=3.171  ; 1.15 kohm
Xfoldr xr vbn sfr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6  ; one finger of the folding source
Xrsfr sfr vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.666  ; 36.8 kohm, 32 times Xrsf

* CASCODE
Xcas outn vbc x vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=248 ps=248  ; 75 uA, gate area against its flicker at x
Xcasr vref vbc xr vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  ; cascode density
.ends csa_core

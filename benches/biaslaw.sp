bias law bench: reference current and the gm of a CSA input unit and an opamp pair device

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

Xbias vbp vdd vss bias
Xtap ib_csa ib_pz ib_int1 ib_int2 ib_buf vbp vdd bias_tap

* CSA INPUT UNIT
* The input carries 25 of the folding source's 33 reference units over 40 units,
* so one unit takes 5/8 of the 10 uA reference.
Vsense ib_csa nref 0
Xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=9.28 as=9.28 pd=66.3 ps=66.3
Xnunit unit nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=5.8 as=5.8 pd=41.5 ps=41.5
Xunit unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28 ad=121.8 as=121.8 pd=856 ps=856

* OPAMP PAIR
* Tail and pair as in the opamp, both gates at mid-supply.
Xnb ib_pz ib_pz vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2
Xtail tail ib_pz vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2
Xin1 vdd mid tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
Xin2 vdd mid tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
Vmid mid 0 {vdd/2}

* OTHER OUTPUTS
Xl1 ib_int1 ib_int1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2
Xl2 ib_int2 ib_int2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2
Xl3 ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2

.control
op
let ib_ua = 1e6*i(vsense)
let gm_unit_us = 1e6*@m.xunit.msky130_fd_pr__pfet_01v8[gm]
let unit_ua = 1e6*abs(@m.xunit.msky130_fd_pr__pfet_01v8[id])
let gm_pair_us = 1e6*@m.xin1.msky130_fd_pr__nfet_01v8[gm]
print ib_ua unit_ua gm_unit_us gm_pair_us
.endc
.end

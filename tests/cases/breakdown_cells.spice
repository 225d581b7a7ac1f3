.subckt csa_core in outn vref vbn vbc vddp vss
X0 x in vddp vddp sky130_fd_pr__pfet_01v8 w=16800 l=0.35 nf=1120
X2 vddp vddp vddp vddp sky130_fd_pr__pfet_01v8 w=44 l=0.35 nf=22
X17 x vbn sf vss sky130_fd_pr__nfet_01v8 w=256 l=2 nf=32
X33 sfr vbn xr vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
X38 vddp vref xr vddp sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=28
X136 x vbc outn vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12
X159 sf vss vss sky130_fd_pr__res_xhigh_po_5p73 l=3.171
X174 sfr vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.666
X831 vref vbc xr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
Cw0 in vddp 6.7e-13
.ends csa_core

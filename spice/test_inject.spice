.subckt test_inject cal test inj vdd vss

* INJECTION CAPACITOR
* The model gives 2 fF/um2 times (w+0.15)(l+0.15). This size measured 0.5000 pF at tt in an AC run.
xcinj inj outer sky130_fd_pr__cap_mim_m3_1 w=12.35 l=19.85 $ top plate c0 on inj, bottom plate sees the substrate

* TEST COMPLEMENT
xinvn test_b test vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length, loads are gates only
xinvp test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS width for a balanced edge

* TRANSMISSION GATE
* Both halves are weak with cal near 0.94 V at slow, where the pair peaks at 1.8 kohm.
xtgn outer test cal vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ pair is 20 ohm at cal = 0 V, slow
xtgp outer test_b cal vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ twice xtgn for the high-Vt pfet

* PULL-DOWN
xpull outer test_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds outer at vss while test is low

.ends test_inject

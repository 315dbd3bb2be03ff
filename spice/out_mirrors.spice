* OUTPUT MIRRORS

.subckt out_mirrors vss imaster iout1 iout2 iout3 iout4 pd
xmaster vss imaster imaster out_mirrors_branch
xout1 vss imaster iout1 out_mirrors_branch
xout2 vss imaster iout2 out_mirrors_branch
xout3 vss imaster iout3 out_mirrors_branch
xout4 vss imaster iout4 out_mirrors_branch

* POWER-DOWN CLAMP
* l = 0.5 keeps its leakage out of the master's 100 nA in the picoamps
xmpd imaster pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends out_mirrors

* SELF-CASCODE BRANCH
* The bottom is 3/48 (IC near 3, WL 144 for 0.3 % sigma per output). The top
* stack is 8/16, eight times the bottom W/L. Splitting the top into four short
* devices lifts the output resistance above a single 8/16 device in these
* models, and keeps the change from 0.4 to 1.5 V near 0.4 %.
.subckt out_mirrors_branch vss g d
xmb1 b1 g vss vss sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb2 b2 g b1 vss sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb3 m g b2 vss sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmt1 t1 g m vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 t2 g t1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 t3 g t2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4 d g t3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends out_mirrors_branch

* LEAKER BOUND
* Eight l = 20 devices with the gate on vss. This gives 90 to 170 nA over the
* corners and 1.6 to 2.0 V, enough to have the loop running about 30 us after
* a 10 us ramp at ss_cold.
.subckt startup_pstack8 d g s b
xm1 n1 g s b sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm2 n2 g n1 b sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm3 n3 g n2 b sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm4 n4 g n3 b sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm5 n5 g n4 b sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm6 n6 g n5 b sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm7 n7 g n6 b sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm8 d g n7 b sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends startup_pstack8

.subckt startup vdd vss vbp vbn pd

* LEAKER
* It sources into vbn and never draws from vbp, so the core's PMOS diode, and
* the copy of it below, carry only MN2's current while the leaker is engaged.
* l = 2 on the switch keeps the released leak in the femtoamps at 70 C.
xml ls rel vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmlb vbn vss ls vdd startup_pstack8

* RELEASE AND RE-ARM
* The copy is half of MP2 (same length, half the width) and pulls k up. While
* the latch is armed, k is pulled down by the threshold, a copy of MN1 at
* about 1/32 of its current. MN1 carries the leaker's current too, so the
* engaged leaker raises the threshold and k trips once MN2 carries about 1/16
* of the leaker's current. Released, the threshold is steered to vdd, where it
* draws 2 to 4 nA, so its margin against the copy can still be measured.
xmca c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb k vbp c1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnt kt vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmnts k eng kt vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmntd vdd eng_b kt vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* RE-ARM SINK
* Released, the latch swaps the threshold for the sink, 1/160 of MN1, so it
* re-arms once the core falls to about 2 % of its final current. The sink's
* gate follows vbn through xmsh while k is high and is held on the sink's own
* 170 fF of gate once k falls, so a core that dies in a supply dip does not
* take the sink with it.
xmsa ks h ks2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsb ks2 h vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* w = 2 so that the switch still conducts with its gate at a dipped supply
xmss k rel ks vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* l = 8 slows the hold's leak into a collapsing vbn
xmsh h k vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* 50 fF holds k low against coupling from vdd during a 1 us ramp
xck k vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* LATCH
* No keeper holds k. The state lives in the comparison, so a core that dies
* while the supply stays up re-arms the latch.
xmia eng k vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmib eng k vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmic eng_b eng vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmid eng_b eng vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* POWER-DOWN
* pd arms the latch, and the leaker's gate is the NAND of eng and pd's
* complement, so the armed latch holds the leaker off without a fight.
xmpda pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpdb pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpdk k pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmra rel eng vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmrc rel pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmrb rel eng rel_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmrd rel_n pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends startup

.subckt startup vdd vss vbp vbn

* LEAKER
* Source on vbn, so the running reference holds it at V_GS = st - vbn,
* near -0.4 V, and its leak stays far below a picoamp at 70 C.
xms vbp st vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE
* The pull-up runs from vbp, not vdd. In the dead state vbp floats near
* vdd - 0.6 V with vbn at ground, so it turns the leaker on. Running, its
* V_SG is vbp - vbn, below 0.6 V at every corner, and the pull-down wins.
xmpu st vbn vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpd st vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends startup

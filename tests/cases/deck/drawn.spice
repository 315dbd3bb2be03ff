* core, as an extraction names it
.subckt core vdd vss bias
X0 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X1 bias bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=8
X2 out out vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
.ends core

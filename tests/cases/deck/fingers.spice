* core with xmp2 drawn as two fingers, the second turned round
.subckt core vdd vss bias
X0 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8
X1 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8
X2 vdd bias out vdd sky130_fd_pr__pfet_01v8 w=1 l=8
X3 out out vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
.ends core

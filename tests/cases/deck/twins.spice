* core with two devices that the probe cannot tell apart
.subckt core vdd vss bias
X0 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8
X1 vdd bias bias vdd sky130_fd_pr__pfet_01v8 w=2 l=8
X2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8
X3 out out vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
.ends core

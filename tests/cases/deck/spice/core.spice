.subckt core vdd vss bias
xmp1 vdd bias bias vdd sky130_fd_pr__pfet_01v8 w=2 l=8
xmp2 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8
xmn1 out out vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
.ends core

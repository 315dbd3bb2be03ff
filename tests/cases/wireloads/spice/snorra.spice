.subckt snorra vdd vss iout1 pd ptat
xcore vdd vss vbp vbn vbs pd ptat bias_core
xstart vdd vss vbp vbn pd startup
xdac vdd vss vbs imaster trim_dac
xmir vss imaster iout1 pd out_mirrors
xcmp vdd vss vbp iout1 pd trim_cmp
cw_vbp vbp vss 20f
.ends snorra

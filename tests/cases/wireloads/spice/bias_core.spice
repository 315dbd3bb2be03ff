.subckt bias_core vdd vss vbp vbn vbs pd ptat
.ends bias_core

.subckt bias_core vdd vss vbp vbn vbs pd
.ends bias_core

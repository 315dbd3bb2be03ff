.subckt bias_core vdd vss vbp vbn vbs pd
C0 vbp vss 10f
C1 vbp vbn 2f
C2 vbs vss 5e-15
.ends bias_core

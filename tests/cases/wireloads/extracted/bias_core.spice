.subckt bias_core vdd vss vbp vbn vbs pd ptat
C0 vbp vss 10f
C1 vbp vbn 2f
C2 vbs vss 5e-15
C3 ptat vss 1.5f
.ends bias_core

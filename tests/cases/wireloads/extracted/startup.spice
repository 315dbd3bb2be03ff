.subckt startup vdd vss vbp vbn pd
C0 vbp vss 1.5f
.ends startup

.subckt trim_cmp vdd vss vbp in pd
C0 in vss 2.7f
C1 vbp vss 0.5f
.ends trim_cmp

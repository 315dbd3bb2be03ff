.subckt trim_cmp vdd vss vbp in pd
.ends trim_cmp

.subckt startup vdd vss vbp vbn pd
.ends startup

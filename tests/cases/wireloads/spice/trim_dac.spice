.subckt trim_dac vdd vss vbs imaster
.ends trim_dac

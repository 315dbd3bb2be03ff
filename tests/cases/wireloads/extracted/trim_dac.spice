.subckt trim_dac vdd vss vbs imaster
C0 vbs vss 100f
C1 imaster vbs 3f
.ends trim_dac

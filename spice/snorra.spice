* SNORRA TOP
.subckt snorra vdd vss iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd
xcore vdd vss vbp vbn vbs pd bias_core
xstart vdd vss vbp vbn pd startup
xdac vdd vss vbs t0 t1 t2 t3 t4 th imaster trim_dac
xmir vss imaster iout1 iout2 iout3 iout4 pd out_mirrors
xcmp vdd vss vbp cmp_en cmp_rst iout1 cmp_out pd trim_cmp

* WIRE-LOAD ESTIMATES
* Plain capacitors for routing between blocks, each taken as 0.1 fF/um of
* metal 1 to 2 over the planned run length. They go once the macro is drawn.
cw_vbp vbp vss 20f
cw_vbn vbn vss 10f
cw_vbs vbs vss 40f
cw_imaster imaster vss 20f
.ends snorra

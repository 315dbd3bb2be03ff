* TRIM DAC

.subckt trim_dac vdd vss vbs t0 t1 t2 t3 t4 th imaster

* SUMMING DIODE MP_S (52 UNITS)
xmps1 vdd vbs vbs trim_dac_unit16
xmps2 vdd vbs vbs trim_dac_unit16
xmps3 vdd vbs vbs trim_dac_unit16
xmps4 vdd vbs vbs trim_dac_unit4

* FIXED BASE (36.5 UNITS)
xbase1 vdd vbs imaster trim_dac_unit16
xbase2 vdd vbs imaster trim_dac_unit16
xbase3 vdd vbs imaster trim_dac_unit4
xbase4 vdd vss vbs imaster trim_dac_half

* BINARY BITS
xbit0 vdd vbs d0 trim_dac_unit
xbit1a vdd vbs d1 trim_dac_unit
xbit1b vdd vbs d1 trim_dac_unit
xbit2 vdd vbs d2 trim_dac_unit4
xbit3a vdd vbs d3 trim_dac_unit4
xbit3b vdd vbs d3 trim_dac_unit4
xbit4 vdd vbs d4 trim_dac_unit16

* HALF UNIT, OFF WHILE TH IS ASSERTED
xhalf vdd vss vbs dh trim_dac_half

* STEERING SWITCHES
xsw0 vss imaster d0 on0 off0 trim_dac_steer
xsw1 vss imaster d1 on1 off1 trim_dac_steer
xsw2 vss imaster d2 on2 off2 trim_dac_steer
xsw3 vss imaster d3 on3 off3 trim_dac_steer
xsw4 vss imaster d4 on4 off4 trim_dac_steer
xswh vss imaster dh onh offh trim_dac_steer

* SWITCH DRIVERS
xdrv0 vdd vss t0 off0 on0 trim_dac_driver
xdrv1 vdd vss t1 off1 on1 trim_dac_driver
xdrv2 vdd vss t2 off2 on2 trim_dac_driver
xdrv3 vdd vss t3 off3 on3 trim_dac_driver
xdrv4 vdd vss t4 off4 on4 trim_dac_driver
xdrvh vdd vss th onh offh trim_dac_driver
.ends trim_dac

* UNIT CELL
* The top device is drawn as two fingers so that the half unit is one unit
* with a finger dumped to vss. Two units in series give 0.59 of a unit in
* these models, not 0.5.
.subckt trim_dac_unit vdd vbs d
xmb m vbs vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; WL 60 for 1.3 % sigma per unit
xmta d vbs m vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 3/2.5 in two fingers, eight times the bottom W/L
xmtb d vbs m vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends trim_dac_unit

.subckt trim_dac_half vdd vss vbs d
xmb m vbs vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmta d vbs m vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmtb vss vbs m vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends trim_dac_half

.subckt trim_dac_unit4 vdd vbs d
xu1 vdd vbs d trim_dac_unit
xu2 vdd vbs d trim_dac_unit
xu3 vdd vbs d trim_dac_unit
xu4 vdd vbs d trim_dac_unit
.ends trim_dac_unit4

.subckt trim_dac_unit16 vdd vbs d
xq1 vdd vbs d trim_dac_unit4
xq2 vdd vbs d trim_dac_unit4
xq3 vdd vbs d trim_dac_unit4
xq4 vdd vbs d trim_dac_unit4
.ends trim_dac_unit16

* STEERING PAIR
* Long switches keep the off leakage at 70 C in the picoamps.
.subckt trim_dac_steer vss imaster d on off
xmon imaster on d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff vss off d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends trim_dac_steer

* DRIVER
* Two inverters give both switch phases. L = 0.5 cuts the idle leakage.
.subckt trim_dac_driver vdd vss in inverted buffered
xmp1 inverted in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn1 inverted in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 buffered inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 buffered inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends trim_dac_driver

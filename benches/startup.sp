* snorra start-up from a dead supply at code 15
.include spice/snorra.spice

* SUPPLY RAMP AND DUT
vsupply vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out snorra
vout1 iout1 0 0.9
vout2 iout2 0 0.9
vout3 iout3 0 0.9
vout4 iout4 0 0.9
ccmp_out cmp_out 0 2f

* CODE 15 THROUGH 1 KOHM DRIVERS
* The code pins follow the supply ramp, as fuse drivers on the same rail would.
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 vdd t3 1k
rt4 t4 0 1k
rth th 0 1k
ren cmp_en 0 1k
rrst cmp_rst 0 1k

* Gear integration, because trapezoidal rule rings on the output currents
* in the settled state and puts false crossings into the 95 % search.
.option method=gear

.save all @m.xdut.xstart.xms.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xmpu.msky130_fd_pr__pfet_01v8[id]

.control
tran 0.1u 400u uic

* FINAL CURRENTS
let out1 = -i(vout1)
let out2 = -i(vout2)
let out3 = -i(vout3)
let out4 = -i(vout4)
meas tran final1 find out1 at=399u
meas tran final2 find out2 at=399u
meas tran final3 find out3 at=399u
meas tran final4 find out4 at=399u

* TIME TO 95 PERCENT
let level1 = 0.95 * final1
let level2 = 0.95 * final2
let level3 = 0.95 * final3
let level4 = 0.95 * final4
meas tran rise1 when out1 = level1 cross=last
meas tran rise2 when out2 = level2 cross=last
meas tran rise3 when out3 = level3 cross=last
meas tran rise4 when out4 = level4 cross=last
let slow12 = rise1 * (rise1 ge rise2) + rise2 * (rise2 gt rise1)
let slow34 = rise3 * (rise3 ge rise4) + rise4 * (rise4 gt rise3)
let t95_us = 1e6 * (slow12 * (slow12 ge slow34) + slow34 * (slow34 gt slow12))
let low12 = final1 * (final1 le final2) + final2 * (final2 lt final1)
let low34 = final3 * (final3 le final4) + final4 * (final4 lt final3)
let final_na = 1e9 * (low12 * (low12 le low34) + low34 * (low34 lt low12))

* LEAKER CURRENT INTO THE RUNNING REFERENCE
* Channel current of the leaker plus that of its pull-up, which also draws from vbp.
meas tran leak_switch find @m.xdut.xstart.xms.msky130_fd_pr__nfet_01v8[id] at=399u
meas tran leak_sense find @m.xdut.xstart.xmpu.msky130_fd_pr__pfet_01v8[id] at=399u
let leak_na = 1e9 * (abs(leak_switch) + abs(leak_sense))

echo "t95_us = $&t95_us"
echo "final_na = $&final_na"
echo "leak_na = $&leak_na"
.endc
.end

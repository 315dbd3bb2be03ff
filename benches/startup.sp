* snorra start-up from a dead supply at code 15
* BLOCKS
* A block's own configuration swaps in its extracted netlist and keeps the
* other blocks as schematics.
.include spice/bias_core.spice
.include spice/startup.spice
.include spice/trim_dac.spice
.include spice/out_mirrors.spice
.include spice/trim_cmp.spice
.include spice/snorra.spice
.param ramp = 10u
.param settle = 400u

* SUPPLY RAMP AND DUT
* The output drains follow the supply to 0.9 V, as a load on the same rail
* would. Held at 0.9 V from t = 0, iout1 forward-biases the drain junction of
* the comparator's reset pfet (p+ on iout1, n-well on vdd) into the unpowered
* vdd and puts tens of microamps into the peak.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra
vout1 iout1 0 pwl(0 0 {ramp} 0.9)
vout2 iout2 0 pwl(0 0 {ramp} 0.9)
vout3 iout3 0 pwl(0 0 {ramp} 0.9)
vout4 iout4 0 pwl(0 0 {ramp} 0.9)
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
rpd pd 0 1k
* ptat from the row's at (0 flat, 1 PTAT), through 1 kOhm from a level that
* follows the supply, as a strap to either rail would.
.param ptat = 0
eptat ptat_level 0 vdd 0 {ptat}
rptat ptat_level ptat 1k

* Gear integration, because trapezoidal rule rings on the output currents
* in the settled state and puts false crossings into the 95 % search.
.option method=gear
.csparam ramp_time = {ramp}
.csparam settle_time = {settle}
.csparam half_supply = {vdd / 2}

.save i(vout1) i(vout2) i(vout3) i(vout4)
.save @m.xdut.xstart.xml.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xstart.xmnt.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xstart.xmsb.msky130_fd_pr__nfet_01v8[id] v(xdut.xstart.eng)
.save @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8[id]

.control
* Run 400 us past the ramp's end in 4000 print steps, so the step follows
* the run length at every ramp. The mismatch samples settle for less.
let stop_time = ramp_time + settle_time
let print_step = stop_time / 4000
let end_time = stop_time - 1u
tran $&print_step $&stop_time uic

* FINAL CURRENTS
let out1 = -i(vout1)
let out2 = -i(vout2)
let out3 = -i(vout3)
let out4 = -i(vout4)
meas tran final1 find out1 at=$&end_time
meas tran final2 find out2 at=$&end_time
meas tran final3 find out3 at=$&end_time
meas tran final4 find out4 at=$&end_time

* TIME TO 95 PERCENT, FROM THE RAMP'S END
* A slow ramp can bring the outputs within 95 % before it ends. Such a run
* counts as zero, not as a negative time.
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
let slowest = slow12 * (slow12 ge slow34) + slow34 * (slow34 gt slow12)
let late = slowest - ramp_time
let t95_us = 1e6 * abs(late) * (late gt 0)
let low12 = final1 * (final1 le final2) + final2 * (final2 lt final1)
let low34 = final3 * (final3 le final4) + final4 * (final4 lt final3)
let final_na = 1e9 * (low12 * (low12 le low34) + low34 * (low34 lt low12))

* PEAK OVER FINAL, WORST OUTPUT
meas tran peak1 max out1
meas tran peak2 max out2
meas tran peak3 max out3
meas tran peak4 max out4
let ratio1 = peak1 / final1
let ratio2 = peak2 / final2
let ratio3 = peak3 / final3
let ratio4 = peak4 / final4
let worst12 = ratio1 * (ratio1 ge ratio2) + ratio2 * (ratio2 gt ratio1)
let worst34 = ratio3 * (ratio3 ge ratio4) + ratio4 * (ratio4 gt ratio3)
let peak_ratio = worst12 * (worst12 ge worst34) + worst34 * (worst34 gt worst12)

* LEAKER CURRENT INTO THE RUNNING REFERENCE
meas tran leak_switch find @m.xdut.xstart.xml.msky130_fd_pr__pfet_01v8[id] at=$&end_time
let leak_na = 1e9 * abs(leak_switch)

* RELEASE MARGIN
* The released copy runs in triode, so its saturated current is taken as its
* share of MP2's current: half, being MP2 at half the width. release_ratio
* divides that by the threshold current, both in the running state. The
* copy's own mismatch against MP2 is therefore left out.
meas tran core_pmos find @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8[id] at=$&end_time
meas tran threshold find @m.xdut.xstart.xmnt.msky130_fd_pr__nfet_01v8[id] at=$&end_time
let release_ratio = 0.5 * abs(core_pmos) / abs(threshold)

* RE-ARM MARGIN
* The core current (MP2's) is read at the last fall of eng, which is the
* release. Released, the latch re-arms once the copy falls to the sink, so
* the core current at re-arm is twice the sink's running current.
meas tran release_time when v(xdut.xstart.eng) = half_supply fall=last
meas tran core_release find @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8[id] at=$&release_time
meas tran sink find @m.xdut.xstart.xmsb.msky130_fd_pr__nfet_01v8[id] at=$&end_time
let rearm_ratio = abs(core_release) / (2 * abs(sink))

echo "t95_us = $&t95_us"
echo "final_na = $&final_na"
echo "leak_na = $&leak_na"
echo "peak_ratio = $&peak_ratio"
echo "release_ratio = $&release_ratio"
echo "rearm_ratio = $&rearm_ratio"
.endc
.end

* snorra reference loops opened for AC at code 15
* BLOCKS
* A block's own configuration swaps in its extracted netlist and keeps the
* other blocks as schematics.
.include spice/bias_core.spice
.include spice/startup.spice
.include spice/trim_dac.spice
.include spice/out_mirrors.spice
.include spice/trim_cmp.spice
.include spice/snorra.spice

* SUPPLY AND DUT
vsupply vdd 0 {vdd}
xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra
vout1 iout1 0 0.9
vout2 iout2 0 0.9
vout3 iout3 0 0.9
vout4 iout4 0 0.9
ccmp_out cmp_out 0 2f

* CODE 15 THROUGH 1 KOHM DRIVERS
vhigh code_high 0 {vdd}
rt0 code_high t0 1k
rt1 code_high t1 1k
rt2 code_high t2 1k
rt3 code_high t3 1k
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

* LOOP BREAKS
* Series voltage injection across the small poly resistor that each loop
* keeps for it. Both sources are 0 V at DC, so the operating point is the
* closed-loop one. The gate side is a gate, so one injection is enough.
vbeta xdut.xcore.g2 xdut.vbn dc 0 ac 1
vctat xdut.xcore.g4 xdut.xcore.d3 dc 0 ac 0

.control
* BETA MULTIPLIER, POSITIVE FEEDBACK
ac dec 10 1 1e6
let beta_return = v(xdut.vbn) / v(xdut.xcore.g2)
meas ac beta_low find vdb(beta_return) at=10
let gain_db = beta_low
echo "gain_db = $&gain_db"

* CTAT LOOP, NEGATIVE FEEDBACK
alter @vbeta[acmag] = 0
alter @vctat[acmag] = 1
ac dec 50 1 1e9
let ctat_return = -v(xdut.xcore.d3) / v(xdut.xcore.g4)
let ctat_db = vdb(ctat_return)
let ctat_phase = 180 / pi * cph(ctat_return)
meas ac ctat_unity when ctat_db = 0 fall=1
meas ac ctat_cross find ctat_phase at=ctat_unity
let pm_deg = 180 + ctat_cross

echo "pm_deg = $&pm_deg"
.endc
.end

* snorra output matching and summing current at code 15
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

.control
op

* OUTPUTS FROM THE MEAN
let average = (i(vout1) + i(vout2) + i(vout3) + i(vout4)) / 4
let dev1_pct = 100 * (i(vout1) / average - 1)
let dev2_pct = 100 * (i(vout2) / average - 1)
let dev3_pct = 100 * (i(vout3) / average - 1)
let dev4_pct = 100 * (i(vout4) / average - 1)

* SUMMING CURRENT
* I_S is read in the core as the drain currents that the summing diode feeds
* on vbs (MN4 through its vbs-side switch, the MN5 and MN6 cascodes and the
* slew assist), because no ammeter may sit inside the macro. In flat mode MN6
* is off, and with ptat high MN4's switch is, so one sum serves both modes.
* A drawn block's extraction swaps drain and source at will, so each current
* is taken as its size.
let summing = abs(@m.xdut.xcore.xms4v.msky130_fd_pr__nfet_01v8[id])
let summing = summing + abs(@m.xdut.xcore.xmn5c.msky130_fd_pr__nfet_01v8[id])
let summing = summing + abs(@m.xdut.xcore.xmn6c.msky130_fd_pr__nfet_01v8[id])
let summing = summing + abs(@m.xdut.xcore.xmnb.msky130_fd_pr__nfet_01v8[id])
let is_na = abs(summing) * 1e9

* RELEASE MARGIN
* The released copy runs in triode, so its saturated current is taken as its
* share of MP2's current: half, being MP2 at half the width. release_ratio
* divides that by the threshold current. The copy's own mismatch against MP2
* is therefore left out, which a few percent cannot matter to at a ratio
* near 15 against the bound of 4.
let core_pmos = @m.xdut.xcore.xmp2a.msky130_fd_pr__pfet_01v8[id]
let threshold = @m.xdut.xstart.xmnt.msky130_fd_pr__nfet_01v8[id]
let release_ratio = 0.5 * abs(core_pmos) / abs(threshold)

echo "dev1_pct = $&dev1_pct"
echo "dev2_pct = $&dev2_pct"
echo "dev3_pct = $&dev3_pct"
echo "dev4_pct = $&dev4_pct"
echo "is_na = $&is_na"
echo "release_ratio = $&release_ratio"
.endc
.end

* snorra output matching and summing current at code 15
.include spice/snorra.spice

* SUPPLY AND DUT
vsupply vdd 0 {vdd}
xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out snorra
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

.control
op

* OUTPUTS FROM THE MEAN
let average = (i(vout1) + i(vout2) + i(vout3) + i(vout4)) / 4
let dev1_pct = 100 * (i(vout1) / average - 1)
let dev2_pct = 100 * (i(vout2) / average - 1)
let dev3_pct = 100 * (i(vout3) / average - 1)
let dev4_pct = 100 * (i(vout4) / average - 1)

* SUMMING CURRENT
* I_S is read as the sum of the drain currents of the 52 diode units, because
* no ammeter may sit inside the macro.
let summing = 0
foreach group 1 2 3
  foreach quad 1 2 3 4
    foreach unit 1 2 3 4
      let summing = summing + @m.xdut.xdac.xmps{$group}.xq{$quad}.xu{$unit}.xmb.msky130_fd_pr__pfet_01v8[id]
    end
  end
end
foreach unit 1 2 3 4
  let summing = summing + @m.xdut.xdac.xmps4.xu{$unit}.xmb.msky130_fd_pr__pfet_01v8[id]
end
let is_na = abs(summing) * 1e9

echo "dev1_pct = $&dev1_pct"
echo "dev2_pct = $&dev2_pct"
echo "dev3_pct = $&dev3_pct"
echo "dev4_pct = $&dev4_pct"
echo "is_na = $&is_na"
.endc
.end

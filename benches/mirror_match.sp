* out_mirrors output matching at 100 nA
.include spice/out_mirrors.spice

* SUPPLY, REFERENCE AND DUT
* The DAC that drives imaster is a PMOS current source, so an ideal source
* from vdd stands in for it.
vsupply vdd 0 {vdd}
iref vdd imaster 100n
xdut 0 imaster iout1 iout2 iout3 iout4 pd out_mirrors
rpd pd 0 1k
vout1 iout1 0 0.9
vout2 iout2 0 0.9
vout3 iout3 0 0.9
vout4 iout4 0 0.9

.control
op

* OUTPUTS FROM THE MEAN
* A dead mirror gives no mean to divide by, so the figure is left unprinted
* and the row fails.
let average = -(i(vout1) + i(vout2) + i(vout3) + i(vout4)) / 4
if average lt 1e-9
  echo "error: mean output $&average A, no worst_dev_pct"
  quit 1
end
let worst_dev_pct = 0
foreach output 1 2 3 4
  let deviation = 100 * (-i(vout{$output}) / average - 1)
  echo "out{$output}_dev_pct = $&deviation"
  if abs(deviation) gt worst_dev_pct
    let worst_dev_pct = abs(deviation)
  end
end
echo "worst_dev_pct = $&worst_dev_pct"
.endc
.end

.subckt top vdd vss
xcore vdd vss bias core
.ends top

divider tap against two thirds of the supply at dc

vsupply vdd 0 {vdd}
xdivider vdd 0 vtap vgate divider

.control
option numdgt=10
op
let error_mv = (v(vtap) - 2 * v(vdd) / 3) * 1000
echo "error_mv = $&error_mv"
.endc
.end

replica output against two thirds of the supply, fed at vdd / (12 rl)

vsupply vdd 0 {vdd}
vgate vgate 0 {2 * vdd / 3}

* one rl unit across a twelfth of the supply, its current mirrored into irep
xunit vdd unit_low 0 sky130_fd_pr__res_high_po w=1.41 l=11.8
vunit unit_low unit_return 0
vreturn unit_return 0 {11 * vdd / 12}
ffeed vdd irep vunit 1

xreplica vdd 0 irep vgate vrep replica

.control
option numdgt=10
op
let error_mv = (v(vrep) - 2 * v(vdd) / 3) * 1000
echo "error_mv = $&error_mv"
.endc
.end

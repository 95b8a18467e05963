strongarm offset, hysteresis and decision time through the replica and divider source resistances

.param vcm = {2*vdd/3}

vdd vdd 0 {vdd}

* replica side: 12 kohm from a source that the search below sets between strobes
vreplica replica_source 0 dc {vcm}
xreplica_r replica_source inp 0 sky130_fd_pr__res_high_po w=1.41 l=51

* divider side: the divider itself, 26.7 kohm at the tap
* signoff drops this include where divider is a listed cell, so the comparator's own configuration
* takes the schematic divider and the whole circuit its extraction
.include $ROOT/cells/divider.spice
xdivider vdd 0 inn vgate divider

* strobe as in the whole circuit: one clock high in three, from a kit buffer
vclock strobe_source 0 pulse(0 {vdd} 0.1u 1n 1n 49n 150n)
rclock strobe_source strobe_in 50
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xdut vdd 0 inp inn strobe cmp strongarm
xload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* schedule
let first = 0.1u
let period = 150n
let sweep = 50m
let steps = 10
let overdrive = 5m
let strobes = 4 * steps + 4
let finish = first + (strobes - 1) * period + 50n

* each decision is read 45 ns after its strobe, near the end of the strobe clock where the search logic reads it,
* and the next input is set then, which leaves it 105 ns to settle

* the tap is read before the first strobe, and the replica side is set about it
* the 1 ns maximum step keeps the run short, and the latch's own capacitors keep regeneration slower than that
stop when time = 1n
tran 1n $&finish
let tap = v(inn)[length(time) - 1]
let index = 0

* bisection from below, then from above
* every trial follows a strobe at that end of the sweep, so it meets the state that a ramp from there leaves
let side = -1
let offset = 0
repeat 2
  let lower = -sweep
  let upper = sweep
  repeat $&steps
    let input = tap + side * sweep
    alter vreplica dc = input
    let moment = first + index * period + 45n
    stop when time = $&moment
    resume
    let index = index + 1

    let trial = (lower + upper) / 2
    let input = tap + trial
    alter vreplica dc = input
    let moment = first + index * period + 45n
    stop when time = $&moment
    resume
    let index = index + 1

    let last = length(time) - 1
    if v(cmp)[last] > v(vdd)[last] / 2
      let upper = trial
    else
      let lower = trial
    end
  end
  let offset = offset + (lower + upper) / 4
  let side = 1
end

* decision time at the overdrive beyond this copy's own offset, alternating from the side opposite the last
* decision so that every strobe moves the output
let last = length(time) - 1
let sign = 1
if v(cmp)[last] > v(vdd)[last] / 2
  let sign = -1
end
repeat 4
  let input = tap + offset + sign * overdrive
  alter vreplica dc = input
  let moment = first + index * period + 45n
  stop when time = $&moment
  resume
  let index = index + 1
  let sign = -sign
end
resume

* input referred to the undisturbed tap, so the kickback left on either side at the strobe counts as offset
let difference = v(replica_source) - tap
wrdata comparator.txt v(strobe) v(cmp) difference
.endc
.end

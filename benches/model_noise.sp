skycalbias comparator input-referred noise for the model, an estimate from .noise

.param integration_drop = 0.3

vdd vdd 0 {vdd}
vstrobe_high strobe_high 0 {vdd}
vstrobe_low strobe_low 0 0

* comparator early in its integration phase: strobe high and the pair's drains held just below the supply,
* where they start from, so the pair works in saturation as it does before the latch takes over
vcommon common 0 {2 * vdd / 3}
vinput inp common dc 0 ac 1
xdut vdd 0 inp common strobe_high cmp strongarm
vhold_n xdut.first_n 0 {vdd - integration_drop}
vhold_p xdut.first_p 0 {vdd - integration_drop}
hdrain drain 0 poly(2) vhold_n vhold_p 0 1e4 -1e4

* the replica resistor and the divider on the input capacitors of a second comparator
vreplica replica_source 0 dc {2 * vdd / 3} ac 1
xreplica_r replica_source sample_p 0 sky130_fd_pr__res_high_po w=1.41 l=51
xdivider vdd 0 sample_n gate divider
xsample vdd 0 sample_p sample_n strobe_low sample_cmp strongarm

.control
option numdgt=10
* klu gives wrong .noise results
option sparse

* pair and tail, input-referred through the drain current difference, over a band of 1 GHz
noise v(drain) vinput dec 20 1k 1g
setplot noise2
let comparator = inoise_total
echo "comparator $&comparator"

* resistor noise sampled on the input capacitors, over every frequency that the capacitors pass
noise v(sample_p, sample_n) vreplica dec 20 1 100g
setplot noise4
let sources = onoise_total
echo "sources $&sources"
.endc
.end

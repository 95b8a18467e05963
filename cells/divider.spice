.subckt divider vdd vss vtap vgate

* string
xrt vdd vtap vss sky130_fd_pr__res_high_po w=1.41 l=172 $ 40 kohm unit for 15 ua, wide for matching
xrm vtap mid vss sky130_fd_pr__res_high_po w=1.41 l=172 $ as xrt
xrb mid vss vss sky130_fd_pr__res_high_po w=1.41 l=172 $ as xrt

* gate filter
xrf vtap vgate vss sky130_fd_pr__res_high_po w=1.41 l=172 $ string unit, 40 kohm
xcf vgate vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf, 40 ns with xrf

.ends divider

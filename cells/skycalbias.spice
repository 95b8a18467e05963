.subckt skycalbias vdd vss code5 code4 code3 code2 code1 code0 half probe_up probe_down strobe cmp
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7

* reference and trimmed current
xreference vdd vss iref cgm_ref
xcore vdd vss iref b0 b1 b2 b3 b4 b5 half_drive probe_up_drive probe_down_drive
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 irep vrep bias_core

* replica against the two-thirds tap
xreplica vdd vss irep vgate vrep replica
xdivider vdd vss vtap vgate divider
xcomparator vdd vss vrep vtap strobe_drive cmp strongarm

* logic outputs reach the analog blocks through kit buffers
xbuffer_b0 code0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuffer_b1 code1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuffer_b2 code2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuffer_b3 code3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuffer_b4 code4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuffer_b5 code5 vss vss vdd vdd b5 sky130_fd_sc_hd__buf_2
xbuffer_half half vss vss vdd vdd half_drive sky130_fd_sc_hd__buf_2
xbuffer_probe_up probe_up vss vss vdd vdd probe_up_drive sky130_fd_sc_hd__buf_2
xbuffer_probe_down probe_down vss vss vdd vdd probe_down_drive sky130_fd_sc_hd__buf_2
xbuffer_strobe strobe vss vss vdd vdd strobe_drive sky130_fd_sc_hd__buf_2

* wire estimates
cw_iref iref vss 20f
cw_irep irep vss 30f
cw_vrep vrep vss 15f
cw_vtap vtap vss 15f
cw_vgate vgate vss 10f
cw_strobe strobe_drive vss 15f
cw_b0 b0 vss 10f
cw_b1 b1 vss 10f
cw_b2 b2 vss 10f
cw_b3 b3 vss 10f
cw_b4 b4 vss 10f
cw_b5 b5 vss 10f
cw_half half_drive vss 10f
cw_probe_up probe_up_drive vss 10f
cw_probe_down probe_down_drive vss 10f

.ends skycalbias

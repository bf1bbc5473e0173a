* A flat two-level netlist in the form Magic extracts: the drive's sampled
* gate is the net xdm_hold; written here for the internal-node tests.
.subckt g3_sensor vdd vss sense
X0 sense xdm_hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
X1 xdm_hold vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X2 cg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends

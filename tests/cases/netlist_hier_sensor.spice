* A hierarchical netlist in the form of the schematic: the drive's sampled
* gate is hold inside instance xdm; written here for the internal-node tests.
.subckt g3_drive vss sense
xnsnk sense hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
.ends
.subckt g3_sensor vdd vss sense
xdm vss sense g3_drive
xc cg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends

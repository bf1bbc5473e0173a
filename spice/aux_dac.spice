* ==========================================================================
* aux_dac.spice    6-bit current-steering DAC, two matched outputs
* ==========================================================================

* ------------------------------------------------------------ unit cell
* One pfet for the core's replica and two for the sensor's, whose replica holds
* twice as many copies of M3. W/L 12 keeps the unit's Vov near 0.16 V at ss,
* -40 C, where |Vt| is 1.15 V, so vp_dac leaves the Widlar sink its headroom at
* 1.62 V.
.subckt dac_unit vdd vp_dac out_core out_sense
xpc    out_core  vp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xps1   out_sense vp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xps2   out_sense vp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
.ends dac_unit

* Binary groups are repeated units, two of the group below each.
.subckt dac_x2 vdd vp_dac out_core out_sense
x1 vdd vp_dac out_core out_sense dac_unit
x2 vdd vp_dac out_core out_sense dac_unit
.ends dac_x2
.subckt dac_x4 vdd vp_dac out_core out_sense
x1 vdd vp_dac out_core out_sense dac_x2
x2 vdd vp_dac out_core out_sense dac_x2
.ends dac_x4
.subckt dac_x8 vdd vp_dac out_core out_sense
x1 vdd vp_dac out_core out_sense dac_x4
x2 vdd vp_dac out_core out_sense dac_x4
.ends dac_x8
.subckt dac_x16 vdd vp_dac out_core out_sense
x1 vdd vp_dac out_core out_sense dac_x8
x2 vdd vp_dac out_core out_sense dac_x8
.ends dac_x16
.subckt dac_x32 vdd vp_dac out_core out_sense
x1 vdd vp_dac out_core out_sense dac_x16
x2 vdd vp_dac out_core out_sense dac_x16
.ends dac_x32

* ------------------------------------------------------------ half unit
* Two unit pfets in series give half the current at the same gate drive.
.subckt dac_half vdd vp_dac out_core out_sense
xpc1   hc        vp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xpc2   out_core  vp_dac hc  vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xps1   hs1       vp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xps2   out_sense vp_dac hs1 vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xps3   hs2       vp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xps4   out_sense vp_dac hs2 vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
.ends dac_half

* ------------------------------------------------------------ steering switch pair
* on high sends the cell to the outputs, otherwise to the dumps. The switches
* scale with the cell, so every cell's common node, and the Vsd of its units,
* sits at the same voltage; a fixed switch dropped the 32-unit cell by 4 LSB at
* the major carry.
.subckt dac_steer vdd cell_core cell_sense on on_b out_core out_sense dump_core dump_sense w=3
xoc    cell_core  on_b out_core   vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.6} ps={2*w+0.6}
xdc    cell_core  on   dump_core  vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.6} ps={2*w+0.6}
xos    cell_sense on_b out_sense  vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.6} ps={2*w+0.6}
xds    cell_sense on   dump_sense vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.6} ps={2*w+0.6}
.ends dac_steer

.subckt aux_dac vdd vss vp_dac code0 code1 code2 code3 code4 code5
+ code0_b code1_b code2_b code3_b code4_b code5_b trial trial_b sensor_en out_core out_sense

* ------------------------------------------------------------ unit bias
* Two unit pfets as a diode on the Widlar sink in bias, so every unit carries
* half the sink's current, whatever the pfet corner.
xd1    vp_dac vp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xd2    vp_dac vp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6

* ------------------------------------------------------------ base, 3.5 units always on
xb1    vdd vp_dac bus_core bus_sense dac_x2
xb2    vdd vp_dac bus_core bus_sense dac_unit
xb3    vdd vp_dac bus_core bus_sense dac_half

* ------------------------------------------------------------ trial half unit
* In while the code is held, out during a SAR trial, so a trial decides at code - 1/2.
xh     vdd vp_dac hc hs dac_half
xsh    vdd hc hs trial_b trial bus_core bus_sense dump_core dump_sense dac_steer w=1.5

* ------------------------------------------------------------ binary cells
xc0    vdd vp_dac c0c c0s dac_unit
xs0    vdd c0c c0s code0 code0_b bus_core bus_sense dump_core dump_sense dac_steer w=3
xc1    vdd vp_dac c1c c1s dac_x2
xs1    vdd c1c c1s code1 code1_b bus_core bus_sense dump_core dump_sense dac_steer w=6
xc2    vdd vp_dac c2c c2s dac_x4
xs2    vdd c2c c2s code2 code2_b bus_core bus_sense dump_core dump_sense dac_steer w=12
xc3    vdd vp_dac c3c c3s dac_x8
xs3    vdd c3c c3s code3 code3_b bus_core bus_sense dump_core dump_sense dac_steer w=24
xc4    vdd vp_dac c4c c4s dac_x16
xs4    vdd c4c c4s code4 code4_b bus_core bus_sense dump_core dump_sense dac_steer w=48
xc5    vdd vp_dac c5c c5s dac_x32
xs5    vdd c5c c5s code5 code5_b bus_core bus_sense dump_core dump_sense dac_steer w=96

* ------------------------------------------------------------ output switches
* Both sense-side buses and the core-side dump are opened while the sensor is
* off. Those units then sit in triode with no current, so the DAC draws only
* the core's own current while calibration is idle and the code is held. The
* core output passes an equal switch that is always on: the sense switch
* dropped 0.5 V at ss, -40 C, and without its twin the sense units lost 0.7 %
* of their current to the lower Vsd.
xenc   bus_core   vdd       out_core  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=12.8 pd=92 ps=104
xens   bus_sense  sensor_en out_sense vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=12.8 pd=92 ps=104
xendc  dump_core  sensor_en vss       vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=12.8 pd=92 ps=104
xend   dump_sense sensor_en vss       vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=12.8 pd=92 ps=104

* ------------------------------------------------------------ wire loads, estimate
cwoc   out_core  vss 40f
cwos   out_sense vss 40f
cwbc   bus_core  vss 40f
cwbs   bus_sense vss 40f

.ends aux_dac

* ==========================================================================
* bias.spice    Reference mirrors and replica biases, enable-gated
* ==========================================================================

.subckt bias vdd vss iref en en_b sensor_en sensor_en_b vb_main vb_casc vb_out
+ vp_unit vn_unit vp_dac icomp vmid

* ------------------------------------------------------------ reference input
* A transmission gate, because at ss, -40 C the nfet alone, its source 0.8 V
* above its body, passed 15.7 uA of the 20 uA.
xsref  iref   en     vn_unit vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ opens the 20 uA path when disabled
xsrefp iref   en_b   vn_unit vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmref  vn_unit   vn_unit   vss vss sky130_fd_pr__nfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.6 ps=8.6   $ 20 uA master, L 1 um for matching
xoffn  vn_unit   en_b   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------ pfet master
xmnp   vp_unit vn_unit   vss vss sky130_fd_pr__nfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.6 ps=8.6   $ 20 uA
xmpr   vp_unit vp_unit vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1   ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 20 uA, unit pfet is w 4
xoffp  vp_unit en     vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------ main replica
* M1 replica is one 5 um finger of the 48 in the core, cascoded by a device of M2's
* current density, so its drain sits where the core's mid node sits.
xmpm   vb_main vp_unit vdd vdd sky130_fd_pr__pfet_01v8 w=102.4 l=1 nf=8 ad=14.85 as=18.56 pd=104.8 ps=131.1 $ 243 uA, 11.5 mA in M1
xm2r   vb_main vb_casc mr  vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 nf=2 ad=1.276 as=2.552 pd=10.38 ps=20.76 $ M2 density, 39 uA/um
xm1r   mr     vb_main vss vss sky130_fd_pr__nfet_01v8 w=5   l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one M1 finger
xoffm  vb_main en_b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xcbm   vb_main vss  sky130_fd_pr__cap_mim_m3_1 w=21 l=21                                       $ 0.9 pF, quiet bias feed

* ------------------------------------------------------------ cascode bias
* vb_casc = Vgs of an M2-density diode over 100 uA in 5 kohm, so mid sits near 0.5 V,
* where the composite g3 was least negative: lower, M1's Vds swing adds g3; higher,
* M2 leaves saturation. The low impedance settles the node, and vb_main through the
* replica's cascode, in 30 ns after enable.
xmpc   vb_casc vp_unit vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=5 ad=5.8 as=7.0 pd=48 ps=58  $ 100 uA
xmcd   vb_casc vb_casc lvl vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 39 uA/um like M2
xrlvl  lvl    vss vss sky130_fd_pr__res_high_po w=0.35 l=4.06                                  $ 5 kohm, 0.5 V
xoffc  vb_casc en_b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xcbc   vb_casc vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                       $ 0.8 pF, holds the cascode gate at RF

* ------------------------------------------------------------ output level reference
* vb_out = lvl + 0.42 (vdd - lvl): 1.04 V at tt, 0.93 V at ss_hot. It tracks the mid
* replica, so M2 keeps its Vds, and leaves the bleeder at out 58 % of the rest. At
* ss_hot a higher level left the bleeder short of current, a lower one cost M2 its
* headroom and 1.5 dB of the IM3 improvement.
xrot   vdd    vb_out vss sky130_fd_pr__res_high_po w=0.35 l=319                               $ 348 kohm
xrob   vb_out lvl    vss sky130_fd_pr__res_high_po w=0.35 l=231                               $ 252 kohm
xcbo   vb_out vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                        $ 0.2 pF

* ------------------------------------------------------------ DAC unit bias
* A Widlar copy of the reference. The crossing needs more auxiliary current
* when hot and when the resistors are low (mid sits lower), and the sink's
* current rises with both: 0.81 times its tt value at ff, -40 C, high
* resistors, and 1.22 times at ss, 85 C, low. It flows through the DAC's
* two-unit diode, which holds vp_dac.
xmwd   vp_dac vn_unit wd  vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.28 as=11.6 pd=69.8 ps=87 $ 16 reference devices
xrwd   wd     vss    vss sky130_fd_pr__res_high_po w=0.35 l=1.6                                 $ 46 uA at tt
xoffd  vp_dac en     vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------ sensor and comparator supplies
xmpk   icomp_s vp_unit vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6   $ 10 uA for the comparator
xswk   icomp  sensor_en_b icomp_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xrmid1 vdd    vmid  vss sky130_fd_pr__res_high_po w=0.35 l=92                                  $ 100 kohm
xrmid2 vmid   mids  vss sky130_fd_pr__res_high_po w=0.35 l=92                                  $ 100 kohm
xswm   mids   sensor_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xcmid  vmid   vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                        $ 1 pF bypass

.ends bias

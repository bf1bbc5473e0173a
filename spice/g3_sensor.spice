* ==========================================================================
* g3_sensor.spice    Core-slice g3 sensor with held drains
* ==========================================================================

* ------------------------------------------------------------ core slice
* One unit is a 1/12 slice of the core: four fingers of M1, three of M3 and
* five of M2, at the core's current densities. The bleeder is not sliced,
* because it sits at the core's output, where the slices' drains are held.
.subckt g3_unit vdd vss gate_m gate_a vb_casc_s drain
xm1    mid   gate_m     vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9   as=3.021 pd=21.16 ps=22.04
xm3    mid   gate_a     vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.2  nf=3 ad=4.35  as=4.592 pd=30.87 ps=32.59
xm2    drain vb_casc_s  mid vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=3.625 as=4.35  pd=26.74 ps=32.07
.ends g3_unit

* ------------------------------------------------------------ output level replica
* A 1/12 slice of the core with twelve copies of RL and a 1/12 copy of the
* bleeder, whose gate is the core's own bleeder gate, so olev sits where the
* regulator holds the core's output, also where the bleeder runs out of drive.
.subckt g3_level vdd vss gate_m gate_a vb_casc_s vb_bleed olev
xul    vdd vss gate_m gate_a vb_casc_s olev g3_unit
xmbl   olev vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.3 nf=4 ad=5.08 as=7.6 pd=37.6 ps=55.9
xrl1   vdd  rl1  sky130_fd_pr__res_generic_po w=10 l=37
xrl2   rl1  rl2  sky130_fd_pr__res_generic_po w=10 l=37
xrl3   rl2  rl3  sky130_fd_pr__res_generic_po w=10 l=37
xrl4   rl3  rl4  sky130_fd_pr__res_generic_po w=10 l=37
xrl5   rl4  rl5  sky130_fd_pr__res_generic_po w=10 l=37
xrl6   rl5  rl6  sky130_fd_pr__res_generic_po w=10 l=37
xrl7   rl6  rl7  sky130_fd_pr__res_generic_po w=10 l=37
xrl8   rl7  rl8  sky130_fd_pr__res_generic_po w=10 l=37
xrl9   rl8  rl9  sky130_fd_pr__res_generic_po w=10 l=37
xrl10  rl9  rl10 sky130_fd_pr__res_generic_po w=10 l=37
xrl11  rl10 rl11 sky130_fd_pr__res_generic_po w=10 l=37
xrl12  rl11 olev sky130_fd_pr__res_generic_po w=10 l=37
.ends g3_level

* ------------------------------------------------------------ ladder
* Six equal segments, so the taps sit at +1.5, +0.5, -0.5 and -1.5 steps from
* the center. Both amplitudes use these taps. A tap resistor that mismatches
* then only scales the linear term, which D(2d) - 2 D(d) removes, up to the
* 2:1 error of the ladder current. It still changes its units' main-to-aux
* offset ratio, and so the cubic weights: 0.23 LSB per 1 % of one segment at
* tt. The segments are sized for 0.37 % (1060 um2 each).
.subckt g3_ladder end_a a05 center b05 end_b length=75.6
xr1    end_a a1     sky130_fd_pr__res_generic_po w=14 l={length}
xr2    a1    a05    sky130_fd_pr__res_generic_po w=14 l={length}
xr3    a05   center sky130_fd_pr__res_generic_po w=14 l={length}
xr4    center b05   sky130_fd_pr__res_generic_po w=14 l={length}
xr5    b05   b1     sky130_fd_pr__res_generic_po w=14 l={length}
xr6    b1    end_b  sky130_fd_pr__res_generic_po w=14 l={length}
.ends g3_ladder

* ------------------------------------------------------------ ladder drive
* Two equal cascoded pfet sources. In the 2d states both feed the ladder; in
* the d states the second one bypasses the ladder straight into the sink, so
* the sink always takes both and its sampled current is right for both
* amplitudes. The sink is a cascoded copier. While the center is open
* (ladder_az) its gate is tied to the center, which makes it a diode through
* the ladder and fixes the ladder's level; tied to its own drain instead, the
* open ladder floated up behind the direction switch and starved the sources
* at ss, -40 C. A source-sink difference that stays the same in every state
* only adds a linear term, which the decision removes.
.subckt g3_drive vdd vss vp_unit vp_casc vn_casc dir dir_b amp amp_b az az_b
+ center_on center_on_b bias center end_a end_b
xpsrc1 ps1  vp_unit vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=8 ad=9.3  as=11.6 pd=70 ps=87  $ long L for output resistance
xpcas1 src1 vp_casc ps1 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=35 ps=52  $ holds Vsd as the ladder moves
xpsrc2 ps2  vp_unit vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=8 ad=9.3  as=11.6 pd=70 ps=87
xpcas2 src2 vp_casc ps2 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=35 ps=52

* second source, into the ladder or past it
xjoin  src1 amp_b src2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6
xpass  snk  amp   src2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6

* direction
xsa1   end_a dir_b src1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsb1   end_b dir   src1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsa2   end_b dir   snk  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xsb2   end_a dir_b snk  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6

* sampled sink
xncas  snk  vn_casc ns  vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.3  as=11.6 pd=70 ps=87   $ holds the copier's Vds
xnsnk  ns   hold    vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=6.96 pd=35 ps=52 $ copier, lvt so the open ladder floats near its biases
xhold  hold vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                          $ 1.25 pF, charge injection 0.05 %
xazn   hold az   center vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xazp   hold az_b center vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4

* center to its bias except while the sink samples
* The capacitor across the switch shorts the switch's and the sources' noise at
* the center. Across the switch rather than to vss, it sends no charge into the
* bias when the switch closes after ladder_az.
xcc    center bias sky130_fd_pr__cap_mim_m3_1 w=70 l=70                                          $ 10 pF
xcn    center center_on   bias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xcp    center center_on_b bias vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends g3_drive

* ------------------------------------------------------------ gated sinks and sources
* Mirrors of the unit references with an enable switch in the source leg,
* so the shared reference gates see no kick when the sensor turns on.
.subckt g3_nsink vss vn_unit en out w=4
xm     out vn_unit s   vss sky130_fd_pr__nfet_01v8 w={w} l=1    ad={0.29*w} as={0.29*w} pd={2*w+0.6} ps={2*w+0.6}
xs     s   en      vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.6} ps={2*w+0.6}
.ends g3_nsink

.subckt g3_psource vdd vp_unit en_b out w=4
xm     out vp_unit s   vdd sky130_fd_pr__pfet_01v8 w={w} l=1    ad={0.29*w} as={0.29*w} pd={2*w+0.6} ps={2*w+0.6}
xs     s   en_b    vdd vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.6} ps={2*w+0.6}
.ends g3_psource

.subckt g3_sensor vdd vss vb_main vb_casc vb_bleed vp_unit vn_unit iaux sensor_en sensor_en_b
+ ladder_amp ladder_amp_b ladder_dir ladder_dir_b sense_az sense_az_b ladder_az ladder_az_b vmid sense

* ------------------------------------------------------------ own auxiliary replica
* Six copies of M3 (432 um2), fed from the DAC's second output at six times the
* core's auxiliary current, so the slices' M3 run at the core's density. It
* settles in ns instead of through the core's Rb_a and Cc_a.
xmra1  iaux iaux vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.2 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
xmra2  iaux iaux vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.2 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
xmra3  iaux iaux vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.2 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
xmra4  iaux iaux vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.2 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
xmra5  iaux iaux vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.2 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
xmra6  iaux iaux vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.2 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391

* ------------------------------------------------------------ quiet references
* Every current the sensor derives from the unit references is fed from these
* copies, since the reference's noise reached the sense node at 12 times its
* level. The ladder sources' 8 pF of gate hangs on vp_f, and their turn-on with
* sensor_en kicks it by 50 mV; behind 100 kohm it took 1 us to recover, and the
* ladder amplitude drifted by 30 % through the first bits. 2 kohm settles it
* within the settle cycles; with the gates on them the filters still roll off
* from about 8 MHz (vp_f) and 30 MHz (vn_f), estimated from the sizes.
xrfn   vn_unit vn_f vss sky130_fd_pr__res_high_po w=0.35 l=1.84                                 $ 2 kohm
xcfn   vn_f vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                            $ 2 pF
xrfp   vp_unit vp_f vss sky130_fd_pr__res_high_po w=0.35 l=1.84                                 $ 2 kohm
xcfp   vp_f vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                            $ 2 pF to vdd, the sources' rail

* ------------------------------------------------------------ enable logic
* The ladder centers are opened only while the sensor runs and its sinks
* sample; otherwise they hold the ladders at their biases.
xcnp1  center_on   ladder_az  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xcnp2  center_on   sensor_en  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xcnn1  center_on   ladder_az  cnm  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xcnn2  cnm         sensor_en  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xcip   center_on_b center_on  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xcin   center_on_b center_on  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------ ladders
* The core's DC g3 is taken at equal offsets at the two gates, so both ladders
* have equal segments: 0.5 d is one segment at one source's current (d near
* 16 mV at tt), and the second source doubles every tap.
xlm    mea ma05 mcen mb05 meb g3_ladder length=75.6
xla    aea aa05 acen ab05 aeb g3_ladder length=75.6
xdm    vdd vss vp_f vp_casc vn_casc ladder_dir ladder_dir_b ladder_amp ladder_amp_b
+      ladder_az ladder_az_b center_on center_on_b vb_main mcen mea meb g3_drive
xda    vdd vss vp_f vp_casc vn_casc ladder_dir ladder_dir_b ladder_amp ladder_amp_b
+      ladder_az ladder_az_b center_on center_on_b iaux acen aea aeb g3_drive

* ------------------------------------------------------------ cascode biases of the drives
* Pulled to their off rails while the sensor is off, which stops the drives.
* They carry about 2 pF of cascode gates; at 10 uA they slewed for 300 ns after
* sensor_en, and the ladder sinks sampled a source current that was still
* moving. At 40 uA they settle within the sinks' auto-zero.
xvpd   vp_casc vp_casc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6     $ Vsg 1.5 V at 40 uA, leaves 0.3 V on the source
xvpi   vss vn_f sensor_en vp_casc g3_nsink w=8                                                 $ 40 uA
xvpo   vp_casc sensor_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xvnd   vn_casc vn_casc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6     $ Vgs 1.0 V at 40 uA, leaves 0.3 V on the copier
xvni   vdd vp_f sensor_en_b vn_casc g3_psource w=16                                            $ 40 uA
xvno   vn_casc sensor_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------ slice cascode bias
* Filtered like the core's own cascode gate, ahead of the enable switches, so it
* is settled when the sensor turns on.
xrfc   vb_casc vb_casc_f vss sky130_fd_pr__res_high_po w=0.35 l=20                             $ 21 kohm
xcfc   vb_casc_f vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45                                      $ 4 pF
xtcn   vb_casc_f sensor_en   vb_casc_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xtcp   vb_casc_f sensor_en_b vb_casc_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xtco   vb_casc_s sensor_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------ slices, 1:3:3:1
* P takes +1.5d (1) and -0.5d (3); N takes +0.5d (3) and -1.5d (1). Reversing
* the ladder current swaps the signs without moving a unit.
xu1    vdd vss mea  aea  vb_casc_s dp g3_unit
xu2    vdd vss mb05 ab05 vb_casc_s dp g3_unit
xu3    vdd vss mb05 ab05 vb_casc_s dp g3_unit
xu4    vdd vss mb05 ab05 vb_casc_s dp g3_unit
xu5    vdd vss ma05 aa05 vb_casc_s dn g3_unit
xu6    vdd vss ma05 aa05 vb_casc_s dn g3_unit
xu7    vdd vss ma05 aa05 vb_casc_s dn g3_unit
xu8    vdd vss meb  aeb  vb_casc_s dn g3_unit

* ------------------------------------------------------------ output level replica
* A slice at the ladder centers' biases draws its current through twelve
* copies of RL in series, so olev sits where the core's output sits: RL's drop
* at the core's current, at every corner and code.
xlev   vdd vss vb_main iaux vb_casc_s vb_bleed olev g3_level

* ------------------------------------------------------------ drain hold
* Common-gate native devices hold both groups' drains at olev. Their gate is a
* diode of one of their 5 um fingers with its source on olev, at a finger's
* share of a group's current. That current is a 1/20 mirror of another slice's,
* so it follows the groups over corners and codes; a fixed 23 uA left the
* drains 16 mV low at ss, -40 C, which moved the sensed crossing by a code. The
* mirror's input is a diode through a level shift, so both halves see about
* the 0.2 V that fits under vg; as a plain diode its output gave 7 % less. A
* second output takes the diode's current back out of olev, so the replica
* resistors carry the level slice's share alone. L 0.9 um keeps the native
* devices' drain dependence small; at 0.5 um the diode and the common-gate
* devices sat 40 to 80 mV apart.
xcgp   p     vg dp   vss sky130_fd_pr__nfet_03v3_nvt w=400 l=0.9 nf=80 ad=58 as=60 pd=480 ps=490
xcgn   sense vg dn   vss sky130_fd_pr__nfet_03v3_nvt w=400 l=0.9 nf=80 ad=58 as=60 pd=480 ps=490
xcgd   vg    vg olev vss sky130_fd_pr__nfet_03v3_nvt w=5   l=0.9       ad=1.45 as=1.45 pd=10.6 ps=10.6
xuc    vdd vss vb_main iaux vb_casc_s ucd g3_unit
xucd   ucd ucg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=2 nf=20 ad=116 as=120 pd=840 ps=860   $ takes the slice's current
xucl   ucg ucg ucd ucd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=6 pd=44 ps=45          $ level shift, body on its source
xucs   vss vn_f sensor_en ucg g3_nsink w=1                                                           $ 5 uA
xucg   vg  ucg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6             $ 1/20
xucr   ucr ucg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6             $ 1/20 again
xucn   ucr ucr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xuco   olev ucr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6                 $ the diode's current back out of olev
xucz   ucg sensor_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xcgz   vg sensor_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6     $ to vdd, where olev sits when off: a native conducts at Vgs 0

* ------------------------------------------------------------ P mirrored into the sense node
* P is a pfet diode through a level shift: a wide pfet in weak inversion, with
* its body on its source, drops about a threshold from P to the gates. The
* mirror's Vsd is then near its Vdsat, which leaves the common-gate devices
* their headroom at 1.62 V and -40 C, where a plain diode does not fit.
xmpp   p     pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=60 ad=87 as=90 pd=660 ps=680
xmpn   sense pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=60 ad=87 as=90 pd=660 ps=680
xlsp   pg    pg p   p   sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=60 pd=440 ps=450
xlsi   vss vn_f sensor_en pg g3_nsink w=20                                                       $ 100 uA
xpgo   pg sensor_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------ sense node
* A fixed sink and the sampled copier take the static part of P - N; the copier
* is a diode through the same level shift while sense_az is high, at P's
* current density, so the sense node sits at P's level and the mirror's two
* halves see the same Vsd. Only the ladder-dependent part of P - N then flows
* into the sense resistor.
xcop   sense cg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=15 pd=110 ps=115
xlsc   tap   tap sense sense sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=12 pd=88 ps=90
xlci   vss vn_f sensor_en tap g3_nsink w=4                                                       $ 20 uA, the copier's share
xazn   cg  sense_az   tap vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xazp   cg  sense_az_b tap vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.6 ps=1.6
xchold cg  vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                $ 0.8 pF hold, to vdd like the source
xoffc  cg  sensor_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmsk   vss vn_f sensor_en sense g3_nsink w=60                                                    $ 300 uA the copier supplies
xrs    sense vmid vss sky130_fd_pr__res_high_po w=0.35 l=9.2                                        $ 10 kohm, sense gain
xcs    sense vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63                                             $ 8 pF, about 8 ns with the mirror's output resistance

* The block is drawn, and its extracted netlist carries the wiring.

.ends g3_sensor

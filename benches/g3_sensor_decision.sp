g3_sensor alone: decision on both sides of the core's crossing
* ==========================================================================
* g3_sensor_decision.sp    Sensor decision on both sides of the crossing
* ==========================================================================

* ------------------------------------------------------------ supply and bias
* The core's biases come from the corner's operating point (vbm, vbc, vbb, vba),
* with the auxiliary gate held at the crossing's vb_aux plus an offset.
.param offset = -0.02
vdd    vdd      0  {vdd}
vbm    vb_main  0  {vbm}
vbc    vb_casc  0  {vbc}
vbb    vb_bleed 0  {vbb}
vaux   iaux     0  {vba + offset}
vmid   vmid     0  {vdd / 2}

* unit references, 20 uA each, sized as in the bias block
iref   vdd      vn_unit  20u
xref   vn_unit  vn_unit 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
iprf   vp_unit  0  20u
xprf   vp_unit  vp_unit vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ------------------------------------------------------------ sequence
* Both sinks sample until 3 us, the copier until 4 us with the ladders at -2d,
* then the states -2d, +2d, -d and +d hold for 2 us each.
ven    sensor_en    0  {vdd}
venb   sensor_en_b  0  0
vlaz   ladder_az    0  pwl(0 {vdd} 3u {vdd} 3.01u 0)
vlazb  ladder_az_b  0  pwl(0 0 3u 0 3.01u {vdd})
vsaz   sense_az     0  pwl(0 {vdd} 4u {vdd} 4.01u 0)
vsazb  sense_az_b   0  pwl(0 0 4u 0 4.01u {vdd})
vamp   ladder_amp   0  pwl(0 {vdd} 8u {vdd} 8.01u 0)
vampb  ladder_amp_b 0  pwl(0 0 8u 0 8.01u {vdd})
vdir   ladder_dir   0  pwl(0 0 6u 0 6.01u {vdd} 8u {vdd} 8.01u 0 10u 0 10.01u {vdd})
vdirb  ladder_dir_b 0  pwl(0 {vdd} 6u {vdd} 6.01u 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u 0)

xdut   vdd 0 vb_main vb_casc vb_bleed vp_unit vn_unit iaux sensor_en sensor_en_b
+      ladder_amp ladder_amp_b ladder_dir ladder_dir_b sense_az sense_az_b ladder_az ladder_az_b vmid sense
+      g3_sensor

.control
set num_threads=1
tran 10n 12u
meas tran low_m2 avg v(sense) from=5.5u to=6u
meas tran low_p2 avg v(sense) from=7.5u to=8u
meas tran low_m1 avg v(sense) from=9.5u to=10u
meas tran low_p1 avg v(sense) from=11.5u to=12u
let decision_low = ((low_p2 - low_m2) - 2 * (low_p1 - low_m1)) * 1000
set below = $&decision_low
alterparam offset = 0.02
reset
tran 10n 12u
meas tran high_m2 avg v(sense) from=5.5u to=6u
meas tran high_p2 avg v(sense) from=7.5u to=8u
meas tran high_m1 avg v(sense) from=9.5u to=10u
meas tran high_p1 avg v(sense) from=11.5u to=12u
let decision_high = ((high_p2 - high_m2) - 2 * (high_p1 - high_m1)) * 1000
let decision_low = $below
let decision_swing_mv = decision_high - decision_low
print decision_low decision_high decision_swing_mv
.endc

.end

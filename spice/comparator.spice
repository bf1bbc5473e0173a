* ==========================================================================
* comparator.spice    Sign comparator for the g3 sensor
* ==========================================================================

.subckt comparator vdd vss en en_b ibias vcm sense rst_p rst_p_b samp_c samp_c_b
+ rst_n rst_n_b samp_2c samp_2c_b latch latch_b decision

* vcm and latch_b are not used. The sampling nodes sit at the local vref
* (0.25 V), where nfet switches are strong and the pfet preamp keeps its
* headroom at 1.62 V, and the latch clock is decoded from latch alone.

* ------------------------------------------------------------ bias and power-down
* ibias diode and pfet reference, long L for mirror accuracy
xmn_bias_diode       ibias        ibias        vss          vss  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
xmn_pbias_ref        pbias        ibias        vss          vss  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
xmp_pbias_diode      pbias        pbias        vdd          vdd  sky130_fd_pr__pfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58

* power-down clamps, minimum size
xmn_bias_off         ibias        en_b         vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_pbias_off        pbias        en           vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_vgate_off        vgate        en_b         vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_vref_off         vref         en_b         vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_vrefl_off        vref_lvl     en_b         vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------ references
* vref = 10 uA x 25 kohm. Each follower runs at the diode's current density
* and source voltage, so its gate-source drop cancels.
xmp_vgen             vgate        pbias        vdd          vdd  sky130_fd_pr__pfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58
xmn_vgen             vgate        vgate        vgen_low     vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
xr_vgen              vgen_low     vss          vss               sky130_fd_pr__res_high_po w=0.35 l=24

* sampling reference, 40 uA for about 1.5 kohm, so a 30 fC reset kick
* decays to microvolts before the next release
xmn_vfollow          vdd          vgate        vref         vss  sky130_fd_pr__nfet_01v8 w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58
xmn_vsink            vref         ibias        vss          vss  sky130_fd_pr__nfet_01v8 w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58
xc_vref              vref         vss                            sky130_fd_pr__cap_mim_m3_1 w=31 l=32

* offset storage reference, kept apart so its kicks never reach vref
xmn_lfollow          vdd          vgate        vref_lvl     vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
xmn_lsink            vref_lvl     ibias        vss          vss  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
xc_vref_lvl          vref_lvl     vss                            sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ------------------------------------------------------------ sampling network
* The capacitors stay on sense and only switch at vref, because no switch
* conducts at mid-rail at 1.62 V and -40 C. Each node is released at the end
* of one state (p_a after A, x_n after B, x_c after C, p_b after D). In cycle
* 16 p_a, p_b and g_p merge into P and x_n, x_c and g_n into N, which leaves
* P - N = Q Cu/Ctotal and makes both sides follow later moves of sense
* equally. The sides are copies of each other, so their switches inject
* equal charge.

* unit capacitors, 120 fF, so sense settles to 1e-4 in 3.5 cycles
xc_samp_pa           sense        p_a                            sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc_samp_pb1          sense        p_b                            sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc_samp_pb2          sense        p_b                            sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc_samp_n            sense        x_n                            sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc_samp_c1           sense        x_c                            sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc_samp_c2           sense        x_c                            sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* wire load estimates, plain capacitors until the block is drawn, each
* the 2.645 fF of the 1 x 1 um MIM that stood here (kit model at tt)
c_wire_pa            p_a          vss                            2.645f                     $ wire estimate
c_wire_pb            p_b          vss                            2.645f                     $ wire estimate
c_wire_gp            g_p          vss                            2.645f                     $ wire estimate
c_wire_n             x_n          vss                            2.645f                     $ wire estimate
c_wire_c             x_c          vss                            2.645f                     $ wire estimate
c_wire_gn            g_n          vss                            2.645f                     $ wire estimate

* reset switches, minimum area for the least injected charge
xmn_rst_pa           p_a          parst_gate   vref         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_rst_pb           p_b          pbrst_gate   vref         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_rst_gp           g_p          gprst_gate   vref         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_rst_n            x_n          nrst_gate    vref         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_rst_c            x_c          crst_gate    vref         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_rst_gn           g_n          gnrst_gate   vref         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* merge switches, the preamp inputs join last so they never see the
* transient while p_a/p_b and x_n/x_c equalize
xmn_merge_pa         p_a          merge_gate   p_b          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_merge_pg         p_b          merge2_gate  g_p          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_merge_n          x_n          merge_gate   x_c          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_merge_ng         x_c          merge2_gate  g_n          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------ preamplifier and output offset storage
* Three equal stages, gain about 7 each. A pair W=32 L=0.25 at 10 uA is in
* moderate inversion and fits the 0.25 V input level at 1.62 V. The 60 kohm
* loads drop 0.6 V.

* stage 1
xmp_tail1            pre1_src     pbias        vdd          vdd  sky130_fd_pr__pfet_01v8 w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58
xmp_pre1_inp         pre1_out_n   g_p          pre1_src     vdd  sky130_fd_pr__pfet_01v8 w=32   l=0.25 ad=9.28   as=9.28   pd=64.58 ps=64.58
xmp_pre1_inn         pre1_out_p   g_n          pre1_src     vdd  sky130_fd_pr__pfet_01v8 w=32   l=0.25 ad=9.28   as=9.28   pd=64.58 ps=64.58
xr_pre1_n            pre1_out_n   vss          vss               sky130_fd_pr__res_high_po w=0.35 l=60
xr_pre1_p            pre1_out_p   vss          vss               sky130_fd_pr__res_high_po w=0.35 l=60

* storage capacitors, four times the next gate load
xc_oos1_n            pre1_out_n   lvl1_n                         sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc_oos1_p            pre1_out_p   lvl1_p                         sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
c_wire_l1n           lvl1_n       vss                            2.645f                     $ wire estimate
c_wire_l1p           lvl1_p       vss                            2.645f                     $ wire estimate
xmn_oos1_n           lvl1_n       oos_reset    vref_lvl     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_oos1_p           lvl1_p       oos_reset    vref_lvl     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* stage 2
xmp_tail2            pre2_src     pbias        vdd          vdd  sky130_fd_pr__pfet_01v8 w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58
xmp_pre2_inp         pre2_out_n   lvl1_p       pre2_src     vdd  sky130_fd_pr__pfet_01v8 w=32   l=0.25 ad=9.28   as=9.28   pd=64.58 ps=64.58
xmp_pre2_inn         pre2_out_p   lvl1_n       pre2_src     vdd  sky130_fd_pr__pfet_01v8 w=32   l=0.25 ad=9.28   as=9.28   pd=64.58 ps=64.58
xr_pre2_n            pre2_out_n   vss          vss               sky130_fd_pr__res_high_po w=0.35 l=60
xr_pre2_p            pre2_out_p   vss          vss               sky130_fd_pr__res_high_po w=0.35 l=60

* storage
xc_oos2_n            pre2_out_n   lvl2_n                         sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc_oos2_p            pre2_out_p   lvl2_p                         sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
c_wire_l2n           lvl2_n       vss                            2.645f                     $ wire estimate
c_wire_l2p           lvl2_p       vss                            2.645f                     $ wire estimate
xmn_oos2_n           lvl2_n       oos_reset    vref_lvl     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_oos2_p           lvl2_p       oos_reset    vref_lvl     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* stage 3
xmp_tail3            pre3_src     pbias        vdd          vdd  sky130_fd_pr__pfet_01v8 w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58
xmp_pre3_inp         pre3_out_n   lvl2_p       pre3_src     vdd  sky130_fd_pr__pfet_01v8 w=32   l=0.25 ad=9.28   as=9.28   pd=64.58 ps=64.58
xmp_pre3_inn         pre3_out_p   lvl2_n       pre3_src     vdd  sky130_fd_pr__pfet_01v8 w=32   l=0.25 ad=9.28   as=9.28   pd=64.58 ps=64.58
xr_pre3_n            pre3_out_n   vss          vss               sky130_fd_pr__res_high_po w=0.35 l=60
xr_pre3_p            pre3_out_p   vss          vss               sky130_fd_pr__res_high_po w=0.35 l=60

* storage
xc_oos3_n            pre3_out_n   lvl3_n                         sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc_oos3_p            pre3_out_p   lvl3_p                         sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
c_wire_l3n           lvl3_n       vss                            2.645f                     $ wire estimate
c_wire_l3p           lvl3_p       vss                            2.645f                     $ wire estimate
xmn_oos3_n           lvl3_n       oos_reset    vref_lvl     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_oos3_p           lvl3_p       oos_reset    vref_lvl     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------ StrongARM latch
* pfet inputs suit the 0.25 V common mode, W=16 L=0.5 for about 3 mV offset
xmp_sa_tail          sa_src       sa_reset     vdd          vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmp_sa_inp           sa_mid_p     lvl3_p       sa_src       vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
xmp_sa_inn           sa_mid_n     lvl3_n       sa_src       vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58

* cross-coupled pair
xmp_sa_cross_p       sa_low       sa_high      sa_mid_p     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmp_sa_cross_n       sa_high      sa_low       sa_mid_n     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmn_sa_cross_p       sa_low       sa_high      vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmn_sa_cross_n       sa_high      sa_low       vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* reset to vss outside cycle 17
xmn_sa_rst_mp        sa_mid_p     sa_reset     vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_sa_rst_mn        sa_mid_n     sa_reset     vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_sa_rst_lo        sa_low       sa_reset     vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_sa_rst_hi        sa_high      sa_reset     vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ------------------------------------------------------------ set-reset latch and output
* nor pair, minimum size
xmp_nor_q_a          nor_q_mid    sa_low       vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmp_nor_q_b          q            q_b          nor_q_mid    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmn_nor_q_a          q            sa_low       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_nor_q_b          q            q_b          vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_nor_qb_a         nor_qb_mid   sa_high      vdd          vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmp_nor_qb_b         q_b          q            nor_qb_mid   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmn_nor_qb_a         q_b          sa_high      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_nor_qb_b         q_b          q            vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* decision is held low while en is low
xmp_out_nand_a       out_n        q            vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_out_nand_b       out_n        en           vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_out_nand_a       out_n        q            out_m        vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_out_nand_b       out_m        en           vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* output inverter, sized for about 10 fF
xmp_out_inv          decision     out_n        vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmn_out_inv          decision     out_n        vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------ switch drivers
* Every reset gate comes from the same nand3 and three inverters, with the
* releasing input in the same place, and drives its switch and one tap
* inverter, so all release edges have the same shape. A reset that closes at
* the edge where another node is released waits for a delayed copy of its
* control, so its kick into vref comes after the release.

* delayed controls, about 0.5 ns
xmp_rpb_dly1         rpb_d1       rst_p_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_rpb_dly1         rpb_d1       rst_p_b      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_rpb_dly2         rpb_d2       rpb_d1       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_rpb_dly2         rpb_d2       rpb_d1       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_rpb_dly3         rpb_d3       rpb_d2       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_rpb_dly3         rpb_d3       rpb_d2       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_rpb_dly4         rst_p_b_dly  rpb_d3       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_rpb_dly4         rst_p_b_dly  rpb_d3       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_s2c_dly1         s2c_d1       samp_2c      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_s2c_dly1         s2c_d1       samp_2c      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_s2c_dly2         s2c_d2       s2c_d1       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_s2c_dly2         s2c_d2       s2c_d1       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_s2c_dly3         s2c_d3       s2c_d2       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_s2c_dly3         s2c_d3       s2c_d2       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_s2c_dly4         samp_2c_dly  s2c_d3       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_s2c_dly4         samp_2c_dly  s2c_d3       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_rnb_dly1         rnb_d1       rst_n_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_rnb_dly1         rnb_d1       rst_n_b      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_rnb_dly2         rnb_d2       rnb_d1       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_rnb_dly2         rnb_d2       rnb_d1       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_rnb_dly3         rnb_d3       rnb_d2       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_rnb_dly3         rnb_d3       rnb_d2       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_rnb_dly4         rst_n_b_dly  rnb_d3       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_rnb_dly4         rst_n_b_dly  rnb_d3       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* p_a reset, cycles 0-3
xmp_parst_nand_a     parst_a      rst_p        vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_parst_nand_b     parst_a      en           vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_parst_nand_c     parst_a      vdd          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_parst_nand_a     parst_a      rst_p        parst_m1     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_parst_nand_b     parst_m1     en           parst_m2     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_parst_nand_c     parst_m2     vdd          vss          vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmp_parst_inv_b      parst_b      parst_a      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_parst_inv_b      parst_b      parst_a      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_parst_inv_c      parst_c      parst_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_parst_inv_c      parst_c      parst_b      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_parst_inv_g      parst_gate   parst_c      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_parst_inv_g      parst_gate   parst_c      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_parst_inv_t      parst_tap    parst_gate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_parst_inv_t      parst_tap    parst_gate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* x_n reset, cycles 4-7
xmp_nrst_nand_a      nrst_a       samp_c       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_nrst_nand_b      nrst_a       rst_p_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_nrst_nand_c      nrst_a       rst_p_b_dly  vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_nrst_nand_a      nrst_a       samp_c       nrst_m1      vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_nrst_nand_b      nrst_m1      rst_p_b      nrst_m2      vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_nrst_nand_c      nrst_m2      rst_p_b_dly  vss          vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmp_nrst_inv_b       nrst_b       nrst_a       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_nrst_inv_b       nrst_b       nrst_a       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_nrst_inv_c       nrst_c       nrst_b       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_nrst_inv_c       nrst_c       nrst_b       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_nrst_inv_g       nrst_gate    nrst_c       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_nrst_inv_g       nrst_gate    nrst_c       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_nrst_inv_t       nrst_tap     nrst_gate    vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_nrst_inv_t       nrst_tap     nrst_gate    vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* x_c reset, cycles 8-11
xmp_crst_nand_a      crst_a       rst_n        vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_crst_nand_b      crst_a       samp_2c      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_crst_nand_c      crst_a       samp_2c_dly  vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_crst_nand_a      crst_a       rst_n        crst_m1      vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_crst_nand_b      crst_m1      samp_2c      crst_m2      vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_crst_nand_c      crst_m2      samp_2c_dly  vss          vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmp_crst_inv_b       crst_b       crst_a       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_crst_inv_b       crst_b       crst_a       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_crst_inv_c       crst_c       crst_b       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_crst_inv_c       crst_c       crst_b       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_crst_inv_g       crst_gate    crst_c       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_crst_inv_g       crst_gate    crst_c       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_crst_inv_t       crst_tap     crst_gate    vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_crst_inv_t       crst_tap     crst_gate    vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* p_b reset, cycles 12-15
xmp_pbrst_nand_a     pbrst_a      samp_2c      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_pbrst_nand_b     pbrst_a      rst_n_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_pbrst_nand_c     pbrst_a      rst_n_b_dly  vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_pbrst_nand_a     pbrst_a      samp_2c      pbrst_m1     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_pbrst_nand_b     pbrst_m1     rst_n_b      pbrst_m2     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_pbrst_nand_c     pbrst_m2     rst_n_b_dly  vss          vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmp_pbrst_inv_b      pbrst_b      pbrst_a      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_pbrst_inv_b      pbrst_b      pbrst_a      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_pbrst_inv_c      pbrst_c      pbrst_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_pbrst_inv_c      pbrst_c      pbrst_b      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_pbrst_inv_g      pbrst_gate   pbrst_c      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_pbrst_inv_g      pbrst_gate   pbrst_c      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_pbrst_inv_t      pbrst_tap    pbrst_gate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_pbrst_inv_t      pbrst_tap    pbrst_gate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* g_p reset, cycles 0-15, released after p_b
xmp_gprst_or_nand_a  gprst_or     rst_n_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_gprst_or_nand_b  gprst_or     samp_2c_b    vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_gprst_or_nand_c  gprst_or     pbrst_tap    vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gprst_or_nand_a  gprst_or     rst_n_b      gprst_or_m1  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_gprst_or_nand_b  gprst_or_m1  samp_2c_b    gprst_or_m2  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_gprst_or_nand_c  gprst_or_m2  pbrst_tap    vss          vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmp_gprst_nand_a     gprst_a      gprst_or     vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_gprst_nand_b     gprst_a      en           vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_gprst_nand_c     gprst_a      vdd          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gprst_nand_a     gprst_a      gprst_or     gprst_m1     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_gprst_nand_b     gprst_m1     en           gprst_m2     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_gprst_nand_c     gprst_m2     vdd          vss          vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmp_gprst_inv_b      gprst_b      gprst_a      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gprst_inv_b      gprst_b      gprst_a      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_gprst_inv_c      gprst_c      gprst_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gprst_inv_c      gprst_c      gprst_b      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_gprst_inv_g      gprst_gate   gprst_c      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gprst_inv_g      gprst_gate   gprst_c      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_gprst_inv_t      gprst_tap    gprst_gate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gprst_inv_t      gprst_tap    gprst_gate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* g_n reset, cycles 0-15, released after p_b
xmp_gnrst_or_nand_a  gnrst_or     rst_n_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_gnrst_or_nand_b  gnrst_or     samp_2c_b    vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_gnrst_or_nand_c  gnrst_or     pbrst_tap    vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gnrst_or_nand_a  gnrst_or     rst_n_b      gnrst_or_m1  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_gnrst_or_nand_b  gnrst_or_m1  samp_2c_b    gnrst_or_m2  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_gnrst_or_nand_c  gnrst_or_m2  pbrst_tap    vss          vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmp_gnrst_nand_a     gnrst_a      gnrst_or     vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_gnrst_nand_b     gnrst_a      en           vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_gnrst_nand_c     gnrst_a      vdd          vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gnrst_nand_a     gnrst_a      gnrst_or     gnrst_m1     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_gnrst_nand_b     gnrst_m1     en           gnrst_m2     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_gnrst_nand_c     gnrst_m2     vdd          vss          vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmp_gnrst_inv_b      gnrst_b      gnrst_a      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gnrst_inv_b      gnrst_b      gnrst_a      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_gnrst_inv_c      gnrst_c      gnrst_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gnrst_inv_c      gnrst_c      gnrst_b      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_gnrst_inv_g      gnrst_gate   gnrst_c      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gnrst_inv_g      gnrst_gate   gnrst_c      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_gnrst_inv_t      gnrst_tap    gnrst_gate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_gnrst_inv_t      gnrst_tap    gnrst_gate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* offset storage reset, two stages so it opens before p_a is released
xmp_oos_nand_a       oos_a        rst_p        vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_oos_nand_b       oos_a        en           vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_oos_nand_a       oos_a        rst_p        oos_m        vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_oos_nand_b       oos_m        en           vss          vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_oos_inv          oos_reset    oos_a        vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmn_oos_inv          oos_reset    oos_a        vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* merge in cycles 16-17, after both g resets are off
xmp_mrg_nand_a       mrg_a        rst_n_b      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_mrg_nand_b       mrg_a        gprst_tap    vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp_mrg_nand_c       mrg_a        gnrst_tap    vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_mrg_nand_a       mrg_a        rst_n_b      mrg_m1       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_mrg_nand_b       mrg_m1       gprst_tap    mrg_m2       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn_mrg_nand_c       mrg_m2       gnrst_tap    vss          vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmp_mrg_inv_b        mrg_b        mrg_a        vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_mrg_inv_b        mrg_b        mrg_a        vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_mrg_inv_c        mrg_c        mrg_b        vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_mrg_inv_c        mrg_c        mrg_b        vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_mrg_inv_g        merge_gate   mrg_c        vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_mrg_inv_g        merge_gate   mrg_c        vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* second merge step about 0.5 ns later
xmp_mrg2_dly1        mrg2_d1      merge_gate   vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_mrg2_dly1        mrg2_d1      merge_gate   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_mrg2_dly2        mrg2_d2      mrg2_d1      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_mrg2_dly2        mrg2_d2      mrg2_d1      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_mrg2_dly3        mrg2_d3      mrg2_d2      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_mrg2_dly3        mrg2_d3      mrg2_d2      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_mrg2_dly4        merge2_gate  mrg2_d3      vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_mrg2_dly4        merge2_gate  mrg2_d3      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* latch evaluates in cycle 17 only, so it is reset while offsets are stored
xmp_sack_nor_a       sack_s1      rst_n        vdd          vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xmp_sack_nor_b       sack_s2      samp_2c      sack_s1      vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xmp_sack_nor_c       sack_a       latch        sack_s2      vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xmn_sack_nor_a       sack_a       rst_n        vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_sack_nor_b       sack_a       samp_2c      vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn_sack_nor_c       sack_a       latch        vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_sack_inv_b       sack_b       sack_a       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_sack_inv_b       sack_b       sack_a       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_sack_inv_c       sack_c       sack_b       vdd          vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn_sack_inv_c       sack_c       sack_b       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp_sack_inv_r       sa_reset     sack_c       vdd          vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmn_sack_inv_r       sa_reset     sack_c       vss          vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends comparator

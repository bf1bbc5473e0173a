* ==========================================================================
* logic_io.spice    Pin buffers and switch drivers of the sequencer
* ==========================================================================

* Junction areas follow a 0.29 um drain and source extent on every device.
* Wire loads are estimates and are plain capacitors until the block is drawn.
* Each has the value at tt of the kit MIM that held it before (5.445 fF for
* 1.5 x 1.5 um, 9.245 fF for 2 x 2 um).

* ==========================================================================
* Inverter
* ==========================================================================

.subckt logic_inverter vdd vss in out wn=0.42 wp=1.13
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends logic_inverter

* ==========================================================================
* Schmitt trigger, inverting
* ==========================================================================

* Thresholds are near 1.24 V rising and 0.62 V falling at 1.8 V (tt, 27 C).
.subckt logic_schmitt vdd vss in out
xpupper  upper in  vdd   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6 $ stack pull-up, 2.5x the nfet stack
xpout    out   in  upper vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6 $ stack pull-up
xpfeed   upper out vss   vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8 $ sets the falling threshold
xnlower  lower in  vss   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8 $ stack pull-down
xnout    out   in  lower vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8 $ stack pull-down
xnfeed   lower out vdd   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ sets the rising threshold
.ends logic_schmitt

* ==========================================================================
* Input buffer
* ==========================================================================

.subckt logic_buffer vdd vss in out
xfirst  vdd vss in       inverted logic_inverter wn=0.42 wp=1.13 $ minimum load on the pin
xsecond vdd vss inverted out      logic_inverter wn=1    wp=2.7  $ fanout of two into the wire and the next stage
cwire   out vss 5.445f                                             $ 5.4 fF of wire
.ends logic_buffer

* ==========================================================================
* Switch driver, true and complement
* ==========================================================================

* The true output passes an always-on pass gate where the complement passes
* an inverter, which gives both outputs the same number of stage delays. The
* final pfet is 2.8 times the nfet to balance the crossing skew between ss at
* -40 C, where the pfet is weakest, and ff at 85 C.
.subckt logic_pair vdd vss in out out_b wn=1.5 wp=4.2
xinput      vdd vss in       inverted logic_inverter wn=0.5  wp=1.35 $ sole load on the bridge output
xrestore    vdd vss inverted restored logic_inverter wn=0.42 wp=1.13 $ delay matched to the pass gate
xpassn      inverted vdd matched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ as the restore nfet
xpassp      inverted vss matched vdd sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.33 as=0.33 pd=2.8 ps=2.8 $ as the restore pfet
xtrue       vdd vss matched  out   logic_inverter wn={wn} wp={wp}
xcomplement vdd vss restored out_b logic_inverter wn={wn} wp={wp}
cwire       out   vss 5.445f                                  $ 5.4 fF of wire to the analog
cwire_b     out_b vss 5.445f                                  $ 5.4 fF of wire to the analog
.ends logic_pair

* ==========================================================================
* Ladder delay
* ==========================================================================

* The ladder moves the sense node, and the comparator releases a sampling node at
* the same clock edge. Four slow stages (about 1 ns each at tt, 0.6 ns at ff cold)
* make the ladder follow the release, as the comparator requires.
.subckt logic_delay vdd vss in out
xd1 vdd vss in d1  logic_slow
xd2 vdd vss d1 d2  logic_slow
xd3 vdd vss d2 d3  logic_slow
xd4 vdd vss d3 out logic_slow
.ends logic_delay

.subckt logic_slow vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.13 l=0.5 ad=0.33 as=0.33 pd=2.8 ps=2.8
xload out vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3                $ 20 fF sets the stage delay
.ends logic_slow

* ==========================================================================
* Pin driver
* ==========================================================================

.subckt logic_pin vdd vss in out
xfirst  vdd vss in    drive logic_inverter wn=1 wp=2.7 $ taper of four into the output stage
xoutput vdd vss drive out   logic_inverter wn=4 wp=8   $ 1 pF off chip, 1.4 ns rise at tt
cwire   out vss 9.245f                                 $ 9.2 fF of wire to the pad
.ends logic_pin

* ==========================================================================
* Digital interface
* ==========================================================================

.subckt logic_io vdd vss clk enable cal_start decision clk_buf enable_buf cal_start_buf decision_buf
+ en en_b q_latch q_samp_2c q_rst_n q_samp_c q_rst_p q_ladder_dir q_ladder_amp q_sensor_en q_trial
+ q_code0 q_code1 q_code2 q_code3 q_code4 q_code5 q_cal_done q_sense_az q_ladder_az latch latch_b samp_2c
+ samp_2c_b rst_n rst_n_b samp_c samp_c_b rst_p rst_p_b ladder_dir ladder_dir_b ladder_amp ladder_amp_b
+ sensor_en sensor_en_b trial trial_b code0 code0_b code1 code1_b code2 code2_b code3 code3_b code4
+ code4_b code5 code5_b sense_az sense_az_b ladder_az ladder_az_b
+ pin_code0 pin_code1 pin_code2 pin_code3 pin_code4 pin_code5 pin_cal_done

* ------------------------------------------------------------ pin inputs
xclk_trigger     vdd vss clk         clk_inverted  logic_schmitt
xclk_buffer      vdd vss clk_inverted clk_buf      logic_inverter wn=1 wp=2.7 $ fanout of two into the wire
cclk_wire        clk_buf vss 5.445f                                            $ 5.4 fF of wire
xenable_buffer   vdd vss enable      enable_buf    logic_buffer
xstart_buffer    vdd vss cal_start   cal_start_buf logic_buffer
xdecision_buffer vdd vss decision    decision_buf  logic_buffer

* ------------------------------------------------------------ analog enable
xenable_pair     vdd vss enable_buf  en en_b       logic_pair wn=1.5 wp=4.2 $ bias gates, 100 fF

* ------------------------------------------------------------ sequencer controls
xlatch_pair      vdd vss q_latch      latch      latch_b      logic_pair wn=1.5 wp=4.2 $ 100 fF of switch gates
xsamp_2c_pair    vdd vss q_samp_2c    samp_2c    samp_2c_b    logic_pair wn=1.5 wp=4.2 $ 100 fF of switch gates
xrst_n_pair      vdd vss q_rst_n      rst_n      rst_n_b      logic_pair wn=1.5 wp=4.2 $ 100 fF of switch gates
xsamp_c_pair     vdd vss q_samp_c     samp_c     samp_c_b     logic_pair wn=1.5 wp=4.2 $ 100 fF of switch gates
xrst_p_pair      vdd vss q_rst_p      rst_p      rst_p_b      logic_pair wn=1.5 wp=4.2 $ 100 fF of switch gates
xladder_dir_delay vdd vss q_ladder_dir ladder_dir_late logic_delay
xladder_amp_delay vdd vss q_ladder_amp ladder_amp_late logic_delay
xladder_dir_pair vdd vss ladder_dir_late ladder_dir ladder_dir_b logic_pair wn=1.5 wp=4.2 $ 100 fF of switch gates
xladder_amp_pair vdd vss ladder_amp_late ladder_amp ladder_amp_b logic_pair wn=3 wp=8.4  $ 400 fF of tap switches
xsensor_en_pair  vdd vss q_sensor_en  sensor_en  sensor_en_b  logic_pair wn=1.5 wp=4.2 $ 100 fF of switch gates
xtrial_pair      vdd vss q_trial      trial      trial_b      logic_pair wn=1.5 wp=4.2 $ 100 fF of switch gates
xsense_az_pair   vdd vss q_sense_az   sense_az   sense_az_b   logic_pair wn=1.5 wp=4.2 $ 100 fF of switch gates
xladder_az_pair  vdd vss q_ladder_az  ladder_az  ladder_az_b  logic_pair wn=1.5 wp=4.2 $ 100 fF of switch gates

* ------------------------------------------------------------ DAC code
xcode0_pair      vdd vss q_code0      code0      code0_b      logic_pair wn=2 wp=5.6 $ 150 fF of DAC switches
xcode1_pair      vdd vss q_code1      code1      code1_b      logic_pair wn=2 wp=5.6 $ 150 fF of DAC switches
xcode2_pair      vdd vss q_code2      code2      code2_b      logic_pair wn=2 wp=5.6 $ 150 fF of DAC switches
xcode3_pair      vdd vss q_code3      code3      code3_b      logic_pair wn=2 wp=5.6 $ 150 fF of DAC switches
xcode4_pair      vdd vss q_code4      code4      code4_b      logic_pair wn=2 wp=5.6 $ 150 fF of DAC switches
xcode5_pair      vdd vss q_code5      code5      code5_b      logic_pair wn=2 wp=5.6 $ 150 fF of DAC switches

* ------------------------------------------------------------ pin outputs
xcode0_pin       vdd vss q_code0      pin_code0    logic_pin
xcode1_pin       vdd vss q_code1      pin_code1    logic_pin
xcode2_pin       vdd vss q_code2      pin_code2    logic_pin
xcode3_pin       vdd vss q_code3      pin_code3    logic_pin
xcode4_pin       vdd vss q_code4      pin_code4    logic_pin
xcode5_pin       vdd vss q_code5      pin_code5    logic_pin
xcal_done_pin    vdd vss q_cal_done   pin_cal_done logic_pin

.ends logic_io

* ==========================================================================
* labsweet_analog.spice    Analog top: core, bias, DAC, sensor, comparator
* ==========================================================================

.subckt labsweet_analog vdd vss rf_in rf_out iref en en_b sensor_en sensor_en_b
+ code0 code1 code2 code3 code4 code5 code0_b code1_b code2_b code3_b code4_b code5_b
+ trial trial_b ladder_amp ladder_amp_b ladder_dir ladder_dir_b sense_az sense_az_b ladder_az ladder_az_b
+ rst_p rst_p_b samp_c samp_c_b rst_n rst_n_b samp_2c samp_2c_b latch latch_b decision

xbias  vdd vss iref en en_b sensor_en sensor_en_b vb_main vb_casc vb_out
+      vp_unit vn_unit vp_dac icomp vmid bias

xcore  vdd vss rf_in rf_out vb_main vb_casc vb_aux vb_bleed out ds_core

xreg   vdd vss out vb_out vn_unit en vb_bleed out_reg

xdac   vdd vss vp_dac code0 code1 code2 code3 code4 code5
+      code0_b code1_b code2_b code3_b code4_b code5_b trial trial_b sensor_en iaux_core iaux_sense aux_dac

xrep   vss iaux_core vb_aux aux_replica

* The sensor's direction inputs are crossed, so that the sequencer's +2d and +d
* states give a rising sense node when the composite g3 is negative, which the
* comparator reports as a 1 (keep the bit).
xsens  vdd vss vb_main vb_casc vb_bleed vp_unit vn_unit iaux_sense sensor_en sensor_en_b
+      ladder_amp ladder_amp_b ladder_dir_b ladder_dir sense_az sense_az_b ladder_az ladder_az_b vmid sense g3_sensor

xcomp  vdd vss sensor_en sensor_en_b icomp vmid sense rst_p rst_p_b samp_c samp_c_b
+      rst_n rst_n_b samp_2c samp_2c_b latch latch_b decision comparator

.ends labsweet_analog
